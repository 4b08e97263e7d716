// haygm behavioural model

`include "constants.vams"
`include "disciplines.vams"

module haygm_model(inp, inn, outp, outn, tm, vdd, vss, xp, xn);
    inout inp, inn, outp, outn, tm, vdd, vss, xp, xn;
    electrical inp, inn, outp, outn, tm, vdd, vss, xp, xn;
    electrical vref;

    // Defaults are the model bench's figures at tt, 1.2 V, 27 C, code 16
    // (signoff sim signoff/haygm.toml model --corner tt, with the negative-gm pair's amplitude loop).
    // The pair's figures are those of its greatest tail, where the loop rests without a swing.
    // Conductances count like G, so a resistance R across a node counts as 2/R.

    // transconductors, all four alike
    parameter real g = 354.61e-6 from (0:inf);        // dIod/dVid at zero
    parameter real g3 = 1.1507e-4 from (-inf:inf);    // cubic term, A/V^3
    parameter real tau = 83.67e-12 from [0:inf);      // delay of the transconductance
    parameter real gout = 5.5125e-6 from [0:inf);     // differential output conductance
    parameter real gout_cm = 16.392e-6 from [0:inf);  // common-mode output conductance, a side
    parameter real cin = 123.87e-15 from [0:inf);     // G1 input capacitance across inp/inn

    // cell factors, each scaling the whole current of one cell (1 for matched cells)
    parameter real m1 = 1.0 from (0:inf);
    parameter real m2 = 1.0 from (0:inf);
    parameter real m3 = 1.0 from (0:inf);
    parameter real m4 = 1.0 from (0:inf);

    // nodes
    parameter real c1 = 600.94e-15 from (0:inf);      // MIM across X
    parameter real cgx = 2.7243e-12 from [0:inf);     // devices and wiring at X, a side
    parameter real cx_tm = 33.42e-15 from (-inf:inf); // change across X in test mode
    parameter real c2 = 939.15e-15 from (0:inf);      // MIM across Y
    parameter real cgy = 5.2074e-12 from [0:inf);     // devices and wiring at Y, a side
    parameter real rsense = 286.82e3 from (0:inf);    // CMFB sense resistor, two in series across a node
    parameter real rin = 97.640e3 from (0:inf);       // input sense resistor, inp or inn to vref
    parameter real acm = 16.392 from [0:inf);         // CMFB loop gain

    // test mode
    parameter real gneg = 86.629e-6 from [0:inf);     // negative-gm pair at zero
    parameter real ilim = 7.0696e-6 from (0:inf);     // its limiting current
    parameter real qkick = 355.5e-15 from [0:inf);    // charge put on X at the tm edge
    parameter real vswitch = 0.03 from (0:inf);       // width of the tm threshold

    real v1, v2, v3, v4, i1, i2, i3, i4, ineg, on, cmx, cmy;

    analog begin
        // test-mode select, 0 with tm low and 1 with tm high
        on = 0.5 * (1 + tanh((V(tm, vss) - 0.5 * V(vdd, vss)) / vswitch));

        // cell inputs: G1 from the input, G2 from X, G3 from Y inverted,
        // G4 from X inverted until tm moves its inputs to vref
        v1 = V(inp, inn);
        v2 = V(xp, xn);
        v3 = -V(outp, outn);
        v4 = -(1 - on) * V(xp, xn);

        // Iod = g (v - tau dv/dt) - g3 v^3, the delay term below as a charge
        i1 = m1 * (g * v1 - g3 * v1 * v1 * v1);
        i2 = m2 * (g * v2 - g3 * v2 * v2 * v2);
        i3 = m3 * (g * v3 - g3 * v3 * v3 * v3);
        i4 = m4 * (g * v4 - g3 * v4 * v4 * v4);
        ineg = on * ilim * tanh(gneg * V(xp, xn) / ilim);

        // each cell drives its node with Iod / 2 a side
        I(xp, vss) <+ -0.5 * (i1 + i3 + i4 + ineg) + 0.5 * g * tau * ddt(m1 * v1 + m3 * v3 + m4 * v4);
        I(xn, vss) <+ 0.5 * (i1 + i3 + i4 + ineg) - 0.5 * g * tau * ddt(m1 * v1 + m3 * v3 + m4 * v4);
        I(outp, vss) <+ -0.5 * i2 + 0.5 * g * tau * ddt(m2 * v2);
        I(outn, vss) <+ 0.5 * i2 - 0.5 * g * tau * ddt(m2 * v2);

        // input common-mode sense and G1 input
        I(inp, vref) <+ V(inp, vref) / rin;
        I(inn, vref) <+ V(inn, vref) / rin;
        I(inp, inn) <+ cin * ddt(V(inp, inn));

        // losses of the cell outputs (three at X, one at Y) and the CMFB sense resistors
        I(xp, xn) <+ (1.5 * gout + 0.5 / rsense) * V(xp, xn);
        I(outp, outn) <+ (0.5 * gout + 0.5 / rsense) * V(outp, outn);

        // capacitance
        I(xp, xn) <+ ddt((c1 + on * cx_tm) * V(xp, xn));
        I(xp, vss) <+ cgx * ddt(V(xp, vss));
        I(xn, vss) <+ cgx * ddt(V(xn, vss));
        I(outp, outn) <+ c2 * ddt(V(outp, outn));
        I(outp, vss) <+ cgy * ddt(V(outp, vss));
        I(outn, vss) <+ cgy * ddt(V(outn, vss));

        // common-mode feedback to vref, loop gain acm over the outputs' own conductance
        cmx = 0.5 * (V(xp, vss) + V(xn, vss)) - V(vref, vss);
        cmy = 0.5 * (V(outp, vss) + V(outn, vss)) - V(vref, vss);
        I(xp, vss) <+ 3 * (1 + acm) * gout_cm * cmx;
        I(xn, vss) <+ 3 * (1 + acm) * gout_cm * cmx;
        I(outp, vss) <+ (1 + acm) * gout_cm * cmy;
        I(outn, vss) <+ (1 + acm) * gout_cm * cmy;

        // start-up kick at the tm edge
        I(xp, vss) <+ -qkick * ddt(on);
        I(xn, vss) <+ qkick * ddt(on);
    end
endmodule
