`include "disciplines.vams"

// Range trim and reference scaling of the mirror's outputs, around the ladder model: the ladder
// runs at its reset current into sense branches, and its currents leave here scaled.
module mistrim_mirror(iref, t4, t3, t2, t1, t0, bus_sense, bus, dump_sense, dump, level, vdd, vss);
    inout iref, bus_sense, bus, dump_sense, dump, level, vdd, vss;
    input t4, t3, t2, t1, t0;
    electrical iref, t4, t3, t2, t1, t0, bus_sense, bus, dump_sense, dump, level, vdd, vss;
    branch (vdd, iref) reference;
    branch (bus_sense, vss) bus_in;
    branch (dump_sense, vss) dump_in;

    parameter real iref_nominal = 10e-6 from (0:inf);   // bench reference of the fit (A)
    parameter real trim_base = 48.0 from (0:inf);       // fixed share of I_T, in 1/64 of IREF
    parameter real trim_weight4 = 16.0 from [0:inf);    // trim bit shares in the same unit, fitted
    parameter real trim_weight3 = 8.0 from [0:inf);     // from the mirror's runs at every trim code
    parameter real trim_weight2 = 4.0 from [0:inf);
    parameter real trim_weight1 = 2.0 from [0:inf);
    parameter real trim_weight0 = 1.0 from [0:inf);
    parameter integer trim_reset = 10 from [0:31];      // trim code of the fit
    parameter real offset = 0.0;                        // bus current that the mirror does not scale (A)
    parameter real vg_level = 0.11;                     // VG at no dump current, trim at reset (V)
    parameter real b_source = 0.0;                      // ladder B source into VG in 8-bit mode (A)
    parameter real headroom = 0.45 from (0:inf);        // IREF below VDD (V)
    parameter real sense = 1.0 from (0:inf);            // sense branch resistance (Ohm)
    parameter real threshold = 0.6;                     // level of a half-set bit (V)
    parameter real width = 0.02 from (0:inf);           // level span of a bit (V)

    real set4, set3, set2, set1, set0, trim, trim_fit, reference_share, scale;

    analog begin
        // REFERENCE
        V(reference) <+ headroom;
        reference_share = max(I(reference), 0.0)/iref_nominal;

        // TRIM
        set4 = 0.5*(1 + tanh((V(t4, vss) - threshold)/width));
        set3 = 0.5*(1 + tanh((V(t3, vss) - threshold)/width));
        set2 = 0.5*(1 + tanh((V(t2, vss) - threshold)/width));
        set1 = 0.5*(1 + tanh((V(t1, vss) - threshold)/width));
        set0 = 0.5*(1 + tanh((V(t0, vss) - threshold)/width));
        trim = trim_weight4*set4 + trim_weight3*set3 + trim_weight2*set2
            + trim_weight1*set1 + trim_weight0*set0;
        trim_fit = trim_weight4*((trim_reset/16)%2) + trim_weight3*((trim_reset/8)%2)
            + trim_weight2*((trim_reset/4)%2) + trim_weight1*((trim_reset/2)%2)
            + trim_weight0*(trim_reset%2);
        scale = reference_share*(trim_base + trim)/(trim_base + trim_fit);

        // LADDER CURRENTS
        // The ladder model is a pure current source, so it is sensed through a small resistor.
        // With zero-volt sense branches every operating point stopped on a singular matrix.
        // The twins' share of the bus current comes from the gate bias, not from I_L.
        I(bus_in) <+ V(bus_in)/sense;
        I(dump_in) <+ V(dump_in)/sense;
        I(vss, bus) <+ offset + scale*(V(bus_in)/sense - offset);
        I(vss, dump) <+ scale*V(dump_in)/sense + scale*b_source;

        // VIRTUAL GROUND REFERENCE
        // The VG reference current is a trimmed copy, so VG follows the trim.
        V(level, vss) <+ scale*vg_level;
    end
endmodule
