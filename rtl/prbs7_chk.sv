// PRBS7 checker

module prbs7_chk (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] data_word,
    input  logic        hold,
    input  logic        clear,
    input  logic        restart,
    input  logic [7:0]  lock_words,
    output logic        locked,
    output logic        settled,
    output logic        word_error,
    output logic [5:0]  error_bits,
    output logic [3:0]  sampler_error,
    output logic [15:0] bit_errors,
    output logic [15:0] word_errors
);

    // last seven bits of the word before, received and expected
    logic [6:0] last_data;
    logic [6:0] last_expected;

    // Self-synchronising syndrome of x^7 + x^6 + 1: bit n is bit n-6 xor n-7
    logic [38:0] received;
    logic [31:0] syndrome;

    assign received = {data_word, last_data};

    always_comb begin
        for (int i = 0; i < 32; i++) syndrome[i] = received[i+7] ^ received[i+1] ^ received[i];
    end

    // free-running sequence from the expected history
    logic [38:0] expected;

    always_comb begin
        expected = {32'd0, last_expected};
        for (int i = 7; i < 39; i++) expected[i] = expected[i-6] ^ expected[i-7];
    end

    // All-zeros is a fixed point of the syndrome: a word with no
    // transition counts as an error everywhere.
    logic        flat;
    logic [31:0] errors;

    assign flat = (data_word == '0) || (data_word == '1);

    always_comb begin
        if (flat)        errors = '1;
        else if (locked) errors = data_word ^ expected[38:7];
        else             errors = syndrome;
    end

    // errors by data sampler: bit i was decided by D(i mod 4)
    logic [3:0] by_sampler;

    always_comb begin
        by_sampler = '0;
        for (int i = 0; i < 32; i++) by_sampler[i % 4] = by_sampler[i % 4] | errors[i];
    end

    // lock after lock_words clean words; a held lock survives errors
    logic [7:0] clean_words;
    logic [5:0] error_count;
    logic       clean;

    assign error_count = 6'($countones(errors));
    assign clean = (syndrome == '0) && !flat;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_data     <= '0;
            last_expected <= '0;
            clean_words   <= '0;
            locked        <= 1'b0;
        end else begin
            last_data <= data_word[31:25];
            if (!locked) begin
                last_expected <= data_word[31:25];
                if (!clean) clean_words <= '0;
                else if (clean_words != 8'hFF) clean_words <= clean_words + 8'd1;
                if (clean && clean_words + 8'd1 >= lock_words) locked <= 1'b1;
            end else begin
                last_expected <= expected[38:32];
                // A misaligned sequence errs on half the bits: drop the lock
                // on a word with more than a quarter of them wrong.
                if (!hold && (flat || error_count > 6'd8)) begin
                    locked      <= 1'b0;
                    clean_words <= '0;
                end
            end
        end
    end

    // clean words in a row since restart, in lock
    logic [7:0] clean_run;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clean_run <= '0;
            settled   <= 1'b0;
        end else if (restart || !locked || errors != '0) begin
            clean_run <= '0;
            settled   <= 1'b0;
        end else begin
            if (clean_run != 8'hFF) clean_run <= clean_run + 8'd1;
            if (clean_run + 8'd1 >= lock_words) settled <= 1'b1;
        end
    end

    // Word results and saturating counters. The counters add each word's
    // errors one word clock late, so the count and the adder sit in
    // different word clocks.
    logic [5:0] counted_bits;
    logic       counted_word;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word_error    <= 1'b0;
            error_bits    <= '0;
            sampler_error <= '0;
            bit_errors    <= '0;
            word_errors   <= '0;
            counted_bits  <= '0;
            counted_word  <= 1'b0;
        end else begin
            word_error    <= (syndrome != '0) || flat;
            error_bits    <= flat ? 6'd32 : 6'($countones(syndrome));
            sampler_error <= by_sampler;
            if (clear) begin
                bit_errors   <= '0;
                word_errors  <= '0;
                counted_bits <= '0;
                counted_word <= 1'b0;
            end else begin
                counted_bits <= error_count;
                counted_word <= (errors != '0);
                if (17'(bit_errors) + 17'(counted_bits) > 17'hFFFF) bit_errors <= 16'hFFFF;
                else bit_errors <= bit_errors + 16'(counted_bits);
                if (counted_word && word_errors != 16'hFFFF) word_errors <= word_errors + 16'd1;
            end
        end
    end

endmodule
