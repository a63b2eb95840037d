`include "disciplines.vams"

// Switched ground leg of the feedback network, on in the high range (RANGE low).
module mistrim_range_leg(bus, range, vss);
    inout bus, vss;
    input range;
    electrical bus, range, vss;

    parameter real resistance = 9.16e3 from (0:inf);    // leg with its switch (Ohm)
    parameter real threshold = 0.6;                     // level of a half-set range bit (V)
    parameter real width = 0.02 from (0:inf);

    real on;

    analog begin
        on = 0.5*(1 - tanh((V(range, vss) - threshold)/width));
        I(bus, vss) <+ on*V(bus, vss)/resistance;
    end
endmodule
