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
    electrical d1, s2, f1, vb2;

    // ========================================================================
    // Row of the table
    // ========================================================================

    // M1's cascode passes only share1 of M1's current to D1, because M1's
    // own gds at L = 0.15 um takes several percent of it at X1.
    parameter real gm1    = 20e-3   from (0:inf);
    parameter real share1 = 1       from (0:1];
    parameter real gm2    = 40e-3   from (0:inf);
    parameter real gmb2   = 0       from [0:inf);
    parameter real go2    = 0       from [0:inf);

    // open-loop nodes
    parameter real gd1    = 0       from [0:inf);
    parameter real cd1    = 0.3e-12 from [0:inf);
    parameter real gout   = 0       from [0:inf);
    parameter real cout   = 0.5e-12 from [0:inf);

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

        // first stage into D1
        I(d1, vss) <+ share1 * gm1 * V(in, vss) + gd1 * V(d1, vss) + cd1 * ddt(V(d1, vss));

        // shunt feedback
        I(d1, out) <+ V(d1, out) / rf2;

        // second stage into OUT, body on VSS
        I(out, s2)  <+ gm2 * V(d1, s2) + gmb2 * V(vss, s2) + go2 * V(out, s2);
        I(out, vss) <+ gout * V(out, vss) + cout * ddt(V(out, vss));

        // source degeneration
        I(s2, vss) <+ V(s2, vss) / rs2 + cs2 * ddt(V(s2, vss));
    end
endmodule
