// ============================================================================
// gain_cell.va          behavioural gain cell for the distributed amplifier
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module gain_cell_va(g, d, s);

    inout g, d, s;
    electrical g, d, s;
    electrical r, p, q, ro, po, qo;

    // ------------------------------------------------------------------------
    // Bias point
    // ------------------------------------------------------------------------
    parameter real vgs0  = 0.8     from (0:inf);       // gate bias (V)
    parameter real vds0  = 1.06    from (0:inf);       // drain bias (V)
    parameter real id0   = 5m      from [0:inf);       // cell current (A)

    // ------------------------------------------------------------------------
    // Input admittance Yin = s cin + s (cm0 + cm1 s + cm2 s^2) / D
    // ------------------------------------------------------------------------
    parameter real cin   = 100f;
    parameter real cm0   = 0;
    parameter real cm1   = 0;
    parameter real cm2   = 0;

    // ------------------------------------------------------------------------
    // Transconductance Gm = -gm0 (1 + tz1 s + tz2 s^2) / D
    // with D = (1 + s/wr)(1 + s/(qi wi) + s^2/wi^2)
    // ------------------------------------------------------------------------
    parameter real gm0   = 60m     from (0:inf);       // low-frequency Gm (S)
    parameter real tz1   = 0;                          // zeros (s, s^2)
    parameter real tz2   = 0;
    parameter real wi    = 8e10    from (0:inf);       // interstage pole pair (rad/s)
    parameter real qi    = 1       from (0:inf);
    parameter real wr    = 4e10    from (0:inf);       // regulated node pole (rad/s)
    parameter real a3    = 0;                          // input-referred third-order term (1/V^2)

    // ------------------------------------------------------------------------
    // Output admittance Yout = gout + s cout + s (co0 + co1 s + co2 s^2) / D
    // ------------------------------------------------------------------------
    parameter real gout  = 0;
    parameter real cout  = 100f;
    parameter real co0   = 0;
    parameter real co1   = 0;
    parameter real co2   = 0;

    real u, vsat, drive, x, x1, x2, y, y1, y2;

    analog begin
        // A compressive a3 is taken as a tanh, which has the same cubic term
        // and stays bounded, so the operating point converges from 0 V.
        u = V(g, s) - vgs0;
        if (a3 < 0) begin
            vsat  = sqrt(-1/(3*a3));
            drive = vsat*tanh(u/vsat);
        end else
            drive = u + a3*u*u*u;

        // D(s) x = drive: the regulated node pole, then the interstage pair
        I(r) <+ V(r) + ddt(V(r))/wr - drive;
        I(q) <+ V(q) - ddt(V(p))/wi;
        I(p) <+ V(p) + V(q)/qi + ddt(V(q))/wi - V(r);
        // x and its first two derivatives
        x   = V(p);
        x1  = wi*V(q);
        x2  = wi*wi*(V(r) - V(p) - V(q)/qi);

        // D(s) y = v(d) for the output's share of the same poles
        I(ro) <+ V(ro) + ddt(V(ro))/wr - (V(d, s) - vds0);
        I(qo) <+ V(qo) - ddt(V(po))/wi;
        I(po) <+ V(po) + V(qo)/qi + ddt(V(qo))/wi - V(ro);
        // y and its first two derivatives
        y   = V(po);
        y1  = wi*V(qo);
        y2  = wi*wi*(V(ro) - V(po) - V(qo)/qi);

        // Each branch's charge goes inside one ddt, because OpenVAF dropped a
        // c*ddt(V) term written beside the other contributions of its branch.
        // Gate: own capacitance and the Miller part through the interstage
        I(g, s) <+ ddt(cin*V(g, s) + cm0*x + cm1*x1 + cm2*x2);

        // Drain: inverted twice in the cell, then the output admittance
        I(d, s) <+ id0 - gm0*(x + tz1*x1 + tz2*x2);
        I(d, s) <+ gout*(V(d, s) - vds0) + ddt(cout*V(d, s) + co0*y + co1*y1 + co2*y2);
    end

endmodule
