`include "constants.vams"
`include "disciplines.vams"

module alrim_lna_model(emf, ant, rf_out);
    inout emf, ant, rf_out;
    electrical emf, ant, rf_out;
    electrical coil, rf_in, switched, gate, out, follower;

    // antenna and off-chip coil
    parameter real rs = 50 from (0:inf);
    parameter real lcoil = 109e-9 from (0:inf);
    parameter real rcoil = 9.2 from [0:inf);

    // bank: the fixed capacitance with every bit off, and one branch of code LSBs switched on
    parameter integer code = 8 from [0:15];
    parameter real cbase = 1.6e-12 from (0:inf);
    parameter real cstep = 0.2e-12 from [0:inf);
    parameter real rstep = 20 from [0:inf);

    // rf_in to ground: switch junctions, wiring and the pull-down
    parameter real gin = 0;
    parameter real cin = 0;

    // gate node as the feedback amplifier loads it
    parameter real ggate = 1e-3;
    parameter real cgate = 1e-12;

    // inverter: i = gm (v + k3 v^3) into its output conductance and load
    parameter real gm = 20e-3;
    parameter real k3 = 0;
    parameter real gout = 2e-3;
    parameter real cout = 0;

    // source follower: gain abuf behind rbuf, into the external 200 fF
    parameter real abuf = 0.8;
    parameter real rbuf = 200 from (0:inf);

    // the on branch's node is left open at code 0, so it leaks to ground
    parameter real gleak = 1e-12 from (0:inf);

    real vg;

    analog begin
        I(emf, ant) <+ V(emf, ant) / rs;
        V(ant, coil) <+ lcoil * ddt(I(ant, coil));
        I(coil, rf_in) <+ V(coil, rf_in) / rcoil;

        I(rf_in) <+ gin * V(rf_in) + cin * ddt(V(rf_in));
        I(rf_in, gate) <+ cbase * ddt(V(rf_in, gate));
        I(rf_in, switched) <+ V(rf_in, switched) * code / max(rstep, 1e-6);
        I(switched, gate) <+ code * cstep * ddt(V(switched, gate));
        I(switched) <+ gleak * V(switched);

        I(gate) <+ ggate * V(gate) + cgate * ddt(V(gate));

        vg = V(gate);
        I(out) <+ gm * (vg + k3 * vg * vg * vg) + gout * V(out) + cout * ddt(V(out));

        V(follower) <+ abuf * V(out);
        I(follower, rf_out) <+ V(follower, rf_out) / rbuf;
    end
endmodule
