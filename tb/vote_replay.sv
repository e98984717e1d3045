// Vote replay bench

`timescale 1ps / 1ps

module vote_replay;

    localparam int MAX_VALUES = 1 << 16;

    logic        ck2 = 1'b0;
    logic        wclk = 1'b0;
    logic        ck2_rst_n = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] rx = '0;
    logic [31:0] data_word;
    logic [31:0] edge_word;
    logic [5:0]  early;
    logic [5:0]  late;

    deser deserialiser (
        .ck2       (ck2),
        .ck2_rst_n (ck2_rst_n),
        .wclk      (wclk),
        .rst_n     (rst_n),
        .rx        (rx),
        .data_word (data_word),
        .edge_word (edge_word)
    );

    bbpd phase_detector (
        .clk       (wclk),
        .rst_n     (rst_n),
        .data_word (data_word),
        .edge_word (edge_word),
        .early     (early),
        .late      (late)
    );

    // clocks: ck2 2 GHz, wclk ck2 / 4 rising with every fourth ck2 rise
    integer rising = 0;

    always #250 begin
        ck2 = ~ck2;
        if (ck2) begin
            if (rising % 4 == 0) wclk = 1'b1;
            if (rising % 4 == 2) wclk = 1'b0;
            rising = rising + 1;
        end
    end

    // Value k is on rx for ck2 rising edge FIRST + k, a wclk edge at k = 0,
    // so word w is values 4w to 4w + 3 and its counts follow two wclk edges on.
    localparam int RELEASE = 10;
    localparam int FIRST = 12;

    // wider than rx, so that a value of more than four digits is refused
    logic [31:0] values [0:MAX_VALUES-1];
    string       rx_path;
    string       out_path;
    integer      count = 0;
    integer      words = 0;
    integer      next;
    integer      file;
    integer      out;

    // rx launched after the falling edge
    always @(negedge ck2) begin
        next = rising - FIRST;
        rx = (next >= 0 && next < count) ? values[next][15:0] : 16'h0000;
    end

    initial begin
        // plusargs
        if (!$value$plusargs("rx=%s", rx_path)) $fatal(1, "vote replay: no +rx=FILE");
        if (!$value$plusargs("count=%d", count)) $fatal(1, "vote replay: no +count=N");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "vote replay: no +out=FILE");
        if (count < 4 || count % 4 != 0 || count > MAX_VALUES - 1)
            $fatal(1, "vote replay: count %0d is not whole words of at most %0d values", count, MAX_VALUES - 1);
        words = count / 4;

        // Exactly count values: $readmemh leaves the rest unknown (and warns
        // of it), so the value after the last must stay unknown.
        file = $fopen(rx_path, "r");
        if (file == 0) $fatal(1, "vote replay: cannot read %s", rx_path);
        $fclose(file);
        $readmemh(rx_path, values);
        for (int k = 0; k < count; k++) begin
            if ($isunknown(values[k])) $fatal(1, "vote replay: %s holds no value %0d of %0d", rx_path, k, count);
            if (values[k] > 32'h0000ffff)
                $fatal(1, "vote replay: value %0d of %s is not 16 bits: %0h", k, rx_path, values[k]);
        end
        if (!$isunknown(values[count])) $fatal(1, "vote replay: %s holds more than %0d values", rx_path, count);
        $display("vote replay: %0d rx values, %0d words from %s", count, words, rx_path);

        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "vote replay: cannot write %s", out_path);

        // resets released between ck2 edges
        wait (rising == RELEASE);
        @(negedge ck2);
        ck2_rst_n = 1'b1;
        rst_n = 1'b1;

        // counts of word w, read a half cycle after the wclk edge that registers them
        for (int w = 0; w < words; w++) begin
            wait (rising == FIRST + 4 * (w + 2) + 1);
            @(negedge ck2);
            if ($isunknown({early, late})) $fatal(1, "vote replay: unknown counts in word %0d", w);
            $fdisplay(out, "%0d %0d %0d", w, early, late);
        end
        $fclose(out);
        $display("vote replay: %0d words written to %s", words, out_path);
        $finish;
    end

endmodule
