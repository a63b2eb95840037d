`include "disciplines.vams"

// StrongARM with its SR latch: the decision follows the input while the strobe is high and
// holds while it is low.
module mistrim_comparator(vin, vtgt, clk, dec, vdd, vss);
    input vin, vtgt, clk;
    output dec;
    inout vdd, vss;
    electrical vin, vtgt, clk, dec, vdd, vss, state;

    parameter real offset = 0.0;                    // VIN - VTGT at the centre of the loop (V)
    parameter real hysteresis = 0.0 from [0:inf);   // width of the loop (V)
    parameter real resolution = 20e-6 from (0:inf); // input span of the decision's tanh (V)
    parameter real tau = 2e-9 from (0:inf);         // regeneration time constant (s)
    parameter real hold = 1e-6 from (0:1);          // tracking rate left while the strobe is low

    real strobe, drive;

    analog begin
        // STROBE
        strobe = 0.5*(1 + tanh((V(clk, vss) - 0.5*V(vdd, vss))/0.02));

        // DECISION
        // The state runs from -1 (VIN low) to +1 (VIN high) and feeds back half the loop width.
        drive = tanh((V(vin, vtgt) - offset + 0.5*hysteresis*V(state, vss))/resolution);
        I(state, vss) <+ (strobe + hold)*(V(state, vss) - drive);
        I(state, vss) <+ tau*ddt(V(state, vss));

        // OUTPUT
        V(dec, vss) <+ 0.5*V(vdd, vss)*(1 + V(state, vss));
    end
endmodule
