// DFE tap search

module dfe_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic [5:0] start_code,
    input  logic       word_error,
    input  logic [5:0] error_bits,
    input  logic [3:0] latency_words,
    input  logic [7:0] probe_words,
    output logic [5:0] pi_code,
    output logic [3:0] tap,
    output logic       done,
    output logic       no_eye,
    output logic [6:0] eye_codes,
    output logic [5:0] centre_code
);

    typedef enum logic [2:0] {IDLE, SETTLE, PROBE, RECORD, FINISHED} phase_t;
    typedef enum logic [1:0] {MIDDLE, RIGHT, LEFT} side_t;

    // half an eye: 32 codes a unit interval
    localparam logic [4:0] HALF = 5'd16;

    phase_t     phase;
    side_t      side;
    logic [7:0] count;
    logic       failed;
    logic [5:0] origin;

    // edge search: lo error-free, hi with errors
    logic [4:0] lo;
    logic [4:0] hi;
    logic [4:0] mid;
    logic [4:0] right;

    assign mid = 5'((6'(lo) + 6'(hi)) >> 1);

    // candidate taps: four coarse, then up to three fine
    logic [2:0] candidate;
    logic [3:0] coarse_best;
    logic [3:0] best_tap;
    logic [5:0] best_centre;
    logic [6:0] best_width;

    // the eye at this tap when the left search ends
    logic [4:0] lo_next;
    logic [4:0] hi_next;
    logic [6:0] width;
    logic [5:0] centre;
    logic       bad;

    assign bad     = failed || word_error;

    // Errored bits over this tap's probes: taps with equally wide eyes were
    // probed at about the same codes, and the one with fewer errors at its
    // edges has the sharper eye.
    logic [15:0] tap_errors;
    logic [15:0] tap_errors_next;
    logic [15:0] best_errors;

    // this tap's eye, and whether it beats the best so far, held for RECORD
    logic [6:0] record_width;
    logic [5:0] record_centre;
    logic       better;

    assign tap_errors_next = (tap_errors > 16'hFFC0) ? 16'hFFFF : tap_errors + 16'(error_bits);
    assign lo_next = bad ? lo : mid;
    assign hi_next = bad ? mid : hi;
    assign width   = 7'(right) + 7'(lo_next) + 7'd1;
    assign centre  = origin + 6'(($signed({2'b0, right}) - $signed({2'b0, lo_next})) >>> 1);

    assign done = (phase == FINISHED);

    // the locked code until the search starts, then the probes and the result
    logic [5:0] code;

    assign pi_code = (run && phase == IDLE) ? start_code : code;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            side        <= MIDDLE;
            count       <= '0;
            failed      <= 1'b0;
            tap_errors  <= '0;
            best_errors <= '0;
            origin      <= '0;
            lo          <= '0;
            hi          <= HALF;
            right       <= '0;
            candidate   <= '0;
            coarse_best <= '0;
            best_tap    <= '0;
            best_centre <= '0;
            best_width  <= '0;
            code        <= '0;
            tap         <= '0;
            no_eye      <= 1'b0;
            eye_codes   <= '0;
            centre_code <= '0;
            record_width  <= '0;
            record_centre <= '0;
            better        <= 1'b0;
        end else if (!run) begin
            phase <= IDLE;
        end else begin
            case (phase)
                IDLE: begin
                    // first coarse tap at the locked code
                    origin      <= start_code;
                    code        <= start_code;
                    tap         <= '0;
                    candidate   <= '0;
                    best_tap    <= '0;
                    best_centre <= start_code;
                    best_width  <= '0;
                    best_errors <= '0;
                    tap_errors  <= '0;
                    side        <= MIDDLE;
                    count       <= '0;
                    no_eye      <= 1'b0;
                    phase       <= SETTLE;
                end

                SETTLE: begin
                    failed <= 1'b0;
                    if (count + 8'd1 >= 8'(latency_words)) begin
                        count <= '0;
                        phase <= PROBE;
                    end else begin
                        count <= count + 8'd1;
                    end
                end

                PROBE: begin
                    failed     <= bad;
                    tap_errors <= tap_errors_next;
                    if (count + 8'd1 >= probe_words) begin
                        count <= '0;
                        phase <= SETTLE;
                        case (side)
                            MIDDLE: begin
                                if (bad) begin
                                    // no eye at this tap
                                    record(7'd0, origin);
                                end else begin
                                    side    <= RIGHT;
                                    lo      <= '0;
                                    hi      <= HALF;
                                    code    <= origin + 6'(HALF >> 1);
                                end
                            end
                            RIGHT: begin
                                if (hi_next - lo_next <= 5'd1) begin
                                    right   <= lo_next;
                                    side    <= LEFT;
                                    lo      <= '0;
                                    hi      <= HALF;
                                    code    <= origin - 6'(HALF >> 1);
                                end else begin
                                    lo      <= lo_next;
                                    hi      <= hi_next;
                                    code    <= origin + 6'((6'(lo_next) + 6'(hi_next)) >> 1);
                                end
                            end
                            default: begin
                                if (hi_next - lo_next <= 5'd1) begin
                                    record(width, centre);
                                end else begin
                                    lo      <= lo_next;
                                    hi      <= hi_next;
                                    code    <= origin - 6'((6'(lo_next) + 6'(hi_next)) >> 1);
                                end
                            end
                        endcase
                    end else begin
                        count <= count + 8'd1;
                    end
                end

                RECORD: begin
                    phase <= SETTLE;
                    next_candidate();
                end

                FINISHED: ;

                default: phase <= IDLE;
            endcase
        end
    end

    // Hold this tap's eye and compare it with the best so far; the choice
    // follows one word clock later, so no carry chain feeds the next tap.
    task automatic record(input logic [6:0] eye_width, input logic [5:0] eye_centre);
        record_width  <= eye_width;
        record_centre <= eye_centre;
        better        <= eye_width > best_width
                         || (eye_width == best_width && eye_width != 7'd0 && tap_errors_next < best_errors);
        phase         <= RECORD;
    endtask

    // Move to the next candidate, or finish at the widest eye (of equal
    // ones, the one with fewer errored bits).
    task automatic next_candidate();
        logic [3:0] winner;
        logic [5:0] winner_centre;
        logic [6:0] winner_width;
        logic [15:0] winner_errors;
        winner        = best_tap;
        winner_centre = best_centre;
        winner_width  = best_width;
        winner_errors = best_errors;
        if (better) begin
            winner        = tap;
            winner_centre = record_centre;
            winner_width  = record_width;
            winner_errors = tap_errors;
        end
        best_tap    <= winner;
        best_centre <= winner_centre;
        best_width  <= winner_width;
        best_errors <= winner_errors;
        tap_errors  <= '0;
        if (candidate == 3'd3) coarse_best <= winner;
        side      <= MIDDLE;
        candidate <= candidate + 3'd1;
        if (has_next_after(winner)) begin
            tap     <= next_after(winner);
            code    <= origin;
        end else begin
            phase       <= FINISHED;
            tap         <= (winner_width == 7'd0) ? 4'd0 : winner;
            code        <= winner_centre;
            no_eye      <= (winner_width == 7'd0);
            eye_codes   <= winner_width;
            centre_code <= winner_centre;
        end
    endtask

    // the candidate after this one, given the best tap so far
    function automatic logic has_next_after(input logic [3:0] winner);
        logic [3:0] base;
        base = (candidate == 3'd3) ? winner : coarse_best;
        case (candidate)
            3'd0, 3'd1, 3'd2: return 1'b1;
            3'd3:    return 1'b1;
            3'd4:    return (base != 4'd0 && base != 4'd15) || (base == 4'd0 && winner == 4'd1) || (base == 4'd15 && winner == 4'd14);
            3'd5:    return (base != 4'd0 && base != 4'd15) && (winner == base - 4'd1 || winner == base + 4'd1);
            default: return 1'b0;
        endcase
    endfunction

    function automatic logic [3:0] next_after(input logic [3:0] winner);
        logic [3:0] base;
        base = (candidate == 3'd3) ? winner : coarse_best;
        case (candidate)
            3'd0:    return 4'd5;
            3'd1:    return 4'd10;
            3'd2:    return 4'd15;
            3'd3:    return (base != 4'd0) ? base - 4'd1 : base + 4'd1;
            3'd4:    return (base != 4'd0 && base != 4'd15) ? base + 4'd1 : (base == 4'd0) ? 4'd2 : 4'd13;
            3'd5:    return (winner == base - 4'd1) ? base - 4'd2 : base + 4'd2;
            default: return 4'd0;
        endcase
    endfunction

endmodule
