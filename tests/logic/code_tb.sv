// ============================================================================
// code_tb.sv  Rounding and saturation of CODE
// ============================================================================

`timescale 1ns / 1ps

module code_tb;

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
    int seed     = 11;

    decimator dut (.*);

    always #50 clk = !clk;

    // PH2 of the clock generator, CLK inverted and 4 ns late
    always @(clk) ph2 <= #4 !clk;

    `include "decimator_rows.svh"

    // ------------------------------------------------------------------------
    // Streams for a given A3
    // ------------------------------------------------------------------------

    // One reset bit (or none) is chosen, and the signal conversion takes the
    // largest weights first until the target is met exactly.
    task automatic streams_for(input int target, output bit [63:0] reset_bits,
                               output bit [63:0] signal_bits, output bit found);
        int remainder;
        found = 1'b0;
        for (int r = 64; r >= 0 && !found; r--) begin
            reset_bits  = (r == 64) ? 64'd0 : 64'd1 << r;
            signal_bits = '0;
            remainder   = target + ((r == 64) ? 0 : weight(r));
            for (int j = 0; j < 64; j++)
                if (weight(j) <= remainder) begin
                    signal_bits[j] = 1'b1;
                    remainder -= weight(j);
                end
            found = (remainder == 0);
        end
    endtask

    task automatic expect_code(input int target, input int want);
        bit [63:0] reset_bits;
        bit [63:0] signal_bits;
        bit        found;
        streams_for(target, reset_bits, signal_bits, found);
        checks++;
        if (!found) begin
            failures++;
            $display("  no streams give A3 = %0d", target);
        end else begin
            run_row(reset_bits, signal_bits, 1'b1);
            expect_known($sformatf("A3 = %0d", target));
            expect_value("A3", a3, target);
            expect_value($sformatf("CODE at A3 = %0d", target), code, want);
        end
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    int held;

    initial begin
        #120 reset_n = 1'b1;
        next_cycle();

        // Rounding to nearest, halves up
        expect_code(0, 0);
        expect_code(31, 0);
        expect_code(32, 1);
        expect_code(95, 1);
        expect_code(96, 2);
        expect_code(97, 2);
        expect_code(30429, 475);
        expect_code(56594, 884);

        // Negative A3 reads 0
        expect_code(-1, 0);
        expect_code(-32, 0);
        expect_code(-33, 0);
        expect_code(-4352, 0);
        expect_code(-4347, 0);

        // Top of the range and above
        expect_code(65439, 1022);
        expect_code(65440, 1023);
        expect_code(65472, 1023);
        expect_code(65503, 1023);
        expect_code(65504, 1023);
        expect_code(65535, 1023);
        expect_code(65536, 1023);
        expect_code(97760, 1023);

        // CODE holds without a load
        expect_code(4352, 68);
        held = code;
        run_row('0, 64'd1 << 63, 1'b0);
        expect_value("A3 of a row without load", a3, 5);
        expect_value("CODE held without load", code, held);

        if (failures == 0)
            $display("PASS: CODE rounding and saturation (%0d checks)", checks);
        else
            $display("FAIL: CODE rounding and saturation (%0d of %0d checks failed)",
                     failures, checks);
        $display("tally failures=%0d unknown=%0d", failures, unknowns);
        if (failures != 0)
            $fatal(1, "code_tb failed");
        $finish;
    end

endmodule
