// ----------------------------------------------------------------------------
// gotrim.va  two-pole small-signal model of the gain block
// ----------------------------------------------------------------------------
// OpenVAF takes no array-valued parameters, so the bench passes the table's
// row for the calibrated code as scalar parameters. The model is linear about
// the operating point: the ports sit at 0 V and must be AC-coupled.

`include "disciplines.vams"

module gotrim_model(in, out, vss);
    inout in, out, vss;
    electrical in, out, vss;
    electrical d1, s2, f1, vb2, x1, a1, a2;

    // ========================================================================
    // Row of the table
    // ========================================================================

    // M1 under its cascode MC1
    parameter real gm1    = 20e-3   from (0:inf);
    parameter real go1    = 0       from [0:inf);
    parameter real gc1    = 20e-3   from (0:inf);
    parameter real goc1   = 0       from [0:inf);
    parameter real cx1    = 0       from [0:inf);

    // M2
    parameter real gm2    = 40e-3   from (0:inf);
    parameter real gmb2   = 0       from [0:inf);
    parameter real go2    = 0       from [0:inf);

    // pfet sources MP1 and MP2 under their cascodes MPC1 and MPC2
    parameter real gp1    = 0       from [0:inf);
    parameter real gcp1   = 20e-3   from (0:inf);
    parameter real gocp1  = 0       from [0:inf);
    parameter real ca1    = 0       from [0:inf);
    parameter real gp2    = 0       from [0:inf);
    parameter real gcp2   = 40e-3   from (0:inf);
    parameter real gocp2  = 0       from [0:inf);
    parameter real ca2    = 0       from [0:inf);

    // open-loop nodes
    parameter real cd1    = 0.3e-12 from [0:inf);
    parameter real cout   = 0.5e-12 from [0:inf);

    // capacitance between model nodes
    parameter real cgd1   = 0       from [0:inf);
    parameter real cdx1   = 0       from [0:inf);
    parameter real cda1   = 0       from [0:inf);
    parameter real cgs2   = 0       from [0:inf);
    parameter real cgd2   = 0       from [0:inf);
    parameter real cds2   = 0       from [0:inf);
    parameter real cda2   = 0       from [0:inf);

    // feedback network
    parameter real rf1    = 185     from (0:inf);
    parameter real cf1    = 357e-12 from (0:inf);
    parameter real rf2    = 406     from (0:inf);
    parameter real rs2    = 18.5    from (0:inf);
    parameter real cs2    = 1.8e-12 from [0:inf);

    // input shunt and M1's gate bias path
    parameter real cin    = 0       from [0:inf);
    parameter real rb     = 600     from (0:inf);
    parameter real gvb2   = 10e-3   from (0:inf);
    parameter real cvb2   = 0       from [0:inf);

    analog begin
        // input
        I(in, vss)  <+ cin * ddt(V(in, vss));
        I(in, vb2)  <+ V(in, vb2) / rb;
        I(vb2, vss) <+ gvb2 * V(vb2, vss) + cvb2 * ddt(V(vb2, vss));

        // series feedback to M2's source
        I(in, f1) <+ V(in, f1) / rf1;
        I(f1, s2) <+ cf1 * ddt(V(f1, s2));

        // first stage: M1 into X1, MC1 on to D1
        I(x1, vss) <+ gm1 * V(in, vss) + go1 * V(x1, vss) + cx1 * ddt(V(x1, vss));
        I(in, x1)  <+ cgd1 * ddt(V(in, x1));
        I(d1, x1)  <+ gc1 * V(vss, x1) + goc1 * V(d1, x1) + cdx1 * ddt(V(d1, x1));

        // pfet source on D1. The cascodes' source nodes hold over a picofarad
        // each, which puts their poles near 3 GHz, so they stay nodes of their
        // own: taken as plain conductances they leave D1 without its damping.
        I(a1, vss) <+ gp1 * V(a1, vss) + ca1 * ddt(V(a1, vss));
        I(d1, a1)  <+ gcp1 * V(vss, a1) + gocp1 * V(d1, a1) + cda1 * ddt(V(d1, a1));
        I(d1, vss) <+ cd1 * ddt(V(d1, vss));

        // shunt feedback
        I(d1, out) <+ V(d1, out) / rf2;

        // second stage into OUT, body on VSS
        I(out, s2)  <+ gm2 * V(d1, s2) + gmb2 * V(vss, s2) + go2 * V(out, s2) + cds2 * ddt(V(out, s2));
        I(d1, s2)   <+ cgs2 * ddt(V(d1, s2));
        I(d1, out)  <+ cgd2 * ddt(V(d1, out));

        // pfet source on OUT
        I(a2, vss)  <+ gp2 * V(a2, vss) + ca2 * ddt(V(a2, vss));
        I(out, a2)  <+ gcp2 * V(vss, a2) + gocp2 * V(out, a2) + cda2 * ddt(V(out, a2));
        I(out, vss) <+ cout * ddt(V(out, vss));

        // source degeneration
        I(s2, vss) <+ V(s2, vss) / rs2 + cs2 * ddt(V(s2, vss));
    end
endmodule
