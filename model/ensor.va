// ============================================================================
// ensor.va  ENSOR behavioural model, reference and pulse train
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module ensor(vdd, vdda, vddd, vss, vref, vdds, pulse, sense_en);
    inout vdd, vdda, vddd, vss, vref, vdds, pulse, sense_en;
    electrical vdd, vdda, vddd, vss, vref, vdds, pulse, sense_en;
    electrical x, q, h;

    // ------------------------------------------------------------------------
    // Core design, as drawn
    // ------------------------------------------------------------------------
    parameter real r1_units     = 6.0;        // rppd units of 1 um by 34.5 um
    parameter real r2_units     = 47.0;
    parameter real r3_units     = 13.5;       // two strings of 27 in parallel
    parameter real q1_units     = 8.0;
    parameter real q2_units     = 64.0;
    parameter real qr_units     = 8.0;        // start-up replica, bases on vb
    parameter real leg_ratio    = 2.0;        // output leg against each core leg

    // ------------------------------------------------------------------------
    // Devices and loop at the corner, from block runs
    // ------------------------------------------------------------------------
    // The defaults are the typical corner's, as the model bench fitted them
    // from the extracted blocks. Each bench run replaces all of them.
    parameter real tnom         = 300.15;
    parameter real r_unit       = 8934;       // one rppd unit at tnom
    parameter real r_unit_tc1   = 1.612e-4;
    parameter real r_unit_tc2   = 3.969e-7;
    parameter real is_unit      = 1.212e-17;  // npn13G2 unit, diode-connected
    parameter real is_xti       = 2.786;
    parameter real is_eg        = 1.025;
    parameter real ideality     = 1.023;
    parameter real ideality_tc1 = 1.752e-4;
    parameter real ideality_tc2 = 1.7e-7;
    // Base current of a replica unit over a Q1 unit's current
    parameter real replica_base = 2.004e-3;
    parameter real replica_base_tc1 = 7.785e-3;
    parameter real replica_base_tc2 = 9.691e-6;
    parameter real offset       = 1.517e-5;   // OTA input offset, va - vb
    parameter real offset_tc1   = 9.341e-8;
    parameter real offset_tc2   = 3.312e-10;
    parameter real mirror_err   = -1.675e-4;  // leg ratio error
    parameter real mirror_tc1   = 7.738e-7;
    parameter real mirror_tc2   = 9.908e-9;
    parameter real line         = 1.214e-4;   // dvref/dvdd
    parameter real vdd_fit      = 3.3;
    parameter real vdd_on       = 1.6;        // supply where the reference has started
    parameter real rout         = 1e3;

    // ------------------------------------------------------------------------
    // Sensor and pulse train, from block runs
    // ------------------------------------------------------------------------
    parameter real iq           = 1.824e-5;   // core, OTA and start-up, from vdds
    parameter real ia_mission   = 4.982e-6;   // vdda, sensor parked
    parameter real ia_counting  = 1.2e-5;     // vdda added while counting
    parameter real r_sense      = 1326;       // sense device in triode
    parameter real copy_ratio   = 0.02;
    parameter real cint         = 2.648e-12;  // integrator, as seen by the ramp
    parameter real x_reset      = -3.841e-3;  // level after a reset
    parameter real dead_min     = 1.764e-8;   // comparator delay plus reset, fast ramp
    parameter real dead_slope   = 6.523e-9;   // times sqrt(1 uA / copy)
    parameter real holdoff      = 7.891e-7;
    parameter real t_reset      = 0.5e-9;     // reset switch against cint
    parameter real t_comparator = 0.3e-9;
    parameter real t_step       = 0.5e-9;     // largest step near an event
    parameter real t_intrinsic  = -1.5e-9;    // period error of the equations alone

    real t, dt, vt, runit, r1, r2, r3, n, is1, is2, vos, k, rq;
    real i1, i2, vb, ve, ileg, vcore, vout;
    integer step;
    real latch, reset, isensed, icopy, dead, set, enable, vth, vlow;
    real counting, supply_on, park;

    analog begin
        t  = $temperature;
        dt = t - tnom;
        vt = `P_K * t / `P_Q;

        // Resistors and diodes at temperature
        runit = r_unit * (1.0 + r_unit_tc1 * dt + r_unit_tc2 * dt * dt);
        r1  = runit * r1_units;
        r2  = runit * r2_units;
        r3  = runit * r3_units;
        n   = ideality * (1.0 + ideality_tc1 * dt + ideality_tc2 * dt * dt);
        is1 = q1_units * is_unit * pow(t / tnom, is_xti)
              * exp(is_eg / (`P_K / `P_Q) * (1.0 / tnom - 1.0 / t));
        is2 = is1 * q2_units / q1_units;
        vos = offset + offset_tc1 * dt + offset_tc2 * dt * dt;
        k   = leg_ratio * (1.0 + mirror_err + mirror_tc1 * dt + mirror_tc2 * dt * dt);
        rq  = qr_units / q1_units * replica_base
              * (1.0 + replica_base_tc1 * dt + replica_base_tc2 * dt * dt);

        // Banba core: equal leg currents, va = vb + vos, and the replica
        // bases draw rq i1 from vb, so
        // i2 = (1 + rq) i1 - vos / r2 and r1 i2 = vb + vos - ve
        i1 = n * vt * ln(q2_units / q1_units) / r1;
        for (step = 0; step < 6; step = step + 1) begin
            i2 = (1.0 + rq) * i1 - vos / r2;
            vb = n * vt * ln(i1 / is1);
            ve = n * vt * ln(i2 / is2);
            i1 = ((vb + vos - ve) / r1 + vos / r2) / (1.0 + rq);
        end
        i2   = (1.0 + rq) * i1 - vos / r2;
        vb   = n * vt * ln(i1 / is1);
        ileg = (1.0 + rq) * i1 + vb / r2;
        vcore = k * ileg * r3;

        // Line and supply
        vout = (vcore + line * (V(vdd, vss) - vdd_fit))
               * 0.5 * (1.0 + tanh((V(vdd, vss) - vdd_on) / 0.05));
        I(vref, vss) <+ (V(vref, vss) - vout) / rout;

        // Mode: sense_en at the counter's levels, high for counting
        counting  = 0.5 * (1.0 + tanh((V(sense_en, vss) - 0.5 * V(vddd, vss)) / 0.02));
        supply_on = 0.5 * (1.0 + tanh((V(vdda, vss) - vdd_on) / 0.05));
        I(sense_en, vss) <+ V(sense_en, vss) * 1e-12;
        I(vdda, vss) <+ (ia_mission + counting * ia_counting) * supply_on;

        // Sensing mirror
        isensed = V(vdd, vdds) / r_sense;
        I(vdd, vdds)  <+ isensed;
        I(vdds, vss)  <+ iq * 0.5 * (1.0 + tanh((V(vdds, vss) - vdd_on) / 0.05));
        icopy = copy_ratio * max(isensed, 0.0);
        I(vdd, vss)   <+ icopy;

        // Comparator latch and reset switch. The switch closes only once the
        // latch has decided, so no partial reset can hold the ramp at vth.
        latch = 0.5 * (1.0 + tanh((V(q) - 0.5) / 0.05));
        reset = 0.5 * (1.0 + tanh((V(q) - 0.8) / 0.02));

        // Integrator: the copy charges cint, and the reset switch takes both
        // the copy and the charge. Parked, it is held at its reset level.
        park = 1.0 - (1.0 - reset) * counting;
        I(x) <+ -icopy * (1.0 - park) + park * (V(x) - x_reset) * cint / t_reset;
        I(x) <+ V(x) * 1e-12;
        I(x) <+ ddt(cint * V(x));

        // The copy charge lost in the dead time raises the threshold that
        // the ramp must reach, so the period is cint (vth - x_reset) / icopy
        // plus the dead time
        dead = dead_min + dead_slope * sqrt(1e-6 / max(icopy, 1e-9));
        vth  = V(vref, vss) + icopy * (dead - t_intrinsic) / cint;
        // The release level sits above what the copy adds while the
        // switch opens, so a large copy current cannot trip the latch again.
        vlow = x_reset + 1e-3 + icopy * 2e-9 / cint;

        // Comparator as a Schmitt trigger from vth down to vlow, enabled
        // once the hold-off has run out
        enable = 0.5 * (1.0 + tanh((V(h) - 0.9) / 2e-3));
        set    = 0.5 * (1.0 + tanh((V(x) - vth + (vth - vlow) * latch) / 0.2e-3));
        set    = set * (1.0 - (1.0 - enable)
                              * 0.5 * (1.0 - tanh((V(q) - 0.2) / 0.05)))
                 * supply_on * counting;
        I(q) <+ V(q) - set;
        I(q) <+ ddt(t_comparator * V(q));

        // Hold-off ramp, discharged by each reset
        I(h) <+ V(h) - 1.0 + reset * V(h) * holdoff / ln(10.0) / 0.1e-9;
        I(h) <+ ddt(holdoff / ln(10.0) * V(h));

        // OSDI gives ngspice no truncation error for these states, so the
        // step is bounded near each threshold and through each reset.
        if (V(q) > 1e-3 || V(x) > vth - 0.02 && (enable > 1e-3 || V(h) > 0.85))
            $bound_step(t_step);

        // Pulse on the counter's supply
        I(pulse, vss) <+ (V(pulse, vss) - reset * V(vddd, vss)) / 100.0;
    end
endmodule
