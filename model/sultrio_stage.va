// Sultrio output stage: six gate-controlled branches and their capacitances
`include "disciplines.vams"

module sultrio_stage(ab, bb, cb, drn, vddpa, vss);
    inout ab, bb, cb, drn, vddpa, vss;
    electrical ab, bb, cb, drn, vddpa, vss;
    electrical mid_pu1, mid_pu2, mid_pu3, mid_pd1, mid_pd2, mid_pd3;

    // branch conductances with both gates fully on, as the logistic asymptote
    parameter real gon_pu1 = 0.2 from (0:inf);
    parameter real gon_pu2 = 0.2 from (0:inf);
    parameter real gon_pu3 = 0.2 from (0:inf);
    parameter real gon_pd1 = 0.3 from (0:inf);
    parameter real gon_pd2 = 0.3 from (0:inf);
    parameter real gon_pd3 = 0.3 from (0:inf);

    // threshold and slope of the gate drive, NMOS from vss and PMOS from vddpa
    parameter real vt_n = 0.6;
    parameter real vs_n = 0.1 from (0:inf);
    parameter real vt_p = 0.6;
    parameter real vs_p = 0.1 from (0:inf);

    // capacitances
    parameter real cdrn = 3e-12 from [0:inf);
    parameter real cmid_pu = 1e-12 from [0:inf);
    parameter real cmid_pd = 0.5e-12 from [0:inf);
    parameter real cgate = 4e-12 from [0:inf);

    real sn_a, sn_b, sn_c, sp_a, sp_b, sp_c;

    analog function real logistic;
        input x;
        real x;
        logistic = 1 / (1 + exp(-x));
    endfunction

    analog begin
        // gate drive
        sn_a = logistic((V(ab, vss) - vt_n) / vs_n);
        sn_b = logistic((V(bb, vss) - vt_n) / vs_n);
        sn_c = logistic((V(cb, vss) - vt_n) / vs_n);
        sp_a = logistic((V(vddpa, ab) - vt_p) / vs_p);
        sp_b = logistic((V(vddpa, bb) - vt_p) / vs_p);
        sp_c = logistic((V(vddpa, cb) - vt_p) / vs_p);

        // branches, drain-side gate first
        I(vddpa, drn) <+ gon_pu1 * sp_a * sp_c * V(vddpa, drn);
        I(vddpa, drn) <+ gon_pu2 * sp_b * sp_a * V(vddpa, drn);
        I(vddpa, drn) <+ gon_pu3 * sp_c * sp_b * V(vddpa, drn);
        I(drn, vss) <+ gon_pd1 * sn_c * sn_b * V(drn, vss);
        I(drn, vss) <+ gon_pd2 * sn_a * sn_c * V(drn, vss);
        I(drn, vss) <+ gon_pd3 * sn_b * sn_a * V(drn, vss);

        // Each middle node sits at its rail while the rail-side device is on, and follows
        // drn through the drain-side device (twice the branch conductance) while only that
        // one is on, so its capacitance swings with drn for a third of the cycle.
        I(drn, mid_pu1) <+ 2 * gon_pu1 * sp_a * (1 - sp_c) * V(drn, mid_pu1);
        I(drn, mid_pu2) <+ 2 * gon_pu2 * sp_b * (1 - sp_a) * V(drn, mid_pu2);
        I(drn, mid_pu3) <+ 2 * gon_pu3 * sp_c * (1 - sp_b) * V(drn, mid_pu3);
        I(drn, mid_pd1) <+ 2 * gon_pd1 * sn_c * (1 - sn_b) * V(drn, mid_pd1);
        I(drn, mid_pd2) <+ 2 * gon_pd2 * sn_a * (1 - sn_c) * V(drn, mid_pd2);
        I(drn, mid_pd3) <+ 2 * gon_pd3 * sn_b * (1 - sn_a) * V(drn, mid_pd3);
        I(mid_pu1, vddpa) <+ 2 * gon_pu1 * sp_c * V(mid_pu1, vddpa) + cmid_pu * ddt(V(mid_pu1, vddpa));
        I(mid_pu2, vddpa) <+ 2 * gon_pu2 * sp_a * V(mid_pu2, vddpa) + cmid_pu * ddt(V(mid_pu2, vddpa));
        I(mid_pu3, vddpa) <+ 2 * gon_pu3 * sp_b * V(mid_pu3, vddpa) + cmid_pu * ddt(V(mid_pu3, vddpa));
        I(mid_pd1, vss) <+ 2 * gon_pd1 * sn_b * V(mid_pd1, vss) + cmid_pd * ddt(V(mid_pd1, vss));
        I(mid_pd2, vss) <+ 2 * gon_pd2 * sn_c * V(mid_pd2, vss) + cmid_pd * ddt(V(mid_pd2, vss));
        I(mid_pd3, vss) <+ 2 * gon_pd3 * sn_a * V(mid_pd3, vss) + cmid_pd * ddt(V(mid_pd3, vss));

        // drain and gates
        I(drn, vss) <+ cdrn * ddt(V(drn, vss));
        I(ab, vss) <+ cgate * ddt(V(ab, vss));
        I(bb, vss) <+ cgate * ddt(V(bb, vss));
        I(cb, vss) <+ cgate * ddt(V(cb, vss));
    end
endmodule
