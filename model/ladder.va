`include "disciplines.vams"

// The drivers are folded into the bit inputs: a bit at its high level steers its leg to
// the dump bus, as the drivers do in 8-bit mode.
module mistrim_ladder(bus, dump, b7, b6, b5, b4, b3, b2, b1, b0, vss);
    inout bus, dump, vss;
    input b7, b6, b5, b4, b3, b2, b1, b0;
    electrical bus, dump, b7, b6, b5, b4, b3, b2, b1, b0, vss;
    electrical n0, n1, n2, n3, n4, n5, n6, n7;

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
    parameter real conductance = 3e-4 from (0:inf); // unit conductance, I_L over V(N0) - VG (S)
    parameter real series0 = 0.0 from (-1:inf);     // relative error of the unit from N0 to N1
    parameter real series1 = 0.0 from (-1:inf);
    parameter real series2 = 0.0 from (-1:inf);
    parameter real series3 = 0.0 from (-1:inf);
    parameter real series4 = 0.0 from (-1:inf);
    parameter real series5 = 0.0 from (-1:inf);
    parameter real series6 = 0.0 from (-1:inf);     // N6 to N7
    parameter real leg7 = 0.0 from (-1:inf);        // relative error of bit 7's two units
    parameter real leg6 = 0.0 from (-1:inf);
    parameter real leg5 = 0.0 from (-1:inf);
    parameter real leg4 = 0.0 from (-1:inf);
    parameter real leg3 = 0.0 from (-1:inf);
    parameter real leg2 = 0.0 from (-1:inf);
    parameter real leg1 = 0.0 from (-1:inf);
    parameter real leg0 = 0.0 from (-1:inf);
    parameter real termination = 0.0 from (-1:inf); // relative error of the termination at N7
    parameter real threshold = 0.6;                 // bit level of a half-steered leg (V)
    parameter real width = 0.02 from (0:inf);       // bit level span of the steering (V)

    real set7, set6, set5, set4, set3, set2, set1, set0;
    real half, excess;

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

        // M-2M NETWORK
        // One unit between nodes, two in series in each leg and in the termination. A leg's
        // current divides by the voltages of the two buses, so a bus off VG moves it.
        half = conductance/2;
        I(vss, n0) <+ il;
        I(n0, n1) <+ conductance*(1 + series0)*V(n0, n1);
        I(n1, n2) <+ conductance*(1 + series1)*V(n1, n2);
        I(n2, n3) <+ conductance*(1 + series2)*V(n2, n3);
        I(n3, n4) <+ conductance*(1 + series3)*V(n3, n4);
        I(n4, n5) <+ conductance*(1 + series4)*V(n4, n5);
        I(n5, n6) <+ conductance*(1 + series5)*V(n5, n6);
        I(n6, n7) <+ conductance*(1 + series6)*V(n6, n7);
        I(n0, bus) <+ half*(1 + leg7)*(1 - set7)*V(n0, bus);
        I(n0, dump) <+ half*(1 + leg7)*set7*V(n0, dump);
        I(n1, bus) <+ half*(1 + leg6)*(1 - set6)*V(n1, bus);
        I(n1, dump) <+ half*(1 + leg6)*set6*V(n1, dump);
        I(n2, bus) <+ half*(1 + leg5)*(1 - set5)*V(n2, bus);
        I(n2, dump) <+ half*(1 + leg5)*set5*V(n2, dump);
        I(n3, bus) <+ half*(1 + leg4)*(1 - set4)*V(n3, bus);
        I(n3, dump) <+ half*(1 + leg4)*set4*V(n3, dump);
        I(n4, bus) <+ half*(1 + leg3)*(1 - set3)*V(n4, bus);
        I(n4, dump) <+ half*(1 + leg3)*set3*V(n4, dump);
        I(n5, bus) <+ half*(1 + leg2)*(1 - set2)*V(n5, bus);
        I(n5, dump) <+ half*(1 + leg2)*set2*V(n5, dump);
        I(n6, bus) <+ half*(1 + leg1)*(1 - set1)*V(n6, bus);
        I(n6, dump) <+ half*(1 + leg1)*set1*V(n6, dump);
        I(n7, bus) <+ half*(1 + leg0)*(1 - set0)*V(n7, bus);
        I(n7, dump) <+ half*(1 + leg0)*set0*V(n7, dump);
        I(n7, dump) <+ half*(1 + termination)*V(n7, dump);

        // FITTED DEPARTURES
        // Each leg's fitted current less its binary share, and the twins' current, ride on the
        // network. The rest of the total, the VGL replica's feed among it, leaves on the dump bus.
        excess = il*((weight7 - 128.0/256)*(1 - set7) + (weight6 - 64.0/256)*(1 - set6)
            + (weight5 - 32.0/256)*(1 - set5) + (weight4 - 16.0/256)*(1 - set4)
            + (weight3 - 8.0/256)*(1 - set3) + (weight2 - 4.0/256)*(1 - set2)
            + (weight1 - 2.0/256)*(1 - set1) + (weight0 - 1.0/256)*(1 - set0));
        I(vss, bus) <+ offset + excess;
        I(vss, dump) <+ total - il - offset - excess;
    end
endmodule
