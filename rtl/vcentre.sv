// Data sampler centring

module vcentre (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       discard,
    input  logic [23:0] trim_cal,
    input  logic [3:0] sampler_error,
    input  logic       locked,
    input  logic [7:0] settle_words,
    input  logic [7:0] probe_words,
    output logic [23:0] trim,
    output logic       done,
    output logic [3:0][5:0] span,
    output logic [3:0] beyond
);

    typedef enum logic [2:0] {IDLE, WAIT_LOCK, SETTLE, PROBE, FINISHED} phase_t;

    phase_t     phase;
    logic       down;
    logic [7:0] count;
    logic [3:0] failed;

    // each sampler's edge search: lo error-free, hi with errors (offsets)
    logic [3:0][5:0] origin;
    logic [3:0][6:0] lo;
    logic [3:0][6:0] hi;
    logic [3:0][6:0] up;
    logic [3:0][6:0] mid;
    logic [3:0]      searching;

    // errors this probe
    logic [3:0]      bad;
    logic [3:0][6:0] lo_next;
    logic [3:0][6:0] hi_next;
    logic [3:0]      more;

    assign bad = failed | sampler_error;

    always_comb begin
        for (int s = 0; s < 4; s++) begin
            mid[s]       = 7'((8'(lo[s]) + 8'(hi[s])) >> 1);
            searching[s] = (hi[s] - lo[s] > 7'd1);
            lo_next[s]   = (searching[s] && !bad[s]) ? mid[s] : lo[s];
            hi_next[s]   = (searching[s] &&  bad[s]) ? mid[s] : hi[s];
            more[s]      = (hi_next[s] - lo_next[s] > 7'd1);
        end
    end

    // The searches start with the first code past each end of the range
    // counted as erring, so they reach codes 0 and 63.
    logic [3:0][6:0] up_start;
    logic [3:0][6:0] down_start;

    always_comb begin
        for (int s = 0; s < 4; s++) begin
            up_start[s]   = 7'd64 - 7'(trim_cal[6*s +: 6]);
            down_start[s] = 7'(trim_cal[6*s +: 6]) + 7'd1;
        end
    end

    // Edges for the centre: the first erring code, or the end code itself
    // when no code to the end of the range errs.
    logic [3:0]      up_beyond;
    logic [3:0]      down_beyond;
    logic [3:0][6:0] up_edge;
    logic [3:0][6:0] down_edge;

    always_comb begin
        for (int s = 0; s < 4; s++) begin
            up_beyond[s]   = (up[s] == 7'd64 - 7'(origin[s]));
            down_beyond[s] = (hi_next[s] == 7'(origin[s]) + 7'd1);
            up_edge[s]     = up[s] - (up_beyond[s] ? 7'd1 : 7'd0);
            down_edge[s]   = hi_next[s] - (down_beyond[s] ? 7'd1 : 7'd0);
        end
    end

    // Where an edge lies past an end of the range, both edges are clipped
    // to the shorter reach from the calibrated code, min(c, 63 - c), so an
    // edge beyond reach never moves the threshold: a beyond edge reads the
    // reach, and the found edge's clip is a clamp of the difference at zero.
    logic [3:0][6:0] reach;
    logic [3:0][7:0] spread;
    logic [3:0][7:0] clipped;

    always_comb begin
        for (int s = 0; s < 4; s++) begin
            reach[s]   = {1'b0, origin[s] ^ {6{origin[s][5]}}};
            spread[s]  = {1'b0, up_beyond[s] ? reach[s] : up_edge[s]}
                       - {1'b0, down_beyond[s] ? reach[s] : down_edge[s]};
            clipped[s] = (up_beyond[s] && spread[s][7]) || (down_beyond[s] && !spread[s][7]) ? 8'd0 : spread[s];
        end
    end

    // Each sampler keeps its centre as a shift from its calibrated code, so
    // a calibration repeated after training keeps the centring: the shift is
    // the line's mid-level and the tap pair's offset, which calibration at
    // vref never sees.
    logic [3:0][6:0] shift;
    logic            centred;
    logic [3:0][7:0] shifted;

    always_comb begin
        for (int s = 0; s < 4; s++) begin
            shifted[s] = 8'(trim_cal[6*s +: 6]) + {shift[s][6], shift[s]};
            if ((phase == SETTLE || phase == PROBE) && searching[s])
                trim[6*s +: 6] = down ? origin[s] - 6'(mid[s]) : origin[s] + 6'(mid[s]);
            else if (centred && shifted[s][7])
                trim[6*s +: 6] = 6'd0;
            else if (centred && shifted[s] > 8'd63)
                trim[6*s +: 6] = 6'd63;
            else if (centred)
                trim[6*s +: 6] = shifted[s][5:0];
            else
                trim[6*s +: 6] = trim_cal[6*s +: 6];
        end
    end

    assign done = (phase == FINISHED);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase   <= IDLE;
            down    <= 1'b0;
            count   <= '0;
            failed  <= '0;
            origin  <= '0;
            lo      <= '0;
            hi      <= '0;
            up      <= '0;
            shift   <= '0;
            centred <= 1'b0;
            span    <= '0;
            beyond  <= '0;
        end else if (!run) begin
            // a full training drops the old shifts
            phase <= IDLE;
            if (discard) centred <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    centred <= 1'b0;
                    beyond  <= '0;
                    phase   <= WAIT_LOCK;
                end

                WAIT_LOCK: begin
                    // searches start from the calibrated trims, upwards
                    if (locked) begin
                        down  <= 1'b0;
                        count <= '0;
                        for (int s = 0; s < 4; s++) begin
                            origin[s] <= trim_cal[6*s +: 6];
                            lo[s]     <= '0;
                            hi[s]     <= up_start[s];
                        end
                        phase <= SETTLE;
                    end
                end

                SETTLE: begin
                    failed <= '0;
                    if (count + 8'd1 >= settle_words) begin
                        count <= '0;
                        phase <= PROBE;
                    end else begin
                        count <= count + 8'd1;
                    end
                end

                PROBE: begin
                    failed <= bad;
                    if (count + 8'd1 >= probe_words) begin
                        count <= '0;
                        lo    <= lo_next;
                        hi    <= hi_next;
                        if (more != '0) begin
                            phase <= SETTLE;
                        end else if (!down) begin
                            // upper edges found: now the lower ones
                            up   <= hi_next;
                            down <= 1'b1;
                            for (int s = 0; s < 4; s++) begin
                                lo[s] <= '0;
                                hi[s] <= down_start[s];
                            end
                            phase <= SETTLE;
                        end else begin
                            // midway between the codes where errors start, clipped
                            for (int s = 0; s < 4; s++) begin
                                shift[s]  <= 7'($signed(clipped[s]) >>> 1);
                                // all 64 codes error-free reads 63
                                span[s]   <= (up[s] + hi_next[s] - 7'd1 > 7'd63) ? 6'd63 : 6'(up[s] + hi_next[s] - 7'd1);
                                beyond[s] <= up_beyond[s] || down_beyond[s];
                            end
                            centred <= 1'b1;
                            phase   <= FINISHED;
                        end
                    end else begin
                        count <= count + 8'd1;
                    end
                end

                FINISHED: ;

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
