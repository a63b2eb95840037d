`include "constants.vams"
`include "disciplines.vams"

// Buffer with its feedback network, as one transimpedance stage; the range pin switches the network
module mistrim_buffer(vg, bus, out, range, vss);
    inout vg, bus, out, vss;
    input range;
    electrical vg, bus, out, range, vss, settled;
    branch (bus, vss) summing;

    parameter real rf = 26.8e3 from (0:inf);        // feedback resistor (Ohm)
    parameter real rg = 3.87e3 from (0:inf);        // ground leg of the high range (Ohm)
    parameter real rf_low = 8.10e3 from (0:inf);    // feedback of the low range, with its switch (Ohm)
    parameter real rg_low = 1.94e3 from (0:inf);    // ground leg of the low range (Ohm)
    parameter real gain = 1e4 from (0:inf);         // open-loop DC gain
    parameter real offset = 0.0;                    // input offset, non-inverting side (V)
    parameter real bandwidth = 1e6 from (0:inf);    // closed-loop -3 dB frequency (Hz)
    parameter real out_min = 0.05;                  // lowest output (V)
    parameter real out_max = 1.1;                   // highest output (V)
    parameter real knee = 5e-3 from (0:inf);        // rounding of the clamp (V)
    parameter real threshold = 0.6;                 // level of a half-set range bit (V)
    parameter real width = 0.02 from (0:inf);       // level span of the range bit (V)

    real set, feedback, shunt, noise_gain, target, low, high, clamped;

    analog begin
        // NETWORK
        set = 0.5*(1 + tanh((V(range, vss) - threshold)/width));
        feedback = 1/((1 - set)/rf + set/rf_low);
        shunt = 1/((1 - set)/rg + set/rg_low);
        noise_gain = 1 + feedback/shunt;

        // The bus is held at VG + offset less the loop's error. Its current returns through
        // the output stage, as through R_f, and never through VG.
        V(summing) <+ V(vg, vss) + offset - V(out, vss)/gain;

        // TRANSFER
        target = (noise_gain*(V(vg, vss) + offset) - feedback*I(summing))/(1 + noise_gain/gain);

        // SINGLE POLE
        I(settled, vss) <+ V(settled, vss) - target;
        I(settled, vss) <+ ddt(V(settled, vss))/(2*`M_PI*bandwidth);

        // OUTPUT CLAMP
        // softplus written so that its exponent never grows
        low = (out_min - V(settled, vss))/knee;
        high = (V(settled, vss) - out_max)/knee;
        clamped = V(settled, vss) + knee*(max(low, 0) + ln(1 + exp(-abs(low))))
            - knee*(max(high, 0) + ln(1 + exp(-abs(high))));
        V(out, vss) <+ clamped;
    end
endmodule
