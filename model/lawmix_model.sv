// Real-number model of the lawmix conversion gain against RF and LO frequency.
// It codes equation (10) of Design and Analysis of an Ultrawide-Band Distributed CMOS Mixer
// (Section II) for n = 2 cells and refers the IF current to the project's gain, the IF voltage
// into the nominal 100 ohm over the available RF power. Each line is an LC ladder whose section
// propagation constant comes from the spiral model and the tap admittance read in operation, and
// the ladder factor comes from a chain of the actual sections and terminations.

`timescale 1ns / 1ps

package lawmix_model;

  localparam real PI = 3.14159265358979323846;
  localparam int N_CELLS = 2;
  localparam real Z_RF = 50.0;
  localparam real Z_IF_DIFF = 100.0;
  localparam real P11_HARD = 2.0 / PI;

  // cell, from block runs at the corner
  real gm = 0.0;          // tail gm with the LO on, S
  real gm_lo = 1.0;       // switch transconductance seen from the tail node, S
  real cp = 0.0;          // tail node capacitance, F
  real rg = 0.0;          // RF pin to tail gates, ohm (0 leaves the gate pole out)
  real cgs = 0.0;         // tail gate capacitance, F

  // lines: section inductance, spiral Q and its peak, tap C and G read at f_read
  real l_section = 1.06e-9;
  real spiral_q = 8.0;    // 0 or less gives a lossless spiral
  real spiral_f = 5.2e9;
  real c_rf = 424e-15, g_rf = 0.0, f_read_rf = 5e9;
  real c_lo = 424e-15, g_lo = 0.0, f_read_lo = 4.5e9;
  real c_if = 424e-15, g_if = 0.0, f_read_if = 0.5e9;

  // line ends at the corner; a DC block of 0 F is a short
  real r_source = Z_RF;
  real c_block_rf = 0.0;
  real r_term_rf = Z_RF;
  real r_term_if_near = Z_IF_DIFF / 2.0;
  real r_term_if_far = Z_IF_DIFF / 2.0;
  real c_next_if = 0.0;
  real c_end_rf_in = 0.0, c_end_rf_a = 0.0, c_end_rf_b = 0.0;  // wiring at the line ends
  real c_end_if_near = 0.0, c_end_if_far = 0.0;

  // switching gain and large signal
  real p11_fixed = P11_HARD;  // used when lo_dbm_ref is 0 or less
  real lo_dbm_ref = 0.0;      // LO power at which lo_tap_v was read, dBm
  real lo_tap_v = 1.0;        // differential LO peak at the cells at lo_dbm_ref, V
  real v_x = 0.0;             // differential LO at which one switch takes the whole tail current, V
  real iip3_dbm = 1.0e9;      // input IP3 of the cubic tail, dBm

  bit failed = 0;

  // complex helpers on pairs of reals

  task automatic c_mul(input real ar, ai, br, bi, output real re, im);
    re = ar * br - ai * bi;
    im = ar * bi + ai * br;
  endtask

  task automatic c_div(input real ar, ai, br, bi, output real re, im);
    real d;
    d = br * br + bi * bi;
    re = (ar * br + ai * bi) / d;
    im = (ai * br - ar * bi) / d;
  endtask

  task automatic c_sqrt(input real ar, ai, output real re, im);
    real r;
    r = $sqrt(ar * ar + ai * ai);
    re = $sqrt((r + ar) / 2.0);
    im = $sqrt((r - ar) / 2.0);
    if (ai < 0.0) im = -im;
  endtask

  task automatic c_log(input real ar, ai, output real re, im);
    re = $ln($sqrt(ar * ar + ai * ai));
    im = $atan2(ai, ar);
  endtask

  // acosh z = ln(z + sqrt(z - 1) sqrt(z + 1)), the branch with Re >= 0
  task automatic c_acosh(input real ar, ai, output real re, im);
    real sr, si, tr, ti, pr, pi_;
    c_sqrt(ar - 1.0, ai, sr, si);
    c_sqrt(ar + 1.0, ai, tr, ti);
    c_mul(sr, si, tr, ti, pr, pi_);
    c_log(ar + pr, ai + pi_, re, im);
    if (re < 0.0) begin
      re = -re;
      im = -im;
    end
  endtask

  // one ladder section: spiral in series, tap in shunt

  // Spiral as cells/spiral.spice draws it: L with series Rs, both across Rp, Q peaking at spiral_f.
  task automatic spiral_impedance(input real w, output real re, im);
    real rs, rp;
    if (spiral_q <= 0.0) begin
      re = 0.0;
      im = w * l_section;
      return;
    end
    rs = 2.0 * PI * spiral_f * l_section / (2.0 * spiral_q);
    rp = 4.0 * spiral_q * spiral_q * rs;
    c_div(rs * rp, w * l_section * rp, rs + rp, w * l_section, re, im);
  endtask

  // cosh(gamma) = 1 + Z Y / 2 for a symmetric section; alpha in Np and beta in rad a section
  task automatic section(input real f, input real c_tap, input real g_tap, output real alpha, beta);
    real w, zr, zi, pr, pi_;
    w = 2.0 * PI * f;
    spiral_impedance(w, zr, zi);
    c_mul(zr, zi, g_tap, w * c_tap, pr, pi_);
    c_acosh(1.0 + pr / 2.0, pi_ / 2.0, alpha, beta);
  endtask

  // Gate-tapped lines lose through the gate network, which grows with the square of frequency,
  // while the IF taps see the switch drains, whose conductance is flat.
  task automatic line_rf(input real f, output real alpha, beta);
    section(f, c_rf, g_rf * (f / f_read_rf) ** 2, alpha, beta);
  endtask

  task automatic line_lo(input real f, output real alpha, beta);
    section(f, c_lo, g_lo * (f / f_read_lo) ** 2, alpha, beta);
  endtask

  task automatic line_if(input real f, output real alpha, beta);
    section(f, c_if, g_if, alpha, beta);
  endtask

  function automatic real cutoff_rf();
    return 2.0 / $sqrt(l_section * c_rf);
  endfunction

  // ladder factor

  // Equation (10) divides by 1 - (omega / omega_c)^2, which is the rise of the tap voltage times the
  // rise of the tap impedance for a ladder with image-matched ends. Our ladders end in rppd on half
  // sections and the IF leaves at the far end, so we walk the real chain instead. Each rise is taken
  // against what the end resistors alone would give, with the loss to the middle of the array taken
  // out because the common line loss already holds it.

  // Half, full and half section, from the loaded end toward the driven end, with V = 1 at the load.
  // (V, I) steps through each series spiral and shunt tap, which is the section's ABCD matrix.
  task automatic ladder_chain(input real f, c_tap, g_tap, load_g, load_c,
                              output real tap1_re, tap1_im, tap2_re, tap2_im, v_re, v_im, i_re, i_im);
    real w, zr, zi, hr, hi, pr, pi_;
    w = 2.0 * PI * f;
    v_re = 1.0;
    v_im = 0.0;
    i_re = load_g;
    i_im = w * load_c;

    // both spiral losses scale with L, so a half section is exactly half the impedance
    spiral_impedance(w, zr, zi);
    hr = zr / 2.0;
    hi = zi / 2.0;

    c_mul(i_re, i_im, hr, hi, pr, pi_);
    v_re += pr;
    v_im += pi_;
    tap2_re = v_re;
    tap2_im = v_im;
    c_mul(v_re, v_im, g_tap, w * c_tap, pr, pi_);
    i_re += pr;
    i_im += pi_;

    c_mul(i_re, i_im, zr, zi, pr, pi_);
    v_re += pr;
    v_im += pi_;
    tap1_re = v_re;
    tap1_im = v_im;
    c_mul(v_re, v_im, g_tap, w * c_tap, pr, pi_);
    i_re += pr;
    i_im += pi_;

    c_mul(i_re, i_im, hr, hi, pr, pi_);
    v_re += pr;
    v_im += pi_;
  endtask

  function automatic real magnitude(input real re, im);
    return $sqrt(re * re + im * im);
  endfunction

  // RF tap voltage over V_s R_term / (R_source + R_term), driven through the DC block with the
  // wiring of each end in shunt
  task automatic rf_rise(input real f, output real rise);
    real w, g, t1r, t1i, t2r, t2i, vr, vi, ir, ii, pr, pi_, alpha, beta;
    w = 2.0 * PI * f;
    g = g_rf * (f / f_read_rf) ** 2;
    ladder_chain(f, c_rf, g, 1.0 / r_term_rf, c_end_rf_b, t1r, t1i, t2r, t2i, vr, vi, ir, ii);
    c_mul(vr, vi, 0.0, w * c_end_rf_a, pr, pi_);
    ir += pr;
    ii += pi_;
    if (c_block_rf > 0.0) begin
      c_mul(ir, ii, 0.0, -1.0 / (w * c_block_rf), pr, pi_);
      vr += pr;
      vi += pi_;
    end
    c_mul(vr, vi, 0.0, w * c_end_rf_in, pr, pi_);
    ir += pr;
    ii += pi_;
    vr += ir * r_source;
    vi += ii * r_source;
    section(f, c_rf, g, alpha, beta);
    rise = $sqrt(magnitude(t1r, t1i) * magnitude(t2r, t2i)) / magnitude(vr, vi) * $exp(alpha)
           * (r_source + r_term_rf) / r_term_rf;
  endtask

  // Transimpedance from a tap to the far end over R_near || R_far. By reciprocity it equals the tap
  // voltage for a current fed into the far end, which is what the chain gives.
  task automatic if_rise(input real f, output real rise);
    real w, t1r, t1i, t2r, t2i, vr, vi, ir, ii, pr, pi_, alpha, beta;
    w = 2.0 * PI * f;
    ladder_chain(f, c_if, g_if, 1.0 / r_term_if_near, c_end_if_near, t1r, t1i, t2r, t2i, vr, vi, ir, ii);
    c_mul(vr, vi, 1.0 / r_term_if_far, w * (c_next_if + c_end_if_far), pr, pi_);
    ir += pr;
    ii += pi_;
    section(f, c_if, g_if, alpha, beta);
    rise = $sqrt(magnitude(t1r, t1i) * magnitude(t2r, t2i)) / magnitude(ir, ii) * $exp(alpha)
           * (r_term_if_near + r_term_if_far) / (r_term_if_near * r_term_if_far);
  endtask

  task automatic ladder_factor(input real f_rf, f_if, output real ladder);
    real rf, if_;
    rf_rise(f_rf, rf);
    if_rise(f_if, if_);
    ladder = rf * if_;
  endtask

  // Tap voltage and far-end impedance of the end resistors alone against the nominal V_s / 2 and
  // Z_IF,diff / 4 a side, so the figure stays referred to the nominal 50 and 100 ohm.
  function automatic real termination_factor();
    return (2.0 * r_term_rf / (r_source + r_term_rf))
           * (r_term_if_near * r_term_if_far / (r_term_if_near + r_term_if_far)) / (Z_IF_DIFF / 4.0);
  endfunction

  // switching gain, equations (5) and (6)

  // p11 of a cell whose LO peak is v_o. Past u = 1 the pair never steers fully, and the fundamental
  // is taken as linear in v_o, which joins equation (6) at u = 1.
  function automatic real p11_of(input real v_o);
    real u;
    if (v_x <= 0.0) return P11_HARD;
    u = v_x / v_o;
    if (u < 1.0) return (2.0 / PI) * u / $asin(u);
    return (2.0 / PI) * (2.0 / PI) / u;
  endfunction

  function automatic real p11_at(input real lo_dbm);
    if (lo_dbm_ref <= 0.0) return p11_fixed;
    return p11_of(lo_tap_v * 10.0 ** ((lo_dbm - lo_dbm_ref) / 20.0));
  endfunction

  // array factor

  // |sinh(n gamma / 2) / sinh(gamma / 2)| is 0/0 at gamma = 0, so n = 2 is coded as |2 cosh(gamma / 2)|.
  function automatic real array_factor(input real gamma_re, gamma_im);
    real h;
    h = gamma_re / 2.0;
    return 2.0 * $sqrt($cosh(h) ** 2 * $cos(gamma_im / 2.0) ** 2 + $sinh(h) ** 2 * $sin(gamma_im / 2.0) ** 2);
  endfunction

  // equation (10): |I_o| / |V_RF| at one RF and LO frequency, low- or high-side LO

  task automatic terms(input real f_rf, f_lo, output real tail_pole, gate_pole, ladder, loss, array);
    real w_rf, f_if, a_rf, b_rf, a_lo, b_lo, a_if, b_if, side;
    w_rf = 2.0 * PI * f_rf;
    f_if = f_rf - f_lo;
    side = (f_if >= 0.0) ? 1.0 : -1.0;
    line_rf(f_rf, a_rf, b_rf);
    line_lo(f_lo, a_lo, b_lo);
    line_if(side * f_if, a_if, b_if);

    tail_pole = $sqrt(1.0 + (w_rf * cp / gm_lo) ** 2);
    gate_pole = (rg > 0.0) ? $sqrt(1.0 + (w_rf * rg * cgs) ** 2) : 1.0;
    ladder_factor(f_rf, side * f_if, ladder);
    loss = $exp(-N_CELLS * (a_if + a_rf) / 2.0);
    array = array_factor(a_if - a_rf, b_if - side * (b_rf - b_lo));

    if (f_rf >= cutoff_rf() / (2.0 * PI)) begin
      failed = 1;
      $display("Error: RF %g Hz is at or past the RF line cutoff", f_rf);
    end
  endtask

  task automatic transadmittance(input real f_rf, f_lo, p11, output real y);
    real tail_pole, gate_pole, ladder, loss, array;
    terms(f_rf, f_lo, tail_pole, gate_pole, ladder, loss, array);
    y = 0.5 * p11 * gm * loss * ladder / (tail_pole * gate_pole) * array;
  endtask

  // Gain as the project refers it. The forward IF current develops I_o Z_IF,diff / 2 at the far
  // end, and a matched RF tap sees half the source voltage, so P_av = V_RF^2 / (2 Z_RF).
  task automatic gain_linear(input real f_rf, f_lo, p11, output real gain);
    real y, v_if;
    transadmittance(f_rf, f_lo, p11, y);
    v_if = y * termination_factor() * Z_IF_DIFF / 2.0;
    gain = (v_if * v_if / (2.0 * Z_IF_DIFF)) / (1.0 / (2.0 * Z_RF));
  endtask

  // Compression of a cubic tail, i = a1 v - a3 v^3. The fundamental falls by (3/4)(a3/a1) A^2, and
  // the IP3 amplitude is A^2 = (4/3)(a1/a3), so the ratio is A^2 / A_IP3^2 in available power.
  function automatic real compression(input real rf_dbm);
    real share;
    share = 10.0 ** ((rf_dbm - iip3_dbm) / 10.0);
    if (share >= 1.0) return 0.0;
    return (1.0 - share) ** 2;
  endfunction

  task automatic gain_db(input real f_rf, f_lo, lo_dbm, rf_dbm, output real db);
    real gain;
    gain_linear(f_rf, f_lo, p11_at(lo_dbm), gain);
    db = 10.0 * $log10(gain * compression(rf_dbm));
  endtask

  // parameter file: one "name value" a line

  // Icarus miscompares a case on strings, so the names go through an if chain.
  task automatic set_parameter(input string name, input real value);
    if (name == "gm") gm = value;
    else if (name == "gm_lo") gm_lo = value;
    else if (name == "cp") cp = value;
    else if (name == "rg") rg = value;
    else if (name == "cgs") cgs = value;
    else if (name == "l_section") l_section = value;
    else if (name == "spiral_q") spiral_q = value;
    else if (name == "spiral_f") spiral_f = value;
    else if (name == "c_rf") c_rf = value;
    else if (name == "g_rf") g_rf = value;
    else if (name == "f_read_rf") f_read_rf = value;
    else if (name == "c_lo") c_lo = value;
    else if (name == "g_lo") g_lo = value;
    else if (name == "f_read_lo") f_read_lo = value;
    else if (name == "c_if") c_if = value;
    else if (name == "g_if") g_if = value;
    else if (name == "f_read_if") f_read_if = value;
    else if (name == "r_source") r_source = value;
    else if (name == "c_block_rf") c_block_rf = value;
    else if (name == "r_term_rf") r_term_rf = value;
    else if (name == "r_term_if_near") r_term_if_near = value;
    else if (name == "r_term_if_far") r_term_if_far = value;
    else if (name == "c_next_if") c_next_if = value;
    else if (name == "c_end_rf_in") c_end_rf_in = value;
    else if (name == "c_end_rf_a") c_end_rf_a = value;
    else if (name == "c_end_rf_b") c_end_rf_b = value;
    else if (name == "c_end_if_near") c_end_if_near = value;
    else if (name == "c_end_if_far") c_end_if_far = value;
    else if (name == "p11") p11_fixed = value;
    else if (name == "lo_dbm_ref") lo_dbm_ref = value;
    else if (name == "lo_tap_v") lo_tap_v = value;
    else if (name == "v_x") v_x = value;
    else if (name == "iip3_dbm") iip3_dbm = value;
    else begin
      failed = 1;
      $display("Error: unknown model parameter %s", name);
    end
  endtask

  task automatic load(input string path);
    int fd, count;
    string name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      failed = 1;
      $display("Error: cannot read %s", path);
      return;
    end
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", name, value);
      if (count == 2) set_parameter(name, value);
      else if (count > 0 || !$feof(fd)) begin
        failed = 1;
        $display("Error: %s holds a line that is not a name and a number", path);
        break;
      end
    end
    $fclose(fd);
  endtask

endpackage


// Runner: loads +params=FILE and prints "label = gain_db" for each "label f_rf f_lo lo_dbm rf_dbm"
// line of +points=FILE, with alpha and beta of the three lines and the terms of equation (10).
module lawmix_model_run;
  import lawmix_model::*;

  initial begin
    string params, points, label;
    int fd, count, rows;
    real f_rf, f_lo, lo_dbm, rf_dbm, gain, a_rf, b_rf, a_lo, b_lo, a_if, b_if;
    real tail_pole, gate_pole, ladder, loss, array;

    if (!$value$plusargs("params=%s", params) || !$value$plusargs("points=%s", points)) begin
      $display("Error: give +params=FILE and +points=FILE");
      $finish;
    end
    load(params);
    fd = $fopen(points, "r");
    if (fd == 0) begin
      $display("Error: cannot read %s", points);
      failed = 1;
    end

    rows = 0;
    while (fd != 0 && !failed && !$feof(fd)) begin
      count = $fscanf(fd, "%s %f %f %f %f\n", label, f_rf, f_lo, lo_dbm, rf_dbm);
      if (count != 5) begin
        if (count > 0 || !$feof(fd)) begin
          $display("Error: %s holds a line that is not a label and four numbers", points);
          failed = 1;
        end
        break;
      end
      gain_db(f_rf, f_lo, lo_dbm, rf_dbm, gain);
      line_rf(f_rf, a_rf, b_rf);
      line_lo(f_lo, a_lo, b_lo);
      line_if(f_rf > f_lo ? f_rf - f_lo : f_lo - f_rf, a_if, b_if);
      $display("%s = %.6f", label, gain);
      $display("%s_alpha = %.6e %.6e %.6e", label, a_rf, a_lo, a_if);
      $display("%s_beta = %.6e %.6e %.6e", label, b_rf, b_lo, b_if);
      terms(f_rf, f_lo, tail_pole, gate_pole, ladder, loss, array);
      $display("%s_terms = %.6e %.6e %.6e %.6e %.6e %.6e", label, tail_pole, gate_pole, ladder, loss, array,
               termination_factor());
      rows++;
    end
    if (fd != 0) $fclose(fd);
    $display("points = %0d", rows);
    $display("model_failed = %0d", failed);
    $finish;
  end
endmodule
