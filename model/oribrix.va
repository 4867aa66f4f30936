`include "constants.vams"
`include "disciplines.vams"

module oribrix_va(VDD, VDDL, VSS, EN, RANGE, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, LEG_A, LEG_B);
    inout VDD, VDDL, VSS, EN, RANGE, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, LEG_A, LEG_B;
    electrical VDD, VDDL, VSS, EN, RANGE, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, LEG_A, LEG_B;

    // held range and trim bits, 0 to 1 V
    electrical held_range, held0, held1, held2, held3, held4, held5;
    // time awake in microseconds, and the wake states of the leg line and of the dac line
    electrical awake, leg1, leg2, leg3, leg4, dac1, dac2, dac3, dac4;

    // defaults are the fit of the typical corner
    parameter real tnom = 27.0;

    // ptat core
    parameter real area_ratio = 8.0 from (1:inf);
    parameter real rp = 25.7e3 from (0:inf);
    parameter real rp_tc1 = 2.511e-05;
    parameter real rp_tc2 = 2.174e-07;

    // ctat generator
    parameter real vbe0 = 0.685 from (0:inf);
    parameter real vgap = 0.9833 from (0:inf);
    parameter real eta = 2.994;
    parameter real rc = 274.4e3 from (0:inf);
    parameter real rc_tc1 = 0.0001697;
    parameter real rc_tc2 = 4.117e-07;

    // hot-end rectifier
    parameter real hot_p = 0.501 from [0:inf);
    parameter real hot_c = 0.4965 from [0:inf);
    parameter real hot_knee = 3.991e-09 from (0:inf);

    // summing node
    parameter real sum_p = 1.0;
    parameter real sum_c = 0.9999;
    parameter real sum_hot = 0.3344;

    // legs in the low and high range
    parameter real gain_low = 5.483 from (0:inf);
    parameter real gain_high = 21.91 from (0:inf);
    parameter real gain_tc1_low = -1.294e-05;
    parameter real gain_tc2_low = 4.795e-08;
    parameter real gain_tc1_high = -1.277e-05;
    parameter real gain_tc2_high = 4.632e-08;
    parameter real ratio_low = 0.968 from (0:inf);
    parameter real ratio_high = 0.968 from (0:inf);
    parameter real ratio_tc1_low = -2.5e-06;
    parameter real ratio_tc1_high = -2.497e-06;
    parameter real gout_low = 0.0001455;
    parameter real gout_high = 0.0001352;
    parameter real vhead = 0.9 from (0:inf);
    parameter real vhead_width = 0.05 from (0:inf);

    // dac bit weights as a share of leg a
    parameter real bit0_low = 0.001033;
    parameter real bit1_low = 0.002066;
    parameter real bit2_low = 0.004133;
    parameter real bit3_low = 0.008266;
    parameter real bit4_low = 0.01653;
    parameter real bit5_low = 0.03306;
    parameter real bit0_high = 0.00103;
    parameter real bit1_high = 0.002059;
    parameter real bit2_high = 0.004118;
    parameter real bit3_high = 0.008237;
    parameter real bit4_high = 0.01647;
    parameter real bit5_high = 0.03295;
    parameter real bit0_tc_low = 6.631e-05;
    parameter real bit1_tc_low = 6.632e-05;
    parameter real bit2_tc_low = 6.632e-05;
    parameter real bit3_tc_low = 6.632e-05;
    parameter real bit4_tc_low = 6.632e-05;
    parameter real bit5_tc_low = 6.632e-05;
    parameter real bit0_tc_high = 6.615e-05;
    parameter real bit1_tc_high = 6.616e-05;
    parameter real bit2_tc_high = 6.615e-05;
    parameter real bit3_tc_high = 6.614e-05;
    parameter real bit4_tc_high = 6.612e-05;
    parameter real bit5_tc_high = 6.608e-05;

    // logic thresholds and the hold of range and trim
    parameter real vlogic = 0.03 from (0:inf);
    parameter real track_time = 10e-9 from (0:inf);
    parameter real hold_time = 1.0 from (0:inf);
    parameter real hold_delay = 0.2e-6 from (0:inf);

    // wake in each range: a dead time, then a chain of four equal real poles whose states are
    // weighted into the output
    parameter real leg_delay_low = 8.72e-07 from [0:inf);
    parameter real leg_tau_low = 1.595e-07 from (0:inf);
    parameter real leg_c1_low = 1.604;
    parameter real leg_c2_low = -2.855;
    parameter real leg_c3_low = 3.127;
    parameter real leg_c4_low = -0.8766;
    parameter real dac_delay_low = 1.975e-06 from [0:inf);
    parameter real dac_tau_low = 2.639e-07 from (0:inf);
    parameter real dac_c1_low = -1.005;
    parameter real dac_c2_low = 5.963;
    parameter real dac_c3_low = -5.724;
    parameter real dac_c4_low = 1.766;
    parameter real leg_delay_high = 7.953e-07 from [0:inf);
    parameter real leg_tau_high = 1.381e-07 from (0:inf);
    parameter real leg_c1_high = 2.099;
    parameter real leg_c2_high = -3.892;
    parameter real leg_c3_high = 3.799;
    parameter real leg_c4_high = -1.006;
    parameter real dac_delay_high = 1.387e-06 from [0:inf);
    parameter real dac_tau_high = 3.521e-07 from (0:inf);
    parameter real dac_c1_high = -0.7947;
    parameter real dac_c2_high = 3.091;
    parameter real dac_c3_high = -1.691;
    parameter real dac_c4_high = 0.3943;
    parameter real gate_width = 5e-9 from (0:inf);

    // state nodes carry 1 mS, so their time constants set their capacitance
    parameter real gstate = 1e-3 from (0:inf);

    real temp_k, dt, vt, ptat, vbe, ctat, excess, hot, sum;
    real half, enable, closed, range_held, rate, leg_main, ratio, dac, leg_a, leg_b;
    real leg_gate, dac_gate, wake_leg, wake_dac, weight_sum, dac_sum, head_a, head_b;
    real leg_delay, leg_tau, leg_c1, leg_c2, leg_c3, leg_c4, dac_delay, dac_tau, dac_c1, dac_c2, dac_c3, dac_c4;
    real b0, b1, b2, b3, b4, b5;

    analog function real logic_level;
        input v, threshold, width;
        real v, threshold, width;
        logic_level = 0.5 * (1.0 + tanh((v - threshold) / width));
    endfunction

    analog function real softplus;
        input x, width;
        real x, width;
        if (x > 0.0)
            softplus = x + width * ln(1.0 + exp(-x / width));
        else
            softplus = width * ln(1.0 + exp(x / width));
    endfunction

    analog begin
        // core currents over temperature
        temp_k = $temperature;
        dt = temp_k - (tnom + `P_CELSIUS0);
        vt = `P_K * temp_k / `P_Q;
        ptat = vt * ln(area_ratio) / (rp * (1.0 + rp_tc1 * dt + rp_tc2 * dt * dt));
        vbe = vgap - (vgap - vbe0) * temp_k / (tnom + `P_CELSIUS0)
              - eta * vt * ln(temp_k / (tnom + `P_CELSIUS0));
        ctat = vbe / (rc * (1.0 + rc_tc1 * dt + rc_tc2 * dt * dt));
        excess = hot_p * ptat - hot_c * ctat;
        hot = softplus(excess, hot_knee);
        sum = sum_p * ptat + sum_c * ctat + sum_hot * hot;

        // logic inputs against half of vddl
        half = 0.5 * V(VDDL, VSS);
        enable = logic_level(V(EN, VSS), half, vlogic);

        // the timer counts microseconds while awake and clears while asleep. It levels
        // off at 1000 us, because an operating point with the source awake needs a rest value.
        I(awake) <+ gstate * (1e-6 * ddt(V(awake)) - enable * (1.0 - 1e-3 * V(awake))
                              + (1.0 - enable) * 1e-6 / track_time * V(awake));

        // track while asleep, hold while awake. The hold closes hold_delay after the enable,
        // because the sequencer applies range and trim on the same clock edge as the enable.
        closed = logic_level(V(awake), 1e6 * hold_delay, 1e6 * gate_width);
        rate = (1.0 - closed) / track_time + closed / hold_time;
        I(held_range) <+ gstate * (V(held_range) - logic_level(V(RANGE, VSS), half, vlogic))
                         + gstate / rate * ddt(V(held_range));
        I(held0) <+ gstate * (V(held0) - logic_level(V(TRIM0, VSS), half, vlogic)) + gstate / rate * ddt(V(held0));
        I(held1) <+ gstate * (V(held1) - logic_level(V(TRIM1, VSS), half, vlogic)) + gstate / rate * ddt(V(held1));
        I(held2) <+ gstate * (V(held2) - logic_level(V(TRIM2, VSS), half, vlogic)) + gstate / rate * ddt(V(held2));
        I(held3) <+ gstate * (V(held3) - logic_level(V(TRIM3, VSS), half, vlogic)) + gstate / rate * ddt(V(held3));
        I(held4) <+ gstate * (V(held4) - logic_level(V(TRIM4, VSS), half, vlogic)) + gstate / rate * ddt(V(held4));
        I(held5) <+ gstate * (V(held5) - logic_level(V(TRIM5, VSS), half, vlogic)) + gstate / rate * ddt(V(held5));
        range_held = V(held_range);
        b0 = V(held0);
        b1 = V(held1);
        b2 = V(held2);
        b3 = V(held3);
        b4 = V(held4);
        b5 = V(held5);

        // wake of the held range
        leg_delay = (1.0 - range_held) * leg_delay_low + range_held * leg_delay_high;
        leg_tau = (1.0 - range_held) * leg_tau_low + range_held * leg_tau_high;
        leg_c1 = (1.0 - range_held) * leg_c1_low + range_held * leg_c1_high;
        leg_c2 = (1.0 - range_held) * leg_c2_low + range_held * leg_c2_high;
        leg_c3 = (1.0 - range_held) * leg_c3_low + range_held * leg_c3_high;
        leg_c4 = (1.0 - range_held) * leg_c4_low + range_held * leg_c4_high;
        dac_delay = (1.0 - range_held) * dac_delay_low + range_held * dac_delay_high;
        dac_tau = (1.0 - range_held) * dac_tau_low + range_held * dac_tau_high;
        dac_c1 = (1.0 - range_held) * dac_c1_low + range_held * dac_c1_high;
        dac_c2 = (1.0 - range_held) * dac_c2_low + range_held * dac_c2_high;
        dac_c3 = (1.0 - range_held) * dac_c3_low + range_held * dac_c3_high;
        dac_c4 = (1.0 - range_held) * dac_c4_low + range_held * dac_c4_high;

        // dead times
        leg_gate = logic_level(V(awake), 1e6 * leg_delay, 1e6 * gate_width);
        dac_gate = logic_level(V(awake), 1e6 * dac_delay, 1e6 * gate_width);

        // pole chains behind the dead time
        I(leg1) <+ gstate * (V(leg1) - leg_gate) + gstate * leg_tau * ddt(V(leg1));
        I(leg2) <+ gstate * (V(leg2) - V(leg1)) + gstate * leg_tau * ddt(V(leg2));
        I(leg3) <+ gstate * (V(leg3) - V(leg2)) + gstate * leg_tau * ddt(V(leg3));
        I(leg4) <+ gstate * (V(leg4) - V(leg3)) + gstate * leg_tau * ddt(V(leg4));
        I(dac1) <+ gstate * (V(dac1) - dac_gate) + gstate * dac_tau * ddt(V(dac1));
        I(dac2) <+ gstate * (V(dac2) - V(dac1)) + gstate * dac_tau * ddt(V(dac2));
        I(dac3) <+ gstate * (V(dac3) - V(dac2)) + gstate * dac_tau * ddt(V(dac3));
        I(dac4) <+ gstate * (V(dac4) - V(dac3)) + gstate * dac_tau * ddt(V(dac4));
        weight_sum = leg_c1 + leg_c2 + leg_c3 + leg_c4;
        dac_sum = dac_c1 + dac_c2 + dac_c3 + dac_c4;
        wake_leg = (leg_c1 * V(leg1) + leg_c2 * V(leg2) + leg_c3 * V(leg3) + leg_c4 * V(leg4)) / weight_sum;
        wake_dac = (dac_c1 * V(dac1) + dac_c2 * V(dac2) + dac_c3 * V(dac3) + dac_c4 * V(dac4)) / dac_sum;

        // legs, blended between the ranges by the held range
        leg_main = sum * ((1.0 - range_held) * gain_low * (1.0 + gain_tc1_low * dt + gain_tc2_low * dt * dt)
                          + range_held * gain_high * (1.0 + gain_tc1_high * dt + gain_tc2_high * dt * dt));
        ratio = (1.0 - range_held) * ratio_low * (1.0 + ratio_tc1_low * dt)
                + range_held * ratio_high * (1.0 + ratio_tc1_high * dt);
        dac = (1.0 - range_held) * (b0 * bit0_low * (1.0 + bit0_tc_low * dt) + b1 * bit1_low * (1.0 + bit1_tc_low * dt)
                                    + b2 * bit2_low * (1.0 + bit2_tc_low * dt) + b3 * bit3_low * (1.0 + bit3_tc_low * dt)
                                    + b4 * bit4_low * (1.0 + bit4_tc_low * dt) + b5 * bit5_low * (1.0 + bit5_tc_low * dt))
              + range_held * (b0 * bit0_high * (1.0 + bit0_tc_high * dt) + b1 * bit1_high * (1.0 + bit1_tc_high * dt)
                              + b2 * bit2_high * (1.0 + bit2_tc_high * dt) + b3 * bit3_high * (1.0 + bit3_tc_high * dt)
                              + b4 * bit4_high * (1.0 + bit4_tc_high * dt) + b5 * bit5_high * (1.0 + bit5_tc_high * dt));

        // output conductance and the loss of headroom near vdd
        head_a = logic_level(V(VDD, LEG_A), vhead, vhead_width);
        head_b = logic_level(V(VDD, LEG_B), vhead, vhead_width);
        leg_a = leg_main * wake_leg
                * (1.0 - ((1.0 - range_held) * gout_low + range_held * gout_high) * V(LEG_A, VSS)) * head_a;
        leg_b = leg_main * (ratio * wake_leg + dac * wake_dac)
                * (1.0 - ((1.0 - range_held) * gout_low + range_held * gout_high) * V(LEG_B, VSS)) * head_b;
        I(VDD, LEG_A) <+ leg_a;
        I(VDD, LEG_B) <+ leg_b;
    end
endmodule
