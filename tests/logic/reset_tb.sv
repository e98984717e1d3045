// Reset test bench

`timescale 1ps / 1ps

module reset_tb;

    logic        ck2 = 1'b0;
    logic        wclk = 1'b0;
    logic        pclk = 1'b0;
    logic        rst_n = 1'b1;
    logic        presetn = 1'b1;
    logic [15:0] rx = 16'h0000;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = 8'h00;
    logic [31:0] pwdata = 32'h0;
    logic [3:0]  pstrb = 4'h0;
    logic [2:0]  pprot = 3'h0;

    wire        cal;
    wire [5:0]  pi_code;
    wire [3:0]  dtap;
    wire [3:0]  etap;
    wire [47:0] trim;
    wire        pready;
    wire        pslverr;
    wire [31:0] prdata;

    sieslice_logic dut (.*);

    // every output bit, in one vector
    wire [95:0] outputs = {cal, pi_code, dtap, etap, trim, pready, pslverr, prdata};

    integer failures = 0;
    integer checks = 0;

    task automatic check(input string when);
        checks = checks + 1;
        if ($isunknown(outputs)) begin
            failures = failures + 1;
            if (failures <= 5) $display("unknown output %s at %0t ps: cal=%b pi_code=%b dtap=%b etap=%b trim=%b pready=%b pslverr=%b prdata=%b",
                     when, $time, cal, pi_code, dtap, etap, trim, pready, pslverr, prdata);
        end
    endtask

    // clocks: ck2 2 GHz, wclk ck2 / 4 on a shared rising edge, pclk 100 MHz
    logic running = 1'b0;
    integer half = 0;

    always #250 if (running) begin
        ck2 = ~ck2;
        if (ck2) half = (half + 1) % 4;
        if (ck2 && half == 0) wclk = 1'b1;
        if (ck2 && half == 2) wclk = 1'b0;
    end

    always #5000 if (running) pclk = ~pclk;

    // a changing pattern on the slice's outputs
    always @(negedge ck2) rx = {rx[14:0], rx[15] ^ rx[13] ^ 1'b1};

    initial begin
        $display("reset test: every output of sieslice_logic is 0 or 1 after an asynchronous reset");

        // reset with no clock: outputs known at once
        #1000;
        rst_n = 1'b0;
        presetn = 1'b0;
        #1000;
        check("in reset, no clock");
        $display("in reset with no clock: checked");

        // clocks running in reset
        running = 1'b1;
        repeat (200) begin
            #250;
            check("in reset, clocks running");
        end
        $display("in reset with clocks running: checked");

        // release and run
        rst_n = 1'b1;
        presetn = 1'b1;
        repeat (4000) begin
            #250;
            check("after release");
        end
        $display("after release, 1 us of clocks: checked");

        // a second asynchronous reset between edges
        #120;
        rst_n = 1'b0;
        presetn = 1'b0;
        #10;
        check("second reset, between edges");
        repeat (100) begin
            #250;
            check("second reset");
        end
        $display("second reset between clock edges: checked");

        if (failures == 0) $display("RESET PASS: %0d checks, no unknown output", checks);
        else $display("RESET FAIL: %0d of %0d checks saw an unknown output", failures, checks);
        if (failures != 0) $fatal(1, "unknown outputs");
        $finish;
    end

endmodule
