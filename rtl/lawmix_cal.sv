`timescale 1ns / 1ps

// Start-up calibration of the tail bias, one comparator decision per clock.
// We first null the sense chain offset with the step off (sign, then a 4-bit trim SAR),
// search the 5-bit code with the step on, null again at that code, and then search the
// code once in each chop state. The rounded mean of the two chop codes is loaded last.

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

    logic [4:0] code_q;
    logic [4:0] trim_q;
    logic       chop_q;
    logic       step_on_q;
    logic       cal_done_q;
    logic       cal_error_q;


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

    phase_t     phase;
    logic [1:0] settle;
    logic [2:0] bit_index;
    logic [4:0] code_chop0;

    // decision and the register values it leaves
    logic       null_phase;
    logic       keep;
    logic       last_decision;
    logic [4:0] trial_bit;
    logic [4:0] next_trial;
    logic [4:0] code_decided;
    logic [4:0] trim_decided;
    logic [5:0] code_sum;

    assign null_phase = (phase == NULL_FIRST) || (phase == NULL_FINAL);
    assign trial_bit = 5'b00001 << bit_index;
    assign next_trial = trial_bit >> 1;
    assign last_decision = (bit_index == 3'd0);

    // cmp = 1 means sense_p > sense_n: a positive trim_q must grow, and with the
    // step on and chop_q 0 the tail needs more current
    assign keep = null_phase ? (cmp ^ trim_q[4]) : (cmp ^ chop_q);

    assign code_decided = (keep ? code_q : (code_q & ~trial_bit)) | next_trial;
    assign trim_decided = (bit_index == 3'd4) ? {~cmp, 4'b1000}
                        : (keep ? trim_q : (trim_q & ~trial_bit)) | next_trial;

    assign code_sum = {1'b0, code_chop0} + {1'b0, code_q} + 6'd1;

    // reset synchroniser: asynchronous assert, release two rising edges later
    logic [1:0] release_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign run_n = release_sync[1];

    // The two synchroniser cycles hold the reset state, step off, so they serve as the
    // settling time before the first null and no settle count is loaded here.
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            phase      <= NULL_FIRST;
            settle     <= 2'd0;
            bit_index  <= 3'd4;
            code_chop0 <= CODE_RESET;
            code_q       <= CODE_RESET;
            trim_q       <= 5'd0;
            chop_q       <= 1'b0;
            step_on_q    <= 1'b0;
            cal_done_q   <= 1'b0;
            cal_error_q  <= 1'b0;
        end else if (phase == DONE) begin
            // hold the result until the next reset
        end else if (settle != 2'd0) begin
            settle <= settle - 2'd1;
        end else if (phase == LOAD_MEAN) begin
            code_q      <= code_sum[5:1];
            cal_error_q <= (trim_q[3:0] == 4'd15)
                       || (code_chop0 == 5'd0) || (code_chop0 == 5'd31)
                       || (code_q == 5'd0) || (code_q == 5'd31);
            cal_done_q  <= 1'b1;
            step_on_q   <= 1'b0;
            chop_q      <= 1'b0;
            phase     <= DONE;
        end else begin
            if (null_phase)
                trim_q <= trim_decided;
            else
                code_q <= code_decided;

            bit_index <= bit_index - 3'd1;

            if (last_decision) begin
                bit_index <= 3'd4;
                settle    <= SETTLE_CYCLES;
                case (phase)
                    NULL_FIRST: begin
                        phase   <= GM_COARSE;
                        step_on_q <= 1'b1;
                        code_q    <= CODE_RESET;
                    end
                    GM_COARSE: begin
                        // second null at the code_q just found, since the trim_q is a fixed
                        // current while the pair offset current scales with gm
                        phase   <= NULL_FINAL;
                        step_on_q <= 1'b0;
                        trim_q    <= 5'd0;
                    end
                    NULL_FINAL: begin
                        phase   <= GM_CHOP0;
                        step_on_q <= 1'b1;
                        code_q    <= CODE_RESET;
                    end
                    GM_CHOP0: begin
                        phase      <= GM_CHOP1;
                        code_chop0 <= code_decided;
                        chop_q       <= 1'b1;
                        code_q       <= CODE_RESET;
                    end
                    default: begin
                        phase  <= LOAD_MEAN;
                        settle <= 2'd0;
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
