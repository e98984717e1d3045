// Clock recovery loop, second order

module cdr_loop (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       freeze,
    input  logic [5:0] early,
    input  logic [5:0] late,
    input  logic [3:0] update_words,
    input  logic [3:0] latency_words,
    input  logic [3:0] integral_shift,
    input  logic [3:0] lock_updates,
    input  logic [7:0] min_votes,
    output logic [5:0] code,
    output logic [5:0] mean_code,
    output logic       locked,
    output logic       no_transitions,
    output logic [15:0] balance,
    output logic [15:0] votes
);

    // decoded settings
    logic [4:0]         period;
    logic signed [17:0] limit;
    logic signed [17:0] limit_low;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            period    <= 5'd1;
            limit     <= 18'sd1;
            limit_low <= -18'sd1;
        end else begin
            // window length: at least the latency and one word of votes
            if ({1'b0, update_words} > {1'b0, latency_words}) period <= {1'b0, update_words};
            else                                               period <= {1'b0, latency_words} + 5'd1;
            limit     <= 18'sd1 <<< integral_shift;
            limit_low <= -(18'sd1 <<< integral_shift);
        end
    end

    // word clocks since the last update
    logic [4:0] age;
    logic       last_word;

    // The update runs in five stages, one a word clock, after the window's
    // last word. The age goes on through them, but no votes are summed.
    logic [4:0] flight;
    logic       updating;

    assign updating  = |flight;
    assign last_word = !updating && (age + 5'd1 >= period);

    // votes that saw the last step
    logic signed [15:0] sum_balance;
    logic [15:0]        sum_votes;
    logic               counting;
    logic signed [15:0] window_balance;
    logic [15:0]        window_votes;

    assign counting = !updating && ({1'b0, latency_words} <= age);
    assign window_balance = counting ? sum_balance + ($signed({10'd0, early}) - $signed({10'd0, late})) : sum_balance;
    assign window_votes   = counting ? sum_votes + ({10'd0, early} + {10'd0, late}) : sum_votes;

    // the window's balance and votes, registered at its last word
    logic signed [15:0] window_balance_r;
    logic [15:0]        window_votes_r;

    // stage 1: loop direction and the integral's sum
    logic signed [1:0]  sign;
    logic signed [17:0] integral;
    logic signed [17:0] integral_sum;
    logic signed [1:0]  sign_r;
    logic signed [17:0] integral_sum_r;
    logic               enough_r;

    // the integral one count either way, ready before the sign
    logic signed [17:0] integral_up;
    logic signed [17:0] integral_down;

    assign integral_up   = integral + 18'sd1;
    assign integral_down = integral - 18'sd1;

    assign sign = (window_balance_r > 0) ? 2'sd1 : (window_balance_r < 0) ? -2'sd1 : 2'sd0;
    assign integral_sum = (sign > 2'sd0) ? integral_up : (sign < 2'sd0) ? integral_down : integral;

    // stage 2: the integral clamped
    logic signed [17:0] integral_next;
    logic signed [17:0] integral_next_r;

    always_comb begin
        if (integral_sum_r > limit)          integral_next = limit;
        else if (integral_sum_r < limit_low) integral_next = limit_low;
        else                                 integral_next = integral_sum_r;
    end

    // stage 3: the fraction's sum. The integral adds integral / 2^shift
    // codes a window: the fraction carries it, one code at a time.
    logic signed [17:0] fraction;
    logic signed [17:0] fraction_sum;
    logic signed [17:0] fraction_sum_r;

    assign fraction_sum = fraction + integral_next_r;

    // stage 4: the carry, the step and the next code
    logic signed [17:0] fraction_next;
    logic signed [1:0]  carry;
    logic signed [2:0]  step;
    logic [5:0]         code_next;
    logic signed [17:0] fraction_next_r;
    logic [5:0]         code_next_r;

    always_comb begin
        if (fraction_sum_r >= limit) begin
            carry         = 2'sd1;
            fraction_next = fraction_sum_r - limit;
        end else if (fraction_sum_r <= limit_low) begin
            carry         = -2'sd1;
            fraction_next = fraction_sum_r + limit;
        end else begin
            carry         = 2'sd0;
            fraction_next = fraction_sum_r;
        end
    end

    always_comb begin
        step = 3'(sign_r) + 3'(carry);
        if (step > 3'sd1)  step = 3'sd1;
        if (step < -3'sd1) step = -3'sd1;
    end

    // the code one step either way, ready before the carry
    logic [5:0] code_up;
    logic [5:0] code_down;

    assign code_up   = code + 6'd1;
    assign code_down = code - 6'd1;
    assign code_next = (step > 3'sd0) ? code_up : (step < 3'sd0) ? code_down : code;

    // stage 5, the update: mean of the code, six fraction bits, modulo 64 codes
    logic [11:0]        mean;
    logic signed [11:0] mean_error;

    assign mean_error = $signed({code_next_r, 6'd0} - mean);
    assign mean_code  = 6'((mean + 12'd32) >> 6);

    // Lock: the code stays within two codes of the mean. A code that leaves
    // restarts the mean there, so a ramp never locks; a restart at one end
    // of the +-1 dither keeps the other end within the window (J1).
    logic signed [5:0] distance;
    logic [3:0]        run_updates;

    assign distance = $signed(code_next_r - mean_code);

    // update stages
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_balance_r <= '0;
            window_votes_r   <= '0;
            sign_r           <= '0;
            integral_sum_r   <= '0;
            enough_r         <= 1'b0;
            integral_next_r  <= '0;
            fraction_sum_r   <= '0;
            fraction_next_r  <= '0;
            code_next_r      <= '0;
        end else begin
            if (last_word) begin
                window_balance_r <= window_balance;
                window_votes_r   <= window_votes;
            end
            if (flight[0]) begin
                sign_r         <= sign;
                integral_sum_r <= integral_sum;
                enough_r       <= (window_votes_r >= {8'd0, min_votes});
            end
            if (flight[1]) integral_next_r <= integral_next;
            if (flight[2]) fraction_sum_r  <= fraction_sum;
            if (flight[3]) begin
                fraction_next_r <= fraction_next;
                code_next_r     <= code_next;
            end
        end
    end

    // loop
    logic frozen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            age            <= '0;
            sum_balance    <= '0;
            sum_votes      <= '0;
            integral       <= '0;
            fraction       <= '0;
            code           <= '0;
            mean           <= '0;
            run_updates    <= '0;
            locked         <= 1'b0;
            frozen         <= 1'b0;
            no_transitions <= 1'b0;
            balance        <= '0;
            votes          <= '0;
            flight         <= '0;
        end else if (!run) begin
            age            <= '0;
            sum_balance    <= '0;
            sum_votes      <= '0;
            integral       <= '0;
            fraction       <= '0;
            mean           <= {code, 6'd0};
            run_updates    <= '0;
            locked         <= 1'b0;
            frozen         <= 1'b0;
            no_transitions <= 1'b0;
            flight         <= '0;
        end else if (freeze) begin
            // Set the code to the mean once, then hold it: the mean sits in
            // the middle of the dither, the last code at one end of it. An
            // update in flight and the window's votes are dropped; the lock
            // flag holds, so a loop let go again after training is still
            // locked.
            if (!frozen) code <= mean_code;
            frozen      <= 1'b1;
            age         <= '0;
            flight      <= '0;
            sum_balance <= '0;
            sum_votes   <= '0;
        end else begin
            frozen <= 1'b0;
            flight <= {flight[3:0], last_word};
            age    <= flight[4] ? 5'd0 : age + 5'd1;

            // votes of the window, cleared when the update takes them
            if (last_word) begin
                sum_balance <= '0;
                sum_votes   <= '0;
            end else begin
                sum_balance <= window_balance;
                sum_votes   <= window_votes;
            end

            // the update's last stage; the next window starts with the code
            if (flight[4]) begin
                balance <= window_balance_r;
                votes   <= window_votes_r;
                if (!enough_r) begin
                    // too few transitions: no step, no lock
                    no_transitions <= 1'b1;
                    run_updates    <= '0;
                    locked         <= 1'b0;
                end else begin
                    no_transitions <= 1'b0;
                    integral       <= integral_next_r;
                    fraction       <= fraction_next_r;
                    code           <= code_next_r;
                    if (distance >= -6'sd2 && distance <= 6'sd2) begin
                        mean <= mean + 12'(mean_error >>> 3);
                        if (run_updates != 4'hF) run_updates <= run_updates + 4'd1;
                        if (run_updates + 4'd1 >= lock_updates) locked <= 1'b1;
                    end else begin
                        mean        <= {code_next_r, 6'd0};
                        run_updates <= '0;
                        locked      <= 1'b0;
                    end
                end
            end
        end
    end

endmodule
