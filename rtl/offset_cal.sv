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
    logic [3:0] remaining;
    logic [3:0] dither_count;

    logic [7:0][5:0] code;
    logic [7:0][5:0] trial;
    logic [7:0][5:0] kept;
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

    // decisions a step, registered from the setting
    logic [3:0] needed;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) needed <= 4'd1;
        else        needed <= (votes == 4'd0) ? 4'd1 : votes;
    end

    // The decisions still needed, at most eight a word. The mask of those
    // taken from the next word is registered with the count, off the word's
    // path to the majority.
    logic [3:0] taken;
    logic [3:0] remaining_next;
    logic [3:0] taken_next;
    logic [7:0] take_mask;
    logic [7:0] take_mask_next;
    logic       last_vote;

    assign taken          = (remaining > 4'd8) ? 4'd8 : remaining;
    assign last_vote      = (remaining <= 4'd8);
    assign remaining_next = (phase == VOTE) ? remaining - taken : needed;
    assign taken_next     = (remaining_next > 4'd8) ? 4'd8 : remaining_next;
    assign take_mask_next = 8'((9'd1 << taken_next) - 9'd1);

    // majorities at the last vote
    logic [7:0][3:0] ones_next;
    logic [7:0]      majority;

    always_comb begin
        for (int j = 0; j < 8; j++) begin
            ones_next[j] = ones[j] + 4'($countones(decision_bits[j] & take_mask));
            majority[j]  = ({ones_next[j], 1'b0} > {1'b0, needed});
        end
    end

    // Each sampler's dithering step is worked out for a majority of zeros
    // (index 0) and of ones (1) from the registers alone, and the majority
    // only selects: it arrives last, from the word.
    logic [1:0][7:0][5:0] dithered_after;
    logic [1:0][7:0][5:0] lower_after;
    logic [1:0][7:0][5:0] upper_after;
    logic [1:0][7:0][5:0] middle_after;
    logic [1:0][7:0][3:0] reversals_after;
    logic [1:0][7:0]      nulled_after;

    always_comb begin
        for (int j = 0; j < 8; j++) begin
            // the code after the step, within the range
            dithered_after[1][j] = (code[j] != 6'd63) ? code[j] + 6'd1 : code[j];
            dithered_after[0][j] = (code[j] != 6'd0)  ? code[j] - 6'd1 : code[j];

            for (int m = 0; m < 2; m++) begin
                // the codes dithered over this round, this step's included
                lower_after[m][j]  = (dithered_after[m][j] < lowest[j])  ? dithered_after[m][j] : lowest[j];
                upper_after[m][j]  = (dithered_after[m][j] > highest[j]) ? dithered_after[m][j] : highest[j];
                middle_after[m][j] = 6'((7'(lower_after[m][j]) + 7'(upper_after[m][j])) >> 1);
            end

            // reversals including this step's
            reversals_after[1][j] = reversal_count[j] + ((way[j] == 2'b10) ? 4'd1 : 4'd0);
            reversals_after[0][j] = reversal_count[j] + ((way[j] == 2'b01) ? 4'd1 : 4'd0);
            nulled_after[1][j]    = (reversals_after[1][j] >= reversals);
            nulled_after[0][j]    = (reversals_after[0][j] >= reversals);
        end
    end

    // the step the majority picks
    logic [7:0][5:0] dithered;
    logic [7:0][5:0] lower;
    logic [7:0][5:0] upper;
    logic [7:0][5:0] middle;
    logic [7:0][3:0] reversal_count_next;
    logic [7:0]      nulled_now;

    always_comb begin
        for (int j = 0; j < 8; j++) begin
            dithered[j]            = dithered_after[majority[j]][j];
            lower[j]               = lower_after[majority[j]][j];
            upper[j]               = upper_after[majority[j]][j];
            middle[j]              = middle_after[majority[j]][j];
            reversal_count_next[j] = reversals_after[majority[j]][j];
            nulled_now[j]          = nulled_after[majority[j]][j];
        end
    end

    // Trims to the slice: the search's trial and dithering codes while it
    // runs, else the kept trims. A sampler's trim is kept only once it has
    // nulled, so an abort or a time-out leaves the trims it had before (J4).
    always_comb begin
        for (int j = 0; j < 8; j++)
            trim[6*j +: 6] = !cal ? kept[j] : dithering ? code[j] : trial[j];
    end

    assign cal  = (phase == SETTLE) || (phase == VOTE);
    assign done = (phase == FINISHED);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase          <= IDLE;
            dithering      <= 1'b0;
            bit_index      <= '0;
            wait_words     <= '0;
            remaining      <= '0;
            take_mask      <= '0;
            dither_count   <= '0;
            code           <= {8{6'd32}};
            trial          <= {8{6'd32}};
            kept           <= {8{6'd32}};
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
                    remaining <= remaining_next;
                    take_mask <= take_mask_next;
                    if (wait_words + 8'd1 >= settle_words) begin
                        wait_words <= '0;
                        phase      <= VOTE;
                    end else begin
                        wait_words <= wait_words + 8'd1;
                    end
                end

                VOTE: begin
                    ones      <= ones_next;
                    remaining <= remaining_next;
                    take_mask <= take_mask_next;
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
                                    lowest[j]         <= lower[j];
                                    highest[j]        <= upper[j];
                                    way[j]            <= majority[j] ? 2'b01 : 2'b10;
                                    reversal_count[j] <= reversal_count_next[j];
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
                                    if (!nulled[j] && nulled_now[j]) begin
                                        nulled[j] <= 1'b1;
                                        code[j]   <= middle[j];
                                        kept[j]   <= middle[j];
                                    end
                                    lowest[j]  <= dithered[j];
                                    highest[j] <= dithered[j];
                                end
                                if ((nulled | nulled_now) == 8'hFF) phase <= FINISHED;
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

endmodule
