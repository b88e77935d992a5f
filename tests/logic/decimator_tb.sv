// ============================================================================
// decimator_tb.sv  Known answers and CDS sign of the decimator
// ============================================================================

`timescale 1ns / 1ps

module decimator_tb;

    import logic_reference::*;

    logic               clk     = 1'b0;

    logic               ph2     = 1'b0;
    logic               reset_n = 1'b0;
    logic               clear   = 1'b0;
    logic               enable  = 1'b0;
    logic               sign    = 1'b0;
    logic               load    = 1'b0;
    logic               bits_q  = 1'b0;
    logic               d       = 1'b1;
    logic signed [17:0] a3;
    logic        [9:0]  code;
    logic               bitout;

    int checks   = 0;
    int failures = 0;
    int unknowns = 0;
    int seed     = 7;

    decimator dut (.*);

    always #50 clk = !clk;

    // PH2 of the clock generator, CLK inverted and 4 ns late
    always @(clk) ph2 <= #4 !clk;

    `include "decimator_rows.svh"

    task automatic expect_row(input string what, input bit [63:0] reset_bits,
                              input bit [63:0] signal_bits, input int want);
        run_row(reset_bits, signal_bits, 1'b1);
        expect_known(what);
        expect_value({what, ", A3"}, a3, want);
        expect_value({what, ", CODE"}, code, expected_code(want));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    bit [63:0] first_bit;
    bit [63:0] last_bit;
    bit [63:0] stream;
    bit [63:0] other;

    initial begin
        first_bit = 64'd1;
        last_bit  = 64'd1 << 63;

        #120 reset_n = 1'b1;
        next_cycle();

        // Known answers
        expect_row("single b = 1 at j = 0", '0, first_bit, 4352);
        expect_row("single b = 1 at j = 63", '0, last_bit, 5);
        expect_row("64 ones", '0, '1, 97760);
        expect_row("64 ones in the reset conversion", '1, '0, -97760);
        expect_row("reset b = 1 at j = 0", first_bit, '0, -4352);

        // Every weight alone
        for (int j = 0; j < CONVERSION_BITS; j++)
            expect_row($sformatf("single b = 1 at j = %0d", j), '0, 64'd1 << j, weight(j));

        // CDS sign, equal streams cancel
        expect_row("equal streams of ones", '1, '1, 0);
        for (int n = 0; n < 20; n++) begin
            stream = {$random(seed), $random(seed)};
            expect_row($sformatf("equal random streams %0d", n), stream, stream, 0);
        end

        // Unequal streams against their weight sums
        for (int n = 0; n < 20; n++) begin
            stream = {$random(seed), $random(seed)};
            other  = {$random(seed), $random(seed)};
            expect_row($sformatf("random streams %0d", n), stream, other,
                       conversion_sum(other) - conversion_sum(stream));
        end

        if (failures == 0)
            $display("PASS: decimator known answers and CDS sign (%0d checks)", checks);
        else
            $display("FAIL: decimator known answers and CDS sign (%0d of %0d checks failed)",
                     failures, checks);
        $display("tally failures=%0d unknown=%0d", failures, unknowns);
        if (failures != 0)
            $fatal(1, "decimator_tb failed");
        $finish;
    end

endmodule
