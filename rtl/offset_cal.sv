// Offset calibration

module offset_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [31:0] data_word,
    input  logic [31:0] edge_word,
    input  logic [3:0]  votes,
    input  logic [3:0]  reversals,
    input  logic [3:0]  dither_steps,
    input  logic [7:0]  settle_words,
    output logic        cal,
    output logic        done,
    output logic [7:0]  nulled,
    output logic [47:0] trim
);

    typedef enum logic [1:0] {IDLE, SETTLE, VOTE, FINISHED} phase_t;

    phase_t     phase;
    logic       dithering;
    logic [2:0] bit_index;
    logic [7:0] wait_words;
    logic [3:0] decisions;
    logic [3:0] dither_count;

    logic [7:0][5:0] code;
    logic [7:0][5:0] trial;
    logic [7:0][3:0] ones;
    logic [7:0][3:0] reversal_count;
    logic [7:0][1:0] way;
    logic [7:0][5:0] lowest;
    logic [7:0][5:0] highest;

    // each sampler's eight decisions of the word, oldest first
    logic [7:0][7:0] decision_bits;

    always_comb begin
        for (int j = 0; j < 8; j++) begin
            for (int n = 0; n < 8; n++) begin
                decision_bits[j][n] = (j % 2 == 0) ? data_word[4*n + j/2] : edge_word[4*n + j/2];
            end
        end
    end

    // the decisions still needed, at most eight a word
    logic [3:0] needed;
    logic [3:0] taken;
    logic [7:0] take_mask;
    logic       last_vote;

    assign needed    = (votes == 4'd0) ? 4'd1 : votes;
    assign taken     = (needed - decisions > 4'd8) ? 4'd8 : needed - decisions;
    assign take_mask = 8'((9'd1 << taken) - 9'd1);
    assign last_vote = (decisions + taken >= needed);

    // majorities at the last vote
    logic [7:0][3:0] ones_next;
    logic [7:0]      majority;

    always_comb begin
        for (int j = 0; j < 8; j++) begin
            ones_next[j] = ones[j] + 4'($countones(decision_bits[j] & take_mask));
            majority[j]  = ({ones_next[j], 1'b0} > {1'b0, needed});
        end
    end

    // the code after this dithering step, within the range
    logic [7:0][5:0] dithered;

    always_comb begin
        for (int j = 0; j < 8; j++) begin
            dithered[j] = code[j];
            if (majority[j] && code[j] != 6'd63) dithered[j] = code[j] + 6'd1;
            if (!majority[j] && code[j] != 6'd0) dithered[j] = code[j] - 6'd1;
        end
    end

    // trims to the slice
    always_comb begin
        for (int j = 0; j < 8; j++) trim[6*j +: 6] = (phase != IDLE && !dithering && phase != FINISHED) ? trial[j] : code[j];
    end

    assign cal  = (phase == SETTLE) || (phase == VOTE);
    assign done = (phase == FINISHED);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase          <= IDLE;
            dithering      <= 1'b0;
            bit_index      <= '0;
            wait_words     <= '0;
            decisions      <= '0;
            dither_count   <= '0;
            code           <= {8{6'd32}};
            trial          <= {8{6'd32}};
            ones           <= '0;
            reversal_count <= '0;
            way            <= '0;
            lowest         <= '0;
            highest        <= '0;
            nulled         <= '0;
        end else if (!run) begin
            phase <= IDLE;
        end else begin
            case (phase)
                IDLE: begin
                    // successive approximation from the middle code
                    dithering    <= 1'b0;
                    bit_index    <= 3'd5;
                    wait_words   <= '0;
                    dither_count <= '0;
                    code         <= '0;
                    trial        <= {8{6'd32}};
                    nulled       <= '0;
                    phase        <= SETTLE;
                end

                SETTLE: begin
                    ones      <= '0;
                    decisions <= '0;
                    if (wait_words + 8'd1 >= settle_words) begin
                        wait_words <= '0;
                        phase      <= VOTE;
                    end else begin
                        wait_words <= wait_words + 8'd1;
                    end
                end

                VOTE: begin
                    ones      <= ones_next;
                    decisions <= decisions + taken;
                    if (last_vote) begin
                        phase <= SETTLE;
                        if (!dithering) begin
                            // keep the trial bit after a majority of ones
                            for (int j = 0; j < 8; j++) begin
                                if (majority[j]) code[j] <= trial[j];
                                if (bit_index != 3'd0)
                                    trial[j] <= (majority[j] ? trial[j] : code[j]) | (6'd1 << (bit_index - 3'd1));
                            end
                            if (bit_index == 3'd0) begin
                                dithering      <= 1'b1;
                                reversal_count <= '0;
                                way            <= '0;
                                for (int j = 0; j < 8; j++) begin
                                    lowest[j]  <= majority[j] ? trial[j] : code[j];
                                    highest[j] <= majority[j] ? trial[j] : code[j];
                                end
                            end else begin
                                bit_index <= bit_index - 3'd1;
                            end
                        end else begin
                            // one code up after ones, down after zeros, within the range
                            for (int j = 0; j < 8; j++) begin
                                if (!nulled[j]) begin
                                    code[j] <= dithered[j];
                                    if (dithered[j] < lowest[j])  lowest[j]  <= dithered[j];
                                    if (dithered[j] > highest[j]) highest[j] <= dithered[j];
                                    way[j] <= majority[j] ? 2'b01 : 2'b10;
                                    if ((way[j] == 2'b01 && !majority[j]) || (way[j] == 2'b10 && majority[j]))
                                        reversal_count[j] <= reversal_count[j] + 4'd1;
                                end
                            end
                            if (dither_count + 4'd1 >= dither_steps) begin
                                // Round end: a sampler that reversed enough is nulled and
                                // goes to the middle of the codes it dithered over, the
                                // last code being one end of them.
                                dither_count   <= '0;
                                reversal_count <= '0;
                                way            <= '0;
                                for (int j = 0; j < 8; j++) begin
                                    if (!nulled[j] && reversal_count_next(j) >= reversals) begin
                                        nulled[j] <= 1'b1;
                                        code[j]   <= 6'((7'(lower(j)) + 7'(upper(j))) >> 1);
                                    end
                                    lowest[j]  <= dithered[j];
                                    highest[j] <= dithered[j];
                                end
                                if ((nulled | nulled_now()) == 8'hFF) phase <= FINISHED;
                            end else begin
                                dither_count <= dither_count + 4'd1;
                            end
                        end
                    end
                end

                FINISHED: ;

                default: phase <= IDLE;
            endcase
        end
    end

    // reversals of sampler j including this step's
    function automatic logic [3:0] reversal_count_next(int j);
        logic reversed;
        reversed = (way[j] == 2'b01 && !majority[j]) || (way[j] == 2'b10 && majority[j]);
        return reversal_count[j] + (reversed ? 4'd1 : 4'd0);
    endfunction

    // the codes dithered over this round, this step's included
    function automatic logic [5:0] lower(int j);
        return (dithered[j] < lowest[j]) ? dithered[j] : lowest[j];
    endfunction

    function automatic logic [5:0] upper(int j);
        return (dithered[j] > highest[j]) ? dithered[j] : highest[j];
    endfunction

    // samplers that reach their reversals at this step
    function automatic logic [7:0] nulled_now();
        logic [7:0] mask;
        for (int j = 0; j < 8; j++) mask[j] = (reversal_count_next(j) >= reversals);
        return mask;
    endfunction

endmodule
