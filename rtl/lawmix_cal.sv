`timescale 1ns / 1ps

// Start-up calibration of the tail bias, one comparator decision per clock.
// We null the sense chain offset with the step off (sign, then a 4-bit trim SAR), search the
// 5-bit code with the step on, null again at that code, and search the code once in each chop
// state before loading the rounded mean. cal_error rises with cal_done when a result sits at a
// rail or the searches disagree more than a working sense chain allows, as with iref missing.

module lawmix_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] code,
    output logic [4:0] trim,
    output logic       chop,
    output logic       step_on,
    output logic       cal_done,
    output logic       cal_error
);

    typedef enum logic [2:0] {
        NULL_FIRST,
        GM_COARSE,
        NULL_FINAL,
        GM_CHOP0,
        GM_CHOP1,
        LOAD_MEAN,
        DONE
    } phase_t;

    localparam logic [4:0] CODE_RESET = 5'd16;
    localparam logic [1:0] SETTLE_CYCLES = 2'd2;

    // Agreement limits, in codes and trim LSB. With iref present the chop codes, the coarse
    // and chop 0 codes, and the two trims each agreed within 2 in the trim bench at the four
    // corners, the two iref corners and 20 mismatch samples, and the testbench's sense chain
    // reaches 3, 3 and 4 at the ends of its offset ranges.
    localparam logic [5:0] CHOP_SPREAD_MAX = 6'd3;
    localparam logic [5:0] COARSE_SHIFT_MAX = 6'd3;
    localparam logic [5:0] TRIM_SHIFT_MAX = 6'd4;

    // A search result at least this far from where the search started (code 16, trim 0) means
    // that its first decision had a clear answer, which a repeat of that decision must give too.
    localparam logic [4:0] CLEAR_DISTANCE = 5'd3;

    logic [4:0] code_q;
    logic [4:0] trim_q;
    logic       chop_q;
    logic       step_on_q;
    logic       cal_done_q;
    logic       cal_error_q;

    phase_t     phase;
    logic [1:0] settle_count;
    logic [2:0] bit_index;
    logic [4:0] code_chop0;
    logic [4:0] code_coarse;
    logic [4:0] trim_first;

    // decision and the register values it leaves
    logic       nulling;
    logic       keep_trial;
    logic       last_decision;
    logic [4:0] trial_bit;
    logic [4:0] next_trial;
    logic [4:0] code_decided;
    logic [4:0] trim_decided;
    logic [5:0] code_sum;

    assign nulling = (phase == NULL_FIRST) || (phase == NULL_FINAL);
    assign trial_bit = 5'b00001 << bit_index;
    assign next_trial = trial_bit >> 1;
    assign last_decision = (bit_index == 3'd0);

    // cmp = 1 means sense_p > sense_n: a positive trim_q must grow, and with the
    // step on and chop_q 0 the tail needs more current
    assign keep_trial = nulling ? (cmp ^ trim_q[4]) : (cmp ^ chop_q);

    assign code_decided = (keep_trial ? code_q : (code_q & ~trial_bit)) | next_trial;
    assign trim_decided = (bit_index == 3'd4) ? {~cmp, 4'b1000}
                        : (keep_trial ? trim_q : (trim_q & ~trial_bit)) | next_trial;

    assign code_sum = {1'b0, code_chop0} + {1'b0, code_q} + 6'd1;

    // reset synchroniser: asynchronous assert, release two rising edges later
    logic [1:0] release_sync;
    logic       running;
    logic       release_cmp;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign running = release_sync[1];

    // The second synchroniser cycle repeats the first null's sign decision, since the outputs
    // still hold the reset state. The first cycle is skipped because the latch may not have
    // strobed since power-up.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            release_cmp <= 1'b0;
        else if (release_sync == 2'b01)
            release_cmp <= cmp;
    end

    // repeats of the first decision
    logic settle_saw_high;
    logic settle_saw_low;
    logic repeat_high;
    logic repeat_low;
    logic first_expected;
    logic result_clear;
    logic repeat_error;

    assign repeat_high = (phase == NULL_FIRST) ? release_cmp : settle_saw_high;
    assign repeat_low = (phase == NULL_FIRST) ? ~release_cmp : settle_saw_low;

    assign first_expected = nulling ? ~trim_decided[4] : (code_decided[4] ^ chop_q);
    assign result_clear = nulling
        ? (trim_decided[3:0] >= CLEAR_DISTANCE)
        : (code_decided <= CODE_RESET - CLEAR_DISTANCE || code_decided >= CODE_RESET + CLEAR_DISTANCE);

    // agreement of the searches
    function automatic logic signed [5:0] trim_signed(input logic [4:0] value);
        return value[4] ? -$signed({2'b00, value[3:0]}) : $signed({2'b00, value[3:0]});
    endfunction

    function automatic logic [5:0] distance(input logic signed [5:0] a, input logic signed [5:0] b);
        return (a > b) ? a - b : b - a;
    endfunction

    logic at_rail;
    logic disagree;

    assign at_rail = (trim_q[3:0] == 4'd15)
                  || (code_chop0 == 5'd0) || (code_chop0 == 5'd31)
                  || (code_q == 5'd0) || (code_q == 5'd31);
    assign disagree = (distance($signed({1'b0, code_chop0}), $signed({1'b0, code_q})) > CHOP_SPREAD_MAX)
                   || (distance($signed({1'b0, code_coarse}), $signed({1'b0, code_chop0})) > COARSE_SHIFT_MAX)
                   || (distance(trim_signed(trim_first), trim_signed(trim_q)) > TRIM_SHIFT_MAX)
                   || repeat_error;

    // The two synchroniser cycles hold the reset state, step off, so they serve as the
    // settling time before the first null and no settle count is loaded here.
    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            phase           <= NULL_FIRST;
            settle_count    <= 2'd0;
            bit_index       <= 3'd4;
            code_chop0      <= CODE_RESET;
            code_coarse     <= CODE_RESET;
            trim_first      <= 5'd0;
            settle_saw_high <= 1'b0;
            settle_saw_low  <= 1'b0;
            repeat_error    <= 1'b0;
            code_q          <= CODE_RESET;
            trim_q          <= 5'd0;
            chop_q          <= 1'b0;
            step_on_q       <= 1'b0;
            cal_done_q      <= 1'b0;
            cal_error_q     <= 1'b0;
        end else if (phase == DONE) begin
            // hold the result until the next reset
        end else if (settle_count != 2'd0) begin
            // Each settle cycle repeats the coming first decision, so its answer is kept.
            settle_count    <= settle_count - 2'd1;
            settle_saw_high <= settle_saw_high | cmp;
            settle_saw_low  <= settle_saw_low | ~cmp;
        end else if (phase == LOAD_MEAN) begin
            code_q      <= code_sum[5:1];
            cal_error_q <= at_rail || disagree;
            cal_done_q  <= 1'b1;
            step_on_q   <= 1'b0;
            chop_q      <= 1'b0;
            phase       <= DONE;
        end else begin
            if (nulling)
                trim_q <= trim_decided;
            else
                code_q <= code_decided;

            bit_index <= bit_index - 3'd1;

            if (last_decision) begin
                bit_index       <= 3'd4;
                settle_count    <= SETTLE_CYCLES;
                settle_saw_high <= 1'b0;
                settle_saw_low  <= 1'b0;
                if (result_clear && (first_expected ? repeat_low : repeat_high))
                    repeat_error <= 1'b1;

                case (phase)
                    NULL_FIRST: begin
                        phase      <= GM_COARSE;
                        trim_first <= trim_decided;
                        step_on_q  <= 1'b1;
                        code_q     <= CODE_RESET;
                    end
                    GM_COARSE: begin
                        // second null at the code just found, since the trim is a fixed
                        // current while the pair offset current scales with gm
                        phase       <= NULL_FINAL;
                        code_coarse <= code_decided;
                        step_on_q   <= 1'b0;
                        trim_q      <= 5'd0;
                    end
                    NULL_FINAL: begin
                        phase     <= GM_CHOP0;
                        step_on_q <= 1'b1;
                        code_q    <= CODE_RESET;
                    end
                    GM_CHOP0: begin
                        phase      <= GM_CHOP1;
                        code_chop0 <= code_decided;
                        chop_q     <= 1'b1;
                        code_q     <= CODE_RESET;
                    end
                    default: begin
                        phase        <= LOAD_MEAN;
                        settle_count <= 2'd0;
                    end
                endcase
            end
        end
    end

    // A held reset sets the outputs by level, so the reset code reaches the DAC
    // even when no clock edge has come since power-up.
    assign code      = rst_n ? code_q : CODE_RESET;
    assign trim      = rst_n ? trim_q : 5'd0;
    assign chop      = rst_n & chop_q;
    assign step_on   = rst_n & step_on_q;
    assign cal_done  = rst_n & cal_done_q;
    assign cal_error = rst_n & cal_error_q;

endmodule
