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

    // window length: at least the latency and one word of votes
    logic [4:0] period;

    always_comb begin
        if ({1'b0, update_words} > {1'b0, latency_words}) period = {1'b0, update_words};
        else                                               period = {1'b0, latency_words} + 5'd1;
    end

    // word clocks since the last update
    logic [4:0] age;
    logic       last_word;

    assign last_word = (age + 5'd1 >= period);

    // votes that saw the last step
    logic signed [15:0] sum_balance;
    logic [15:0]        sum_votes;
    logic               counting;
    logic signed [15:0] window_balance;
    logic [15:0]        window_votes;

    assign counting = ({1'b0, latency_words} <= age);
    assign window_balance = sum_balance + (counting ? $signed({10'd0, early}) - $signed({10'd0, late}) : 16'sd0);
    assign window_votes   = sum_votes + (counting ? {10'd0, early} + {10'd0, late} : 16'd0);

    // loop direction: proportional sign and the integral's carry
    logic signed [1:0]  sign;
    logic signed [17:0] integral;
    logic signed [17:0] integral_next;
    logic signed [17:0] limit;
    logic signed [17:0] fraction;
    logic signed [17:0] fraction_sum;
    logic signed [17:0] fraction_next;
    logic signed [1:0]  carry;
    logic signed [2:0]  step;

    assign sign  = (window_balance > 0) ? 2'sd1 : (window_balance < 0) ? -2'sd1 : 2'sd0;
    assign limit = 18'sd1 <<< integral_shift;

    always_comb begin
        integral_next = integral + 18'(sign);
        if (integral_next > limit)  integral_next = limit;
        if (integral_next < -limit) integral_next = -limit;
    end

    // The integral adds integral / 2^shift codes a window: the fraction
    // carries it, one code at a time.
    assign fraction_sum = fraction + integral_next;

    always_comb begin
        if (fraction_sum >= limit) begin
            carry         = 2'sd1;
            fraction_next = fraction_sum - limit;
        end else if (fraction_sum <= -limit) begin
            carry         = -2'sd1;
            fraction_next = fraction_sum + limit;
        end else begin
            carry         = 2'sd0;
            fraction_next = fraction_sum;
        end
    end

    always_comb begin
        step = 3'(sign) + 3'(carry);
        if (step > 3'sd1)  step = 3'sd1;
        if (step < -3'sd1) step = -3'sd1;
    end

    // mean of the code, six fraction bits, modulo 64 codes
    logic [11:0]        mean;
    logic signed [11:0] mean_error;
    logic [5:0]         code_next;

    assign code_next  = code + 6'(step);
    assign mean_error = $signed({code_next, 6'd0} - mean);
    assign mean_code  = 6'((mean + 12'd32) >> 6);

    // Lock: the code stays within one code of the mean. A code that leaves
    // it restarts the mean there, so a ramp never locks.
    logic signed [5:0] distance;
    logic [3:0]        run_updates;

    assign distance = $signed(code_next - mean_code);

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
        end else if (freeze) begin
            // Set the code to the mean once, then hold it: the mean sits in
            // the middle of the dither, the last code at one end of it.
            if (!frozen) code <= mean_code;
            frozen <= 1'b1;
            locked <= 1'b0;
            age    <= '0;
        end else if (last_word) begin
            age         <= '0;
            sum_balance <= '0;
            sum_votes   <= '0;
            balance     <= window_balance;
            votes       <= window_votes;
            if (window_votes < {8'd0, min_votes}) begin
                // too few transitions: no step, no lock
                no_transitions <= 1'b1;
                run_updates    <= '0;
                locked         <= 1'b0;
            end else begin
                no_transitions <= 1'b0;
                integral       <= integral_next;
                fraction       <= fraction_next;
                code           <= code_next;
                if (distance >= -6'sd1 && distance <= 6'sd1) begin
                    mean <= mean + 12'(mean_error >>> 3);
                    if (run_updates != 4'hF) run_updates <= run_updates + 4'd1;
                    if (run_updates + 4'd1 >= lock_updates) locked <= 1'b1;
                end else begin
                    mean        <= {code_next, 6'd0};
                    run_updates <= '0;
                    locked      <= 1'b0;
                end
            end
        end else begin
            age         <= age + 5'd1;
            sum_balance <= window_balance;
            sum_votes   <= window_votes;
        end
    end

endmodule
