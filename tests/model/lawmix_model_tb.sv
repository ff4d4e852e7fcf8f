// Known answers of the real-number gain model
`timescale 1ns / 1ps

module lawmix_model_tb;
  import lawmix_model::*;

  int passed = 0, failed_checks = 0;

  // A NaN compares false both ways, so it is caught before the tolerance.
  task automatic check(input string name, input real got, want, tolerance);
    if (got != got || got - got != 0.0 || (got > want ? got - want : want - got) > tolerance) begin
      failed_checks++;
      $display("FAIL %s: got %g, want %g within %g", name, got, want, tolerance);
    end else begin
      passed++;
      $display("ok %s: %.4f", name, got);
    end
  endtask

  task automatic ideal_lines();
    // lines of 50 ohm with a cutoff near 15 THz and no loss
    l_section = 1.06e-12;
    c_rf = 424e-18;
    c_lo = 424e-18;
    c_if = 424e-18;
    g_rf = 0.0;
    g_lo = 0.0;
    g_if = 0.0;
    spiral_q = 0.0;
    cp = 0.0;
    rg = 0.0;
    lo_dbm_ref = 0.0;
    p11_fixed = P11_HARD;
    iip3_dbm = 1.0e9;
  endtask

  initial begin
    real poison, db, ladder;

    // Lossless lines at 60 mS: G = (n gm p11 / 4)^2 Z_RF Z_IF,diff = (2 x 0.06 / (2 pi))^2 x 5000
    // = 1.8238, which is +2.61 dB.
    ideal_lines();
    gm = 0.06;
    gm_lo = 1.0;
    if ($test$plusargs("poison")) begin
      poison = -1.0;
      gm = $sqrt(poison);
    end
    gain_db(5e9, 4.5e9, 7.0, -20.0, db);
    check("lossless_60ms_db", db, 2.61, 0.01);

    // The array factor takes the closed form at gamma = 0, where the sinh ratio is 0/0.
    check("array_factor_at_zero", array_factor(0.0, 0.0), 2.0, 1e-12);

    // Lossy case by hand, RF 5 GHz and LO 4.5 GHz, every tap 424 fF on 1.06 nH sections whose
    // spiral peaks at Q 8 at 5.2 GHz, so Rs = 2 pi 5.2e9 x 1.06n / 16 = 2.1646 ohm and Rp = 256 Rs
    // = 554.13 ohm. gm 55 mS, gm_lo 60 mS, C_p 300 fF, r_g 1.59 ohm on C_gs 250 fF, and 1 mS of
    // gate loss on each RF tap.
    //   RF section: Z = (Rs + j 33.301) Rp / (Rs + Rp + j 33.301) = 4.1271 + j 32.924 ohm,
    //     Y = 0.001 + j 0.013320 S, cosh gamma = 1 + Z Y / 2 = 0.78278 + j 0.043949,
    //     gamma = 0.070293 + j 0.67477
    //   LO section at 4.5 GHz, no tap loss: gamma = 0.039461 + j 0.60655
    //   IF section at 0.5 GHz: gamma = 0.020853 + j 0.069548
    //   gamma of the array = (0.020853 - 0.070293) + j (0.069548 - 0.67477 + 0.60655)
    //     = -0.049440 + j 0.0013268, so |2 cosh(gamma / 2)| = 2.00061
    //   common loss exp(-(0.020853 + 0.070293)) = 0.91289
    //   tail pole sqrt(1 + (2 pi 5e9 x 300f / 0.06)^2) = 1.01226
    //   gate pole sqrt(1 + (2 pi 5e9 x 1.59 x 250f)^2) = 1.000078
    //   ladder, 50 ohm ends and no DC block: the RF taps sit at 0.98523 and 0.94757 of V_s / 2, so
    //     the RF rise is sqrt(0.98523 x 0.94757) x exp(0.070293) = 1.03658, and the IF taps see
    //     25.528 and 24.491 ohm to the far end, so the IF rise is sqrt(25.528 x 24.491) / 25
    //     x exp(0.020853) = 1.02125, together 1.05861
    //   |I_o| / |V_RF| = 0.5 x (2 / pi) x 0.055 x 0.91289 x 2.00061 x 1.05861 / (1.01226 x 1.000078)
    //     = 0.033435 S
    //   G = (0.033435 / 2)^2 x 50 x 100 = 1.3974, which is +1.453 dB
    l_section = 1.06e-9;
    spiral_q = 8.0;
    spiral_f = 5.2e9;
    c_rf = 424e-15;
    c_lo = 424e-15;
    c_if = 424e-15;
    g_rf = 1e-3;
    f_read_rf = 5e9;
    g_lo = 0.0;
    g_if = 0.0;
    gm = 0.055;
    gm_lo = 0.06;
    cp = 300e-15;
    rg = 1.59;
    cgs = 250e-15;
    gain_db(5e9, 4.5e9, 7.0, -20.0, db);
    check("lossy_by_hand_db", db, 1.453, 0.01);

    // Image-matched ends give back the closed form. At 10 GHz on 1.06 nH and 424 fF, x = 10 / 15.0146,
    // so 1 / (1 - x^2) = 1.79720, and every end is Z_0 sqrt(1 - x^2) = 37.297 ohm.
    spiral_q = 0.0;
    g_rf = 0.0;
    r_source = 37.2968;
    r_term_rf = 37.2968;
    r_term_if_near = 37.2968;
    r_term_if_far = 37.2968;
    ladder_factor(10e9, 10e9, ladder);
    check("ladder_image_matched", ladder, 1.7972, 1e-3);

    // Matched resistors at 1 MHz leave the ladder out.
    r_source = 50.0;
    r_term_rf = 50.0;
    r_term_if_near = 50.0;
    r_term_if_far = 50.0;
    ladder_factor(1e6, 1e6, ladder);
    check("ladder_matched_low_frequency", ladder, 1.0, 1e-4);

    // A 60 ohm RF termination lifts the taps to 2 x 60 / 110 of V_s / 2, and IF ends of 60 and
    // 40 ohm give 24 ohm against 25, so 1.09091 x 0.96 = 1.04727.
    r_term_rf = 60.0;
    r_term_if_near = 60.0;
    r_term_if_far = 40.0;
    check("termination_factor", termination_factor(), 1.04727, 1e-4);
    r_term_rf = 50.0;
    r_term_if_near = 50.0;
    r_term_if_far = 50.0;

    // Equation (6) at u = 0.5 gives (2 / pi) x 0.5 / (pi / 6) = 0.6079, and 1 dB compression sits
    // 9.64 dB below IIP3.
    v_x = 0.5;
    check("p11_half_swing", p11_of(1.0), 0.6079, 1e-4);
    iip3_dbm = 3.0;
    check("compression_1db", 10.0 * $log10(compression(3.0 - 9.64)), -1.0, 0.01);

    $display("%0d passed, %0d failed", passed, failed_checks);
    if (failed || failed_checks) $display("model_tb = FAIL");
    else $display("model_tb = PASS");
    $finish;
  end
endmodule
