// Log-domain model of the batten-ladder filter core.

`include "constants.vams"
`include "disciplines.vams"

module batten_ladder(iin, iout, vdd, vss);
    inout iin, iout, vdd, vss;
    electrical iin, iout, vdd, vss;
    electrical int2, int3, int4, int5;      // integrator gates, as iin is INT1's
    electrical inv2, inv3, inv4;            // inverter diode currents over ib

    // UNIT AT THE CODE
    parameter real ib = 0.5e-6 from (0:inf);        // branch current
    parameter real gm = 15e-6 from (0:inf);         // unit diode transconductance at ib
    parameter real vsg = 0.28 from [0:inf);         // unit diode Vsg at ib

    // NODE CAPACITANCE
    parameter real c1 = 66e-12 from (0:inf);        // without the photodiode's own capacitance
    parameter real c2 = 33e-12 from (0:inf);
    parameter real c3 = 115e-12 from (0:inf);
    parameter real c4 = 44e-12 from (0:inf);
    parameter real c5 = 73e-12 from (0:inf);

    // NODE LOSS
    // Conductance of each node beyond its diode's gm, in units of gm (copy and switch drains).
    parameter real loss1 = 0 from [0:inf);
    parameter real loss2 = 0 from [0:inf);
    parameter real loss3 = 0 from [0:inf);
    parameter real loss4 = 0 from [0:inf);
    parameter real loss5 = 0 from [0:inf);

    // INVERTERS AND OUTPUT COPY
    parameter real inv2_gain = 1.0 from (0:inf);
    parameter real inv3_gain = 1.0 from (0:inf);
    parameter real inv4_gain = 1.0 from (0:inf);
    parameter real inv2_lag = 25e-9 from [0:inf);
    parameter real inv3_lag = 29e-9 from [0:inf);
    parameter real inv4_lag = 25e-9 from [0:inf);
    parameter real out_gain = 1.0 from (0:inf);
    parameter real sinks = 2 from [0:inf);          // sink units at INT2 and at INT4, each at ib
    parameter real sources = 2 from [0:inf);        // source units at INT3, each at ib

    real nut;
    real y1, y2, y3, y4, y5;
    real z2, z3, z4;

    analog begin
        nut = ib / gm;

        // DIODE CURRENTS
        // Each pMOS diode and its copies carry ib exp((Vsg - vsg) / (n Ut)).
        y1 = ib * limexp((V(vdd, iin) - vsg) / nut);
        y2 = ib * limexp((V(vdd, int2) - vsg) / nut);
        y3 = ib * limexp((V(vdd, int3) - vsg) / nut);
        y4 = ib * limexp((V(vdd, int4) - vsg) / nut);
        y5 = ib * limexp((V(vdd, int5) - vsg) / nut);

        z2 = ib * V(inv2);
        z3 = ib * V(inv3);
        z4 = ib * V(inv4);

        // INVERTERS
        // One pole each: lag dz/dt + z = gain y.
        I(inv2) <+ z2 + inv2_lag * ddt(z2) - inv2_gain * y2;
        I(inv3) <+ z3 + inv3_lag * ddt(z3) - inv3_gain * y3;
        I(inv4) <+ z4 + inv4_lag * ddt(z4) - inv4_gain * y4;

        // INT1: C1 dVsg1/dt = z2 + iin - y1 - loss
        I(vdd, iin) <+ c1 * ddt(V(vdd, iin)) + y1 + loss1 * gm * (V(vdd, iin) - vsg);
        I(iin, vss) <+ z2;

        // INT2: C2 dVsg2/dt = z2 + sinks ib - y2 - y1 - y3 - loss
        I(vdd, int2) <+ c2 * ddt(V(vdd, int2)) + y2 + y1 + y3 + loss2 * gm * (V(vdd, int2) - vsg);
        I(int2, vss) <+ z2 + sinks * ib;

        // INT3: C3 dVsg3/dt = z2 + z3 + z4 - y3 - sources ib - loss
        I(vdd, int3) <+ c3 * ddt(V(vdd, int3)) + y3 + sources * ib + loss3 * gm * (V(vdd, int3) - vsg);
        I(int3, vss) <+ z2 + z3 + z4;

        // INT4: C4 dVsg4/dt = z4 + sinks ib - y4 - y3 - y5 - loss
        I(vdd, int4) <+ c4 * ddt(V(vdd, int4)) + y4 + y3 + y5 + loss4 * gm * (V(vdd, int4) - vsg);
        I(int4, vss) <+ z4 + sinks * ib;

        // INT5: C5 dVsg5/dt = z4 - y5 - loss
        I(vdd, int5) <+ c5 * ddt(V(vdd, int5)) + y5 + loss5 * gm * (V(vdd, int5) - vsg);
        I(int5, vss) <+ z4;

        // OUTPUT COPY
        I(vdd, iout) <+ out_gain * y5;
    end
endmodule
