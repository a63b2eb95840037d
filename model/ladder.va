`include "disciplines.vams"

// The drivers are folded into the bit inputs: a bit at its high level steers its leg to
// the dump bus, as the drivers do in 8-bit mode.
module mistrim_ladder(bus, dump, b7, b6, b5, b4, b3, b2, b1, b0, vss);
    inout bus, dump, vss;
    input b7, b6, b5, b4, b3, b2, b1, b0;
    electrical bus, dump, b7, b6, b5, b4, b3, b2, b1, b0, vss;

    parameter real il = 30e-6 from (0:inf);         // mirror current into N0 (A)
    parameter real total = 35e-6 from (0:inf);      // current leaving on bus and dump together (A)
    parameter real offset = 0.0;                    // twins' current left on the bus (A)
    parameter real weight7 = 128.0/256;             // leg less its twin, over il
    parameter real weight6 = 64.0/256;
    parameter real weight5 = 32.0/256;
    parameter real weight4 = 16.0/256;
    parameter real weight3 = 8.0/256;
    parameter real weight2 = 4.0/256;
    parameter real weight1 = 2.0/256;
    parameter real weight0 = 1.0/256;
    parameter real threshold = 0.6;                 // bit level of a half-steered leg (V)
    parameter real width = 0.02 from (0:inf);       // bit level span of the steering (V)

    real set7, set6, set5, set4, set3, set2, set1, set0;
    real bus_current;

    analog begin
        // BIT DECISIONS
        set7 = 0.5*(1 + tanh((V(b7, vss) - threshold)/width));
        set6 = 0.5*(1 + tanh((V(b6, vss) - threshold)/width));
        set5 = 0.5*(1 + tanh((V(b5, vss) - threshold)/width));
        set4 = 0.5*(1 + tanh((V(b4, vss) - threshold)/width));
        set3 = 0.5*(1 + tanh((V(b3, vss) - threshold)/width));
        set2 = 0.5*(1 + tanh((V(b2, vss) - threshold)/width));
        set1 = 0.5*(1 + tanh((V(b1, vss) - threshold)/width));
        set0 = 0.5*(1 + tanh((V(b0, vss) - threshold)/width));

        // BUS CURRENT
        bus_current = offset + il*(weight7*(1 - set7) + weight6*(1 - set6) + weight5*(1 - set5)
            + weight4*(1 - set4) + weight3*(1 - set3) + weight2*(1 - set2)
            + weight1*(1 - set1) + weight0*(1 - set0));

        I(vss, bus) <+ bus_current;
        I(vss, dump) <+ total - bus_current;
    end
endmodule
