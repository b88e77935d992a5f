// ============================================================================
// reset_tb.sv  Known outputs after RESET_N from unknown registers
// ============================================================================

`timescale 1ns / 1ps

module reset_tb;

    logic               clk     = 1'b0;

    logic               ph2     = 1'b0;
    logic               reset_n = 1'b1;
    logic               start   = 1'b0;
    logic               test    = 1'b0;
    logic               bits    = 1'b0;
    logic               d       = 1'b0;
    logic               rst;
    logic               rst_n;
    logic               force_d;
    logic               tsel;
    logic               valid;
    logic               bitout;
    logic        [9:0]  code;
    logic signed [17:0] a3;

    int checks   = 0;
    int failures = 0;
    int unknowns = 0;
    int seed     = 5;

    column_logic dut (.*);

    always #50 clk = !clk;

    // PH2 of the clock generator, CLK inverted and 4 ns late
    always @(clk) ph2 <= #4 !clk;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    // $isunknown on a concatenation is read as true inside an if by Icarus 13,
    // so the reduction XOR is used instead.
    function automatic bit outputs_unknown;
        return (^{rst, rst_n, force_d, tsel, valid, bitout, code, a3}) === 1'bx;
    endfunction

    task automatic expect_known(input string when);
        checks++;
        if (outputs_unknown()) begin
            failures++;
            unknowns++;
            if (unknowns <= 20)
                $display("  %0d ns, %s: unknown output", $time, when);
        end
    endtask

    // Idle levels under RESET_N: integrators in reset, no preset, no VALID,
    // and every register cleared.
    task automatic expect_idle(input string when);
        checks++;
        if ({rst, rst_n, force_d, tsel, valid, bitout, code, a3} !== {1'b1, 33'd0}) begin
            failures++;
            $display("  %0d ns, %s: rst %b force %b tsel %b valid %b bitout %b code %b a3 %b",
                     $time, when, rst, force_d, tsel, valid, bitout, code, a3);
        end
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
        #20;
    endtask

    // Every output is checked late in each half cycle over the given count
    task automatic watch_cycles(input string when, input int count);
        repeat (count) begin
            @(posedge clk);
            #40 expect_known(when);
            @(negedge clk);
            #40 expect_known(when);
        end
    endtask

    always @(posedge clk) begin
        #10;
        d = $random(seed);
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        // Registers start unknown, and clocking alone must not clear them
        wait_cycles(2);
        checks++;
        if (!outputs_unknown()) begin
            failures++;
            $display("  outputs known before any reset, so the test proves nothing");
        end

        // Asserted between edges, so the clear must be asynchronous
        #13 reset_n = 1'b0;
        #1 expect_known("1 ns into RESET_N");
        expect_idle("1 ns into RESET_N");
        watch_cycles("under RESET_N", 3);
        expect_idle("under RESET_N");

        @(posedge clk);
        #20 reset_n = 1'b1;
        watch_cycles("idle after RESET_N", 4);
        expect_idle("idle after RESET_N");

        // A full row with TEST and BITS set
        test  = 1'b1;
        bits  = 1'b1;
        start = 1'b1;
        wait_cycles(1);
        start = 1'b0;
        test  = 1'b0;
        bits  = 1'b0;
        watch_cycles("in a row", 150);

        // RESET_N in the middle of a conversion
        test  = 1'b1;
        bits  = 1'b1;
        start = 1'b1;
        wait_cycles(1);
        start = 1'b0;
        wait_cycles(100);
        #7 reset_n = 1'b0;
        #1 expect_idle("1 ns into RESET_N in a row");
        watch_cycles("under RESET_N in a row", 2);
        @(posedge clk);
        #20 reset_n = 1'b1;
        watch_cycles("idle after the second RESET_N", 150);
        expect_idle("idle after the second RESET_N");

        if (failures == 0)
            $display("PASS: reset from unknown registers (%0d checks)", checks);
        else
            $display("FAIL: reset from unknown registers (%0d of %0d checks failed)",
                     failures, checks);
        $display("tally failures=%0d unknown=%0d", failures, unknowns);
        if (failures != 0)
            $fatal(1, "reset_tb failed");
        $finish;
    end

endmodule
