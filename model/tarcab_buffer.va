`include "disciplines.vams"
`include "constants.vams"

// Tarcab buffer as a two-pole amplifier with slew limits, trim and slicer.

module tarcab_buffer(vin, vout, cmp, bias_en, slicer_en, compare, sre_en,
                     trim5, trim4, trim3, trim2, trim1, trim0, vdda, vddd, vss);
  inout vin, vout, cmp, bias_en, slicer_en, compare, sre_en;
  inout trim5, trim4, trim3, trim2, trim1, trim0, vdda, vddd, vss;
  electrical vin, vout, cmp, bias_en, slicer_en, compare, sre_en;
  electrical trim5, trim4, trim3, trim2, trim1, trim0, vdda, vddd, vss;
  electrical x, y;

  // SMALL SIGNAL
  parameter real a0_db = 100;             // DC open-loop gain
  parameter real ugb = 20e6 from (0:inf); // unity-gain frequency of the loop gain, Hz
  parameter real f2 = 40e6 from (0:inf);  // second pole, Hz
  parameter real cc = 1.2e-12 from (0:inf);          // integrating capacitance in TRACK
  parameter real cc_compare = 0.05e-12 from (0:inf); // with the Miller capacitors floating
  parameter real cin = 0.6e-12 from [0:inf);         // input capacitance at vin
  parameter real rout = 100 from (0:inf);            // output resistance inside the loop

  // SLEW, V/s
  parameter real sr_rise = 50e6 from (0:inf);
  parameter real sr_fall = 50e6 from (0:inf);
  parameter real sr_rise_nosre = 25e6 from (0:inf);
  parameter real sr_fall_nosre = 25e6 from (0:inf);
  parameter real sre_on = 0.1 from (0:inf);    // input difference where the SRE pair takes over
  parameter real sre_width = 0.02 from (0:inf);

  // OUTPUT LIMITS, from each rail
  parameter real vout_low = 0.03 from [0:inf);
  parameter real vout_high = 0.1 from [0:inf);

  // OFFSET AT THE RESET CODE, V, at 0.2, 0.95 and 1.7 V
  parameter real vos_020 = 0;
  parameter real vos_095 = 0;
  parameter real vos_170 = 0;

  // TRIM WEIGHTS, V per bit, at 0.2, 0.95 and 1.7 V
  parameter real w0_020 = 0.33e-3;
  parameter real w0_095 = 0.33e-3;
  parameter real w0_170 = 0.33e-3;
  parameter real w1_020 = 0.66e-3;
  parameter real w1_095 = 0.66e-3;
  parameter real w1_170 = 0.66e-3;
  parameter real w2_020 = 1.32e-3;
  parameter real w2_095 = 1.32e-3;
  parameter real w2_170 = 1.32e-3;
  parameter real w3_020 = 2.64e-3;
  parameter real w3_095 = 2.64e-3;
  parameter real w3_170 = 2.64e-3;
  parameter real w4_020 = 5.28e-3;
  parameter real w4_095 = 5.28e-3;
  parameter real w4_170 = 5.28e-3;
  parameter real w5_020 = 10.56e-3;
  parameter real w5_095 = 10.56e-3;
  parameter real w5_170 = 10.56e-3;

  // DECISION
  parameter real decision_020 = 0;   // input offset that the COMPARE decision adds, at 0.2 V
  parameter real decision_170 = 0;   // and at 1.7 V
  parameter real slicer_offset = 0;  // vout - vin at which the slicer output flips
  parameter real slicer_width = 1e-3 from (0:inf);

  real vlogic, b0, b1, b2, b3, b4, b5, on, sre, track, level, u;
  real vos, trimmed, vd, gm, ctotal, ilimit_rise, ilimit_fall, ilimit, inet, target, vmin, vmax;

  // logistic step about half the logic supply, 10 mV wide
  analog function real logic_level;
    input v, vsupply;
    real v, vsupply;
    logic_level = 0.5 * (1 + tanh((v - 0.5 * vsupply) / 0.01));
  endfunction

  // soft max(d, 0) over 10 mV, the output clamp
  analog function real beyond;
    input d;
    real d;
    beyond = max(d, 0) + 0.01 * ln(1 + exp(-abs(d) / 0.01));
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
    level = min(max(V(vin, vss), 0.2), 1.7);
    vos = across_range(vos_020, vos_095, vos_170, level);
    trimmed = vos
      + (b0 - 0) * across_range(w0_020, w0_095, w0_170, level)
      + (b1 - 0) * across_range(w1_020, w1_095, w1_170, level)
      + (b2 - 0) * across_range(w2_020, w2_095, w2_170, level)
      + (b3 - 0) * across_range(w3_020, w3_095, w3_170, level)
      + (b4 - 0) * across_range(w4_020, w4_095, w4_170, level)
      + (b5 - 1) * across_range(w5_020, w5_095, w5_170, level);

    // INPUT DIFFERENCE
    // in COMPARE the inputs are shorted, so only the offsets drive the first stage
    u = (level - 0.2) / 1.5;
    vd = track * (V(vin, vss) + trimmed - V(vout, vss))
      + (1 - track) * (trimmed + decision_020 + (decision_170 - decision_020) * u);

    // FIRST STAGE
    // the current limit grows from the bare tail to the SRE's above sre_on
    ctotal = track * cc + (1 - track) * cc_compare;
    gm = `M_TWO_PI * ugb * cc;
    ilimit_rise = cc * (sr_rise_nosre
      + sre * (sr_rise - sr_rise_nosre) * 0.5 * (1 + tanh((vd - sre_on) / sre_width)));
    ilimit_fall = cc * (sr_fall_nosre
      + sre * (sr_fall - sr_fall_nosre) * 0.5 * (1 + tanh((-vd - sre_on) / sre_width)));
    ilimit = (vd > 0) ? ilimit_rise : ilimit_fall;
    inet = on * ilimit * tanh(gm * vd / ilimit);

    // DOMINANT POLE
    // x holds the output that the integrator asks for, clipped at the output limits
    vmin = vout_low;
    vmax = V(vdda, vss) - vout_high;
    I(x, vss) <+ ctotal * ddt(V(x, vss)) + V(x, vss) * gm / pow(10, a0_db / 20) - inet;
    I(x, vss) <+ 1e-3 * (beyond(V(x, vss) - vmax) - beyond(vmin - V(x, vss)));

    // SECOND POLE AND OUTPUT
    I(y, vss) <+ (V(y, vss) - V(x, vss)) * 1e-3 + 1e-3 / (`M_TWO_PI * f2) * ddt(V(y, vss));
    target = V(y, vss);
    I(vout, vss) <+ on * (V(vout, vss) - target) / rout + 1e-12 * V(vout, vss);

    // INPUT
    I(vin, vss) <+ cin * ddt(V(vin, vss));

    // SLICER
    I(cmp, vss) <+ (V(cmp, vss)
      - vlogic * logic_level(V(slicer_en, vss), vlogic)
        * 0.5 * (1 + tanh((V(vout, vss) - V(vin, vss) - slicer_offset) / slicer_width))) / 100;
  end
endmodule
