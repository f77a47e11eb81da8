// Bukaro behavioural model: board, package and a fitted core between the two ports

`include "constants.vams"
`include "disciplines.vams"

module bukaro_model(p1, p2, gnd);
    inout p1, p2, gnd;
    electrical p1, p2, gnd;
    electrical in_block, in_bond, rfin, gate;
    electrical lsrc, ls_top;
    electrical ltank, ltank_bond;
    electrical rfout, out_block;

    // board and package
    parameter real f0 = 401.635e6 from (0:inf);
    parameter real qind = 10 from (0:inf);
    parameter real tc1 = 2e-3;
    parameter real tnom = 27;
    parameter real cdc = 100e-12 from (0:inf);
    parameter real lg = 52e-9 from (0:inf);
    parameter real ls = 0.65e-9 from (0:inf);
    parameter real ld = 33e-9 from (0:inf);
    parameter real lbond = 1e-9 from (0:inf);
    parameter real rbond = 0.1 from [0:inf);
    parameter real cpad = 0.2e-12 from [0:inf);

    // input: gate path and M1
    parameter real gb = 0.4e-3 from [0:inf);
    parameter real cg = 0.1e-12 from [0:inf);
    parameter real rg = 1 from (0:inf);
    parameter real ctot = 2.7e-12 from [0:inf);
    parameter real cs = 0.3e-12 from [0:inf);
    parameter real gm = 60e-3 from (0:inf);
    parameter real gmb = 15e-3 from [0:inf);
    parameter real cubic_m1 = 0;

    // cascode into the tank
    parameter real gm_cascode = 60e-3 from [0:inf);
    parameter real tau_cascode = 0;
    parameter real gtank = 8e-3 from [0:inf);
    parameter real ctank = 4.5e-12 from [0:inf);

    // the tank's pull on the input through the cascode and the shared supply bond wires
    parameter real g_feedback_gate = 0;
    parameter real c_feedback_gate = 0;
    parameter real g_feedback_source = 0;
    parameter real c_feedback_source = 0;

    // follower
    parameter real gm_follower = 25e-3 from (0:inf);
    parameter real tau_follower = 0;
    parameter real gout_follower = 30e-3 from (0:inf);
    parameter real cgs_follower = 0.25e-12 from [0:inf);
    parameter real cout = 0.1e-12 from [0:inf);
    parameter real cubic_follower = 0;

    // the follower's load current returns through the supply bond wires and pulls on the tank
    parameter real g_reverse = 0;
    parameter real c_reverse = 0;

    // each board inductor has Q = qind at f0 and 27 C, from a series resistor with tc1
    real warm, rlg, rls, rld;
    real vgs, drain, vx;

    // x - c x^3 folds back past its peak at x = 1/sqrt(3c), so a stage driven further holds its
    // peak current there instead, which keeps the large-signal runs physical and smooth
    analog function real compress;
        input x, c;
        real x, c, peak;
        begin
            compress = x - c * x * x * x;
            if (c > 0) begin
                peak = 1 / sqrt(3 * c);
                if (x > peak)
                    compress = 2 * peak / 3;
                else if (x < -peak)
                    compress = -2 * peak / 3;
            end
        end
    endfunction

    branch (in_block, in_bond) lg_branch;
    branch (in_bond, rfin) rfin_bond;
    branch (lsrc, ls_top) lsrc_bond;
    branch (ls_top, gnd) ls_branch;
    branch (ltank, ltank_bond) ltank_bond_branch;
    branch (ltank_bond, gnd) ld_branch;
    branch (rfout, out_block) rfout_bond;

    analog begin
        warm = 1 + tc1 * ($temperature - (tnom + `P_CELSIUS0));
        rlg = `M_TWO_PI * f0 * lg / qind * warm;
        rls = `M_TWO_PI * f0 * ls / qind * warm;
        rld = `M_TWO_PI * f0 * ld / qind * warm;

        // input network: DC block, Lg, bond wire, pad
        I(p1, in_block) <+ cdc * ddt(V(p1, in_block));
        V(lg_branch) <+ rlg * I(lg_branch) + lg * ddt(I(lg_branch));
        V(rfin_bond) <+ rbond * I(rfin_bond) + lbond * ddt(I(rfin_bond));
        I(rfin, gnd) <+ cpad * ddt(V(rfin, gnd));

        // gate: bias resistor and wiring to ground, gate resistance, Ctot from gate to source
        I(rfin, gnd) <+ gb * V(rfin, gnd) + cg * ddt(V(rfin, gnd));
        I(rfin, gate) <+ V(rfin, gate) / rg;
        I(gate, lsrc) <+ ctot * ddt(V(gate, lsrc));

        // degeneration: source wiring, pad, bond wire, Ls
        I(lsrc, gnd) <+ (cs + cpad) * ddt(V(lsrc, gnd));
        V(lsrc_bond) <+ rbond * I(lsrc_bond) + lbond * ddt(I(lsrc_bond));
        V(ls_branch) <+ rls * I(ls_branch) + ls * ddt(I(ls_branch));

        // M1 drives its source, its body at ground, and the cascode passes the current on to the tank
        vgs = V(gate, lsrc);
        drain = gm * compress(vgs, cubic_m1) - gmb * V(lsrc, gnd);
        I(gnd, lsrc) <+ drain;
        I(ltank, gnd) <+ gm_cascode / gm * (drain - tau_cascode * ddt(drain));
        I(gnd, rfin) <+ g_feedback_gate * V(ltank, gnd) + c_feedback_gate * ddt(V(ltank, gnd));
        I(gnd, lsrc) <+ g_feedback_source * V(ltank, gnd) + c_feedback_source * ddt(V(ltank, gnd));

        // tank: core loss and capacitance, pad, bond wire, Ld to the board supply
        I(ltank, gnd) <+ gtank * V(ltank, gnd) + (ctank + cpad) * ddt(V(ltank, gnd));
        V(ltank_bond_branch) <+ rbond * I(ltank_bond_branch) + lbond * ddt(I(ltank_bond_branch));
        V(ld_branch) <+ rld * I(ld_branch) + ld * ddt(I(ld_branch));

        // follower: gm_follower V(ltank) - gout_follower V(rfout) in the small-signal limit
        vx = V(ltank, gnd) - V(rfout, gnd) * gout_follower / gm_follower;
        I(gnd, rfout) <+ gm_follower * (compress(vx, cubic_follower) - tau_follower * ddt(V(ltank, gnd)));
        I(gnd, ltank) <+ g_reverse * V(rfout, gnd) + c_reverse * ddt(V(rfout, gnd));
        I(ltank, rfout) <+ cgs_follower * ddt(V(ltank, rfout));
        I(rfout, gnd) <+ (cout + cpad) * ddt(V(rfout, gnd));

        // output: bond wire, DC block
        V(rfout_bond) <+ rbond * I(rfout_bond) + lbond * ddt(I(rfout_bond));
        I(out_block, p2) <+ cdc * ddt(V(out_block, p2));
    end
endmodule
