`include "disciplines.vams"
`include "constants.vams"

// Tarcab buffer as a slew-limited two-pole amplifier with offset, trim and slicer.

module tarcab_buffer(vin, vout, cmp, bias_en, slicer_en, compare, sre_en,
                     trim5, trim4, trim3, trim2, trim1, trim0, vdda, vddd, vss);
  inout vin, vout, cmp, bias_en, slicer_en, compare, sre_en;
  inout trim5, trim4, trim3, trim2, trim1, trim0, vdda, vddd, vss;
  electrical vin, vout, cmp, bias_en, slicer_en, compare, sre_en;
  electrical trim5, trim4, trim3, trim2, trim1, trim0, vdda, vddd, vss;
  electrical x, y, held_rise, held_fall;

  // SMALL SIGNAL, at vout = 0.2, 0.95 and 1.7 V
  parameter real ugb_020 = 22e6 from (0:inf);  // gm1 / (2 pi cc), Hz
  parameter real ugb_095 = 22e6 from (0:inf);
  parameter real ugb_170 = 22e6 from (0:inf);
  parameter real f2_020 = 45e6 from (0:inf);   // second pole, Hz
  parameter real f2_095 = 45e6 from (0:inf);
  parameter real f2_170 = 45e6 from (0:inf);
  parameter real a0_db = 140;  // high, because the offsets carry the DC error
  parameter real cc = 1.1e-12 from (0:inf);          // integrating capacitance in TRACK
  parameter real cc_compare = 0.05e-12 from (0:inf); // with the Miller capacitors floating
  parameter real rout = 10 from (0:inf);

  // INPUT
  parameter real cin = 0.1e-12 from [0:inf);       // vin to ground with the loop tracking
  parameter real cin_rise = 0.2e-12 from [0:inf);  // vin to vout while vout slews up
  parameter real cin_fall = 0.1e-12 from [0:inf);  // vin to vout while vout slews down
  parameter real qin_fall = 0;  // charge that vin gives up as the fold recovers from a falling slew, C

  // SLEW, V/s
  parameter real sr_rise = 50e6 from (0:inf);
  parameter real sr_fall = 50e6 from (0:inf);
  parameter real sr_rise_nosre = 25e6 from (0:inf);
  parameter real sr_fall_nosre = 25e6 from (0:inf);
  // The SRE pair steers as tanh(vd / sre_scale), and its rectifiers pass only
  // the share above sre_dead, so the SRE is off at rest.
  parameter real sre_scale_rise = 0.3 from (0:inf);  // V
  parameter real sre_scale_fall = 0.3 from (0:inf);
  parameter real sre_dead_rise = 0.2 from [0:1);
  parameter real sre_dead_fall = 0.2 from [0:1);

  // OVERLOAD RECOVERY
  // After a full slew the fold node that the input pair drove out of its range
  // holds the first stage at its slew current for about this long.
  parameter real recover_rise = 0 from [0:inf);  // s
  parameter real recover_fall = 0 from [0:inf);

  // OUTPUT LIMITS, from each rail
  parameter real vout_low = 0.01 from [0:inf);
  parameter real vout_high = 0.1 from [0:inf);

  // OFFSET AT THE RESET CODE, V, at 0.2, 0.95 and 1.7 V
  parameter real vos_020 = 0;
  parameter real vos_095 = 0;
  parameter real vos_170 = 0;

  // TRIM WEIGHTS, V per bit, at 0.2, 0.95 and 1.7 V
  parameter real w0_020 = 0.25e-3;
  parameter real w0_095 = 0.25e-3;
  parameter real w0_170 = 0.25e-3;
  parameter real w1_020 = 0.5e-3;
  parameter real w1_095 = 0.5e-3;
  parameter real w1_170 = 0.5e-3;
  parameter real w2_020 = 1e-3;
  parameter real w2_095 = 1e-3;
  parameter real w2_170 = 1e-3;
  parameter real w3_020 = 2e-3;
  parameter real w3_095 = 2e-3;
  parameter real w3_170 = 2e-3;
  parameter real w4_020 = 4e-3;
  parameter real w4_095 = 4e-3;
  parameter real w4_170 = 4e-3;
  parameter real w5_020 = 8e-3;
  parameter real w5_095 = 8e-3;
  parameter real w5_170 = 8e-3;

  // DECISION
  parameter real decision_020 = 0;   // input offset that the COMPARE decision adds, at 0.2 V
  parameter real decision_170 = 0;   // and at 1.7 V
  parameter real slicer_offset = 0;  // vout - vin at which the slicer output flips
  parameter real slicer_width = 1e-3 from (0:inf);

  real vlogic, b0, b1, b2, b3, b4, b5, on, sre, track, level, output_level, u;
  real vos, trimmed, vd, gm, ctotal, i_rise, i_fall, i_main, i_sre, ckick, vmin, vmax;
  real steered_rise, steered_fall;

  // logistic step about half the logic supply, 10 mV wide
  analog function real logic_level;
    input v, vsupply;
    real v, vsupply;
    logic_level = 0.5 * (1 + tanh((v - 0.5 * vsupply) / 0.01));
  endfunction

  // Soft max(d, 0) over 10 mV, the output clamp. With a 2 mV knee a COMPARE
  // phase spent on a limit ran at picosecond steps.
  analog function real beyond;
    input d;
    real d;
    beyond = max(d, 0) + 0.01 * ln(1 + exp(-abs(d) / 0.01));
  endfunction

  // v held within 0.1 to 1.8 V by knees 20 mV wide, so that no level where the
  // buffer settles sits on a corner of the clamp
  analog function real in_range;
    input v;
    real v, low, high;
    begin
      low = (v - 0.1) / 0.02;
      high = (v - 1.8) / 0.02;
      in_range = 0.1 + 0.02 * (max(low, 0) + ln(1 + exp(-abs(low))) - max(high, 0) - ln(1 + exp(-abs(high))));
    end
  endfunction

  // quadratic through the three calibration levels
  analog function real across_range;
    input at020, at095, at170, v;
    real at020, at095, at170, v;
    real t;
    begin
      t = (v - 0.95) / 0.75;
      across_range = at095 + 0.5 * (at170 - at020) * t + 0.5 * (at170 + at020 - 2 * at095) * t * t;
    end
  endfunction

  // share of the SRE's full current at input difference v, with the knee rounded over 1 %
  analog function real sre_share;
    input v, scale, dead;
    real v, scale, dead, excess;
    begin
      excess = (tanh(v / scale) - dead) / 0.01;
      sre_share = 0.01 * (max(excess, 0) + ln(1 + exp(-abs(excess)))) / (1 - dead);
    end
  endfunction

  analog begin
    vlogic = V(vddd, vss);
    b0 = logic_level(V(trim0, vss), vlogic);
    b1 = logic_level(V(trim1, vss), vlogic);
    b2 = logic_level(V(trim2, vss), vlogic);
    b3 = logic_level(V(trim3, vss), vlogic);
    b4 = logic_level(V(trim4, vss), vlogic);
    b5 = logic_level(V(trim5, vss), vlogic);
    on = logic_level(V(bias_en, vss), vlogic);
    track = 1 - logic_level(V(compare, vss), vlogic);
    sre = logic_level(V(sre_en, vss), V(vdda, vss));

    // OFFSET AND TRIM
    // the code steps away from the reset code 100000
    level = in_range(V(vin, vss));
    vos = across_range(vos_020, vos_095, vos_170, level);
    trimmed = vos
      + b0 * across_range(w0_020, w0_095, w0_170, level)
      + b1 * across_range(w1_020, w1_095, w1_170, level)
      + b2 * across_range(w2_020, w2_095, w2_170, level)
      + b3 * across_range(w3_020, w3_095, w3_170, level)
      + b4 * across_range(w4_020, w4_095, w4_170, level)
      + (b5 - 1) * across_range(w5_020, w5_095, w5_170, level);

    // INPUT DIFFERENCE
    // in COMPARE the inputs are shorted, so only the offsets drive the first stage
    u = (level - 0.2) / 1.5;
    vd = track * (V(vin, vss) + trimmed - V(vout, vss))
      + (1 - track) * (trimmed + decision_020 + (decision_170 - decision_020) * u);

    // FIRST STAGE
    // the input pair saturates at its tail current, and the SRE adds its own above a threshold
    output_level = in_range(V(vout, vss));
    gm = `M_TWO_PI * across_range(ugb_020, ugb_095, ugb_170, output_level) * cc;
    i_rise = cc * sr_rise_nosre;
    i_fall = cc * sr_fall_nosre;
    i_main = (vd > 0) ? i_rise * tanh(gm * vd / i_rise) : i_fall * tanh(gm * vd / i_fall);

    // OVERLOAD RECOVERY
    // held follows the share of the pair steered past half with a lag, and the
    // lag alone pulls the current towards the slew current
    steered_rise = sre_share(vd, i_rise / gm, 0.5);
    steered_fall = sre_share(-vd, i_fall / gm, 0.5);
    I(held_rise, vss) <+ V(held_rise, vss) - steered_rise + recover_rise * ddt(V(held_rise, vss));
    I(held_fall, vss) <+ V(held_fall, vss) - steered_fall + recover_fall * ddt(V(held_fall, vss));
    i_main = i_main + max(V(held_rise, vss) - steered_rise, 0) * (i_rise - i_main)
      + max(V(held_fall, vss) - steered_fall, 0) * (-i_fall - i_main);
    i_sre = sre * (cc * (sr_rise - sr_rise_nosre) * sre_share(vd, sre_scale_rise, sre_dead_rise)
      - cc * (sr_fall - sr_fall_nosre) * sre_share(-vd, sre_scale_fall, sre_dead_fall));

    // DOMINANT POLE
    // x is the output that the integrator asks for, held inside the output limits
    ctotal = track * cc + (1 - track) * cc_compare;
    vmin = vout_low;
    vmax = V(vdda, vss) - vout_high;
    // The capacitance stays fixed and the currents are scaled instead, since a
    // varying factor on ddt() costs an implicit equation that stalled the solver.
    I(x, vss) <+ cc * ddt(V(x, vss)) + cc / ctotal * (V(x, vss) * gm / pow(10, a0_db / 20) - on * (i_main + i_sre));
    I(x, vss) <+ 1e-3 * (beyond(V(x, vss) - vmax) - beyond(vmin - V(x, vss)));

    // SECOND POLE AND OUTPUT
    I(y, vss) <+ 1e-12 * (`M_TWO_PI * across_range(f2_020, f2_095, f2_170, output_level) * (V(y, vss) - V(x, vss))
      + ddt(V(y, vss)));
    I(vout, vss) <+ on * (V(vout, vss) - V(y, vss)) / rout + 1e-12 * V(vout, vss);

    // INPUT
    // While vout slews, the input devices' wells follow it and pull vin along. The
    // coupling switches with the sign of vd, when vin - vout is near zero, so it
    // moves no charge of its own.
    ckick = track * (cin_fall + (cin_rise - cin_fall) * 0.5 * (1 + tanh(vd / 0.01)));
    I(vin, vss) <+ cin * ddt(V(vin, vss));
    I(vin, vout) <+ ddt(ckick * V(vin, vout));
    I(vin, vss) <+ ddt(-track * qin_fall * V(held_fall, vss));

    // SLICER
    I(cmp, vss) <+ (V(cmp, vss)
      - vlogic * logic_level(V(slicer_en, vss), vlogic)
        * 0.5 * (1 + tanh((V(vout, vss) - V(vin, vss) - slicer_offset) / slicer_width))) / 100;
  end
endmodule
