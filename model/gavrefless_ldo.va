`include "constants.vams"
`include "disciplines.vams"

module gavrefless_ldo(vin, vout, vss);
    inout vin, vout, vss;
    electrical vin, vout, vss;

    // beta multiplier
    parameter real pair_ratio = 8 from (1:inf);
    parameter real pair_slope = 1.07 from (0:inf);
    parameter real pair_slope_tc_per_k = 0;

    // rhigh unit of R_REF and R_FB
    parameter real unit_ohm = 27.2e3 from (0:inf);
    parameter real unit_tc1_per_k = -2.3e-3;
    parameter real unit_tc2_per_k2 = 0;
    parameter integer ref_units = 2 from [1:inf);
    parameter integer fb_units = 7 from [1:inf);

    // current comparator
    parameter real k_p = 8 from (0:inf);
    parameter real k_n = 4 from (0:inf);
    parameter real diode_load_a = 1.5e-6;
    parameter real diode_load_tc1_a_per_k = 0;
    parameter real diode_load_tc2_a_per_k2 = 0;

    // feedback stack, gate-source voltages at stack_ref_a
    parameter real stack_ref_a = 2e-6 from (0:inf);
    parameter real vgs_na_v = 0.5;
    parameter real vgs_na_tc1_v_per_k = -1e-3;
    parameter real vgs_na_tc2_v_per_k2 = 0;
    parameter real slope_na = 1.3 from (0:inf);
    parameter real vgs_boost_v = 0.2;
    parameter real vgs_boost_tc1_v_per_k = -1e-3;
    parameter real vgs_boost_tc2_v_per_k2 = 0;
    parameter real slope_boost = 1.3 from (0:inf);

    // load and line, about the fitted operating point
    parameter real output_ohm = 0.2 from (0:inf);
    parameter real fit_load_a = 1e-3;
    parameter real line_v_per_v = 0;
    parameter real fit_vin_v = 1.8;

    parameter real tnom_c = 27;

    real dt, ut, unit, r_ref, r_fb, i_ptat, i_pd, i_na, vgs_na, vgs_boost, vcore;

    analog begin
        dt = $temperature - (tnom_c + `P_CELSIUS0);
        ut = `P_K * $temperature / `P_Q;

        unit = unit_ohm * (1 + unit_tc1_per_k * dt + unit_tc2_per_k2 * dt * dt);
        r_ref = ref_units * unit;
        r_fb = fb_units * unit;

        i_ptat = pair_slope * (1 + pair_slope_tc_per_k * dt) * ut * ln(pair_ratio) / r_ref;

        i_pd = diode_load_a + diode_load_tc1_a_per_k * dt + diode_load_tc2_a_per_k2 * dt * dt;
        i_na = (k_p * i_ptat + i_pd) / k_n;

        vgs_na = vgs_na_v + vgs_na_tc1_v_per_k * dt + vgs_na_tc2_v_per_k2 * dt * dt
                 + slope_na * ut * ln(i_na / stack_ref_a);
        vgs_boost = vgs_boost_v + vgs_boost_tc1_v_per_k * dt + vgs_boost_tc2_v_per_k2 * dt * dt
                    + slope_boost * ut * ln(i_na / stack_ref_a);

        vcore = vgs_na + vgs_boost + i_na * r_fb + line_v_per_v * (V(vin, vss) - fit_vin_v);

        // output stage: the load current is drawn from vin, as through the pass array
        I(vin, vout) <+ (vcore + output_ohm * fit_load_a - V(vout, vss)) / output_ohm;
    end
endmodule
