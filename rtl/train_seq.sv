// Training sequencer

module train_seq
    import sieslice_pkg::*;
(
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       step_go,
    input  logic       abort_training,
    input  logic       step_mode,
    input  logic       cal_only,
    input  logic       hold_code,
    input  logic [STEPS-1:0][TIMEOUT_BITS-1:0] timeout,
    input  logic       cal_done,
    input  logic [7:0] cal_nulled,
    input  logic       cdr_locked,
    input  logic       cdr_no_transitions,
    input  logic       tap_done,
    input  logic       tap_no_eye,
    input  logic       centre_done,
    input  logic       prbs_settled,
    input  logic [3:0] latency_words,
    output logic       cal_run,
    output logic       cdr_run,
    output logic       cdr_freeze,
    output logic       tap_run,
    output logic       tap_valid,
    output logic       centre_run,
    output logic       prbs_hold,
    output logic       prbs_restart,
    output logic       started,
    output logic       tracking,
    output logic [7:0] runs,
    output state_t     state,
    output code_t      code,
    output logic       busy,
    output logic       done,
    output logic       waiting,
    output logic [3:0] failed_state,
    output logic       cal_failed,
    output logic [7:0] fail_mask,
    output logic [STEPS-1:0][TIMEOUT_BITS-1:0] took
);

    // word clocks in this step
    logic [TIMEOUT_BITS-1:0] count;
    logic [TIMEOUT_BITS-1:0] count_next;

    assign count_next = count + TIMEOUT_BITS'(1);

    // this step's index, outcome and successor
    logic   [2:0] step;
    logic         passed;
    logic         failed;
    code_t        failure;
    state_t       next_state;

    always_comb begin
        step       = 3'd0;
        passed     = 1'b0;
        failed     = 1'b0;
        failure    = CODE_TIMEOUT;
        next_state = ST_DONE;
        case (state)
            ST_CAL: begin
                step       = 3'(STEP_CAL);
                passed     = cal_done;
                failure    = CODE_CAL_FAILED;
                next_state = cal_only ? ST_DONE : ST_CDR;
            end
            ST_CDR: begin
                step       = 3'(STEP_CDR);
                passed     = cdr_locked;
                failed     = cdr_no_transitions;
                failure    = cdr_no_transitions ? CODE_NO_TRANSITIONS : CODE_TIMEOUT;
                next_state = ST_TAP;
            end
            ST_TAP: begin
                step       = 3'(STEP_TAP);
                passed     = tap_done && !tap_no_eye;
                failed     = tap_done && tap_no_eye;
                failure    = tap_done ? CODE_NO_EYE : CODE_TIMEOUT;
                next_state = ST_CENTRE;
            end
            ST_CENTRE: begin
                step       = 3'(STEP_CENTRE);
                passed     = centre_done;
                next_state = ST_PRBS;
            end
            ST_PRBS: begin
                step       = 3'(STEP_PRBS);
                passed     = prbs_settled;
                failure    = CODE_NO_LOCK;
                next_state = ST_DONE;
            end
            default: ;
        endcase
    end

    assign busy = (state == ST_CAL) || (state == ST_CDR) || (state == ST_TAP)
               || (state == ST_CENTRE) || (state == ST_PRBS);
    assign done = (state == ST_DONE);

    // Mission mode: after a training the loop tracks around the trained
    // centre, unless hold_code holds the code (J5)
    assign tracking = (state == ST_DONE) && tap_valid && !hold_code;

    // an accepted start
    assign started = !busy && start;

    // steps and their blocks
    assign cal_run    = (state == ST_CAL);
    assign cdr_run    = (state == ST_CDR) || (state == ST_TAP) || (state == ST_CENTRE) || (state == ST_PRBS) || tracking;
    assign cdr_freeze = (state != ST_CDR) && !tracking;
    assign tap_run    = (state == ST_TAP);
    assign centre_run = (state == ST_CENTRE);
    assign prbs_hold  = (state == ST_TAP) || (state == ST_CENTRE);

    // PRBS7 lock counts clean words only once the final codes reach the words
    assign prbs_restart = (state != ST_PRBS) || (count < TIMEOUT_BITS'(latency_words));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= ST_IDLE;
            code         <= CODE_OK;
            count        <= '0;
            waiting      <= 1'b0;
            failed_state <= '0;
            cal_failed   <= 1'b0;
            fail_mask    <= '0;
            tap_valid    <= 1'b0;
            took         <= '0;
            runs         <= '0;
        end else if (!busy) begin
            if (start) begin
                runs         <= runs + 8'd1;
                state        <= ST_CAL;
                code         <= CODE_OK;
                count        <= '0;
                waiting      <= 1'b0;
                failed_state <= '0;
                cal_failed   <= 1'b0;
                fail_mask    <= '0;
                took         <= '0;
                // a full training searches the taps again; a calibration keeps them
                if (!cal_only) tap_valid <= 1'b0;
            end
        end else if (abort_training) begin
            code         <= CODE_ABORTED;
            failed_state <= state;
            waiting      <= 1'b0;
            state        <= ST_FAILED;
        end else if (waiting) begin
            if (step_go) begin
                waiting <= 1'b0;
                count   <= '0;
                state   <= next_state;
            end
        end else if (passed) begin
            took[step] <= count_next;
            count      <= '0;
            if (state == ST_TAP) tap_valid <= 1'b1;
            if (step_mode) waiting <= 1'b1;
            else           state   <= next_state;
        end else if (failed || count_next >= timeout[step]) begin
            took[step]   <= count_next;
            code         <= failure;
            failed_state <= state;
            state        <= ST_FAILED;
            if (state == ST_CAL) begin
                cal_failed <= 1'b1;
                fail_mask  <= ~cal_nulled;
            end
        end else begin
            count <= count_next;
        end
    end

endmodule
