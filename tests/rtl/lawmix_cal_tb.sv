`timescale 1ns / 1ps

// Self-checking testbench of lawmix_cal around a behavioural sense chain.
module lawmix_cal_tb;

    localparam real PERIOD = 20.0;
    localparam int CYCLES_EXPECTED = 36;
    localparam int CYCLES_LIMIT = 40;

    logic       clk = 1'b0;
    logic       clock_on = 1'b1;
    logic       rst_n = 1'b1;
    logic       cmp = 1'b0;
    logic [4:0] code;
    logic [4:0] trim;
    logic       chop;
    logic       step_on;
    logic       cal_done;
    logic       cal_error;

    int failures = 0;
    int unknown_outputs = 0;
    int cases = 0;

    lawmix_cal dut (
        .clk(clk), .rst_n(rst_n), .cmp(cmp),
        .code(code), .trim(trim), .chop(chop), .step_on(step_on),
        .cal_done(cal_done), .cal_error(cal_error)
    );

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // Sense chain stand-in, in mV at the replica drains. The step term crosses zero at
    // code theta and flips with chop. pair_offset scales with gm like the pair's own
    // offset current, chain_offset (comparator, loads) does not, and residual appears
    // only with the step on, so only the chop mean removes it. One trim LSB is 1 mV.
    real theta = 16.0;
    real step_gain = 2.0;
    real pair_offset = 0.0;
    real chain_offset = 0.0;
    real residual = 0.0;
    int  stuck = -1;

    function automatic real gm_scale(input int c);
        return $sqrt((7.0 + c) / 23.0);
    endfunction

    function automatic real trim_value(input logic [4:0] t);
        return t[4] ? -real'(t[3:0]) : real'(t[3:0]);
    endfunction

    function automatic real sense(input int c, input logic [4:0] t, input logic chopped,
                                  input logic stepped);
        real v;
        v = pair_offset * gm_scale(c) + chain_offset - trim_value(t);
        if (stepped)
            v = v + residual + (chopped ? -1.0 : 1.0) * step_gain * (theta - c);
        return v;
    endfunction

    // Comparator stand-ins for a missing iref: random decisions with ones_percent ones, or
    // decisions that alternate. flip_settle and flip_release invert the model's decision in
    // the cycles whose answers the logic reads as repeats of a search's first decision.
    int  ones_percent = -1;
    int  comparator_seed = 11;
    bit  alternate = 1'b0;
    bit  flip_settle = 1'b0;
    bit  flip_release = 1'b0;

    // comparator strobes on the falling edge and holds until the next one
    always @(negedge clk) begin
        if (stuck >= 0)
            cmp <= #1 stuck[0];
        else if (ones_percent >= 0)
            cmp <= #1 (($urandom(comparator_seed) % 100) < ones_percent);
        else if (alternate)
            cmp <= #1 ~cmp;
        else if ((flip_settle && dut.settle_count != 2'd0) || (flip_release && dut.release_sync == 2'b01))
            cmp <= #1 !(sense(code, trim, chop, step_on) > 0.0);
        else
            cmp <= #1 (sense(code, trim, chop, step_on) > 0.0);
    end

    // unknown outputs, counted from the first reset on. The reduction XOR is x when any
    // bit is x or z; Icarus returns 1 from $isunknown of a concatenation whatever it holds.
    logic checking = 1'b0;
    always @(negedge clk or code or trim or chop or step_on or cal_done or cal_error) begin
        if (checking && (^{code, trim, chop, step_on, cal_done, cal_error}) === 1'bx) begin
            unknown_outputs++;
            $display("unknown output at %0t: code %b trim %b chop %b step_on %b done %b error %b",
                     $time, code, trim, chop, step_on, cal_done, cal_error);
        end
    end

    task automatic fail(input string what);
        failures++;
        $display("FAIL case %0d: %s", cases, what);
    endtask

    // SAR boundary found by a plain scan, for the codes the logic should reach
    function automatic int scan_code(input logic chopped, input logic [4:0] t);
        int best;
        best = 0;
        for (int c = 0; c < 32; c++) begin
            if ((sense(c, t, chopped, 1'b1) > 0.0) != chopped)
                best = c;
        end
        return best;
    endfunction

    task automatic reset_pulse;
        @(posedge clk);
        #3 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #3 rst_n = 1'b1;
    endtask

    // one calibration from reset; returns the number of rising edges to cal_done
    task automatic calibrate(output int cycles);
        reset_pulse();
        cycles = 0;
        while (!cal_done && cycles < 60) begin
            @(posedge clk);
            cycles++;
            #1;
        end
    endtask

    task automatic check_case(input real theta_in, input real pair_in, input real chain_in,
                              input real residual_in, input bit expect_error);
        int cycles;
        int c0, c1, expected;
        int ideal;
        theta = theta_in;
        pair_offset = pair_in;
        chain_offset = chain_in;
        residual = residual_in;
        cases++;

        calibrate(cycles);

        if (cycles != CYCLES_EXPECTED || cycles > CYCLES_LIMIT)
            fail($sformatf("cal_done after %0d cycles, expected %0d", cycles, CYCLES_EXPECTED));
        if (cal_error !== expect_error)
            fail($sformatf("cal_error %b, expected %b (theta %0.2f, code %0d, trim %b)",
                           cal_error, expect_error, theta, code, trim));
        if (step_on !== 1'b0 || chop !== 1'b0)
            fail("step_on or chop left on after cal_done");
        if (expect_error)
            return;

        // the mean of the two chop codes, rounded up, against an independent scan
        c0 = scan_code(1'b0, trim);
        c1 = scan_code(1'b1, trim);
        expected = (c0 + c1 + 1) / 2;
        if (dut.code_chop0 !== c0[4:0])
            fail($sformatf("chop 0 code %0d, scan gives %0d", dut.code_chop0, c0));
        if (code !== expected[4:0])
            fail($sformatf("code %0d, expected mean of %0d and %0d = %0d", code, c0, c1, expected));

        ideal = $rtoi(theta + 0.5);
        if (code > ideal + 1 || code + 1 < ideal)
            fail($sformatf("code %0d more than 1 LSB from %0d (theta %0.2f pair %0.1f chain %0.1f residual %0.1f)",
                           code, ideal, theta, pair_offset, chain_offset, residual));

        // the trim must have nulled the chain at the calibrated code to within 1 LSB
        if ($abs(pair_offset * gm_scale(c0) + chain_offset - trim_value(trim)) > 1.5)
            fail($sformatf("trim %b leaves %0.2f mV", trim,
                           pair_offset * gm_scale(c0) + chain_offset - trim_value(trim)));
    endtask

    int seed = 7;
    real r_theta, r_pair, r_chain, r_residual;

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // reset holds the reset values with the clock running and cmp toggling
        #0.5 rst_n = 1'b0;
        #0.5 checking = 1'b1;
        stuck = 1;
        repeat (10) @(posedge clk);
        stuck = 0;
        repeat (10) @(posedge clk);
        #1;
        if (code !== 5'd16 || trim !== 5'd0 || chop !== 1'b0 || step_on !== 1'b0
            || cal_done !== 1'b0 || cal_error !== 1'b0)
            fail("outputs during reset differ from the reset values");
        stuck = -1;

        // no clock after release: nothing moves
        clock_on = 1'b0;
        #(PERIOD);
        rst_n = 1'b1;
        #(10 * PERIOD);
        if (code !== 5'd16 || cal_done !== 1'b0)
            fail("outputs moved without a clock");
        clock_on = 1'b1;
        #(PERIOD);

        // reset asserted in mid-search returns the reset values at once
        rst_n = 1'b0;
        theta = 25.0;
        pair_offset = 6.0;
        repeat (2) @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (14) @(posedge clk);
        #5 rst_n = 1'b0;
        #1;
        if (code !== 5'd16 || trim !== 5'd0 || step_on !== 1'b0 || cal_done !== 1'b0)
            fail("asynchronous reset in mid-search did not restore the reset values");
        cases++;

        // thresholds across the range, no offsets
        for (int k = 0; k < 24; k++)
            check_case(3.1 + k * 1.07, 0.0, 0.0, 0.0, 1'b0);

        // random thresholds and offsets within the trim range
        for (int k = 0; k < 300; k++) begin
            r_theta = 3.0 + 25.0 * ($urandom(seed) % 10000) / 10000.0;
            r_pair = -10.0 + 20.0 * ($urandom(seed) % 10000) / 10000.0;
            r_chain = -3.0 + 6.0 * ($urandom(seed) % 10000) / 10000.0;
            r_residual = -1.6 + 3.2 * ($urandom(seed) % 10000) / 10000.0;
            check_case(r_theta, r_pair, r_chain, r_residual, 1'b0);
        end

        // unequal chop codes, with even and odd sums
        check_case(12.5, 0.0, 0.0, 2.0, 1'b0);
        check_case(12.5, 0.0, 0.0, 3.0, 1'b0);
        check_case(12.0, 0.0, 0.0, -3.0, 1'b0);
        check_case(20.3, 4.0, -1.0, 2.9, 1'b0);

        // large pair offsets at the ends of the codes that the corners and crossings reach
        // (9 and 28), where the final trim is scaled by gm against the first one at code 16
        check_case(9.2, 14.0, 0.0, 0.0, 1'b0);
        check_case(9.2, -14.0, 0.0, 0.0, 1'b0);
        check_case(27.8, 11.0, 0.0, 0.0, 1'b0);
        check_case(27.8, -11.0, 0.0, 0.0, 1'b0);

        // chop codes 4 apart, more than a nulled chain leaves
        check_case(12.5, 0.0, 0.0, -3.0, 1'b1);
        check_case(12.5, 0.0, 0.0, 4.0, 1'b1);

        // a repeat of a clear first decision that disagrees, then one whose results are
        // too close to the start to judge
        flip_settle = 1'b1;
        check_case(8.0, 0.0, 0.0, 0.0, 1'b1);
        check_case(16.2, 0.0, 0.0, 0.0, 1'b0);
        flip_settle = 1'b0;
        flip_release = 1'b1;
        check_case(16.0, 0.0, 6.0, 0.0, 1'b1);
        check_case(16.0, 0.0, 1.5, 0.0, 1'b0);
        flip_release = 1'b0;

        // rails: code at 0 and 31, trim magnitude at 15 either sign, cmp stuck (no iref)
        check_case(-4.0, 0.0, 0.0, 0.0, 1'b1);
        check_case(36.0, 0.0, 0.0, 0.0, 1'b1);

        // one chop code at a rail while the other is not
        check_case(0.5, 0.0, 0.0, -2.0, 1'b1);
        check_case(1.2, 0.0, 0.0, 1.6, 1'b1);
        check_case(30.5, 0.0, 0.0, 2.0, 1'b1);
        check_case(30.5, 0.0, 0.0, -2.0, 1'b1);
        check_case(16.0, 0.0, 20.0, 0.0, 1'b1);
        check_case(16.0, 0.0, -20.0, 0.0, 1'b1);
        stuck = 0;
        check_case(16.0, 0.0, 0.0, 0.0, 1'b1);
        stuck = 1;
        check_case(16.0, 0.0, 0.0, 0.0, 1'b1);
        stuck = -1;

        // no iref: every decision is offset and noise, so every calibration must end in cal_error
        ones_percent = 50;
        for (int k = 0; k < 200; k++)
            check_case(16.0, 0.0, 0.0, 0.0, 1'b1);
        ones_percent = 90;
        for (int k = 0; k < 200; k++)
            check_case(16.0, 0.0, 0.0, 0.0, 1'b1);
        ones_percent = -1;
        alternate = 1'b1;
        check_case(16.0, 0.0, 0.0, 0.0, 1'b1);
        repeat (3) @(posedge clk);
        check_case(16.0, 0.0, 0.0, 0.0, 1'b1);
        alternate = 1'b0;

        // a result is held until the next reset
        repeat (20) @(posedge clk);
        #1;
        if (cal_done !== 1'b1 || cal_error !== 1'b1)
            fail("result not held after cal_done");

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0)
            $fatal(1, "lawmix_cal testbench failed");
        $finish;
    end

endmodule
