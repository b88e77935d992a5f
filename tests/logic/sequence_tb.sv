// ============================================================================
// sequence_tb.sv  Row sequence, restarts and VALID count of column_logic
// ============================================================================

`timescale 1ns / 1ps

module sequence_tb;

    import logic_reference::*;

    logic               clk     = 1'b0;

    logic               ph2     = 1'b0;
    logic               reset_n = 1'b0;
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
    int seed     = 3;

    column_logic dut (.*);

    always #50 clk = !clk;

    // PH2 of the clock generator, CLK inverted and 4 ns late
    always @(clk) ph2 <= #4 !clk;

    // ------------------------------------------------------------------------
    // Row model from the cycle table
    // ------------------------------------------------------------------------

    int  row_cycle    = 0;
    bit  row_running  = 1'b0;
    bit  row_done     = 1'b0;
    bit  test_latched = 1'b0;
    bit  bits_latched = 1'b0;
    int  reset_sum    = 0;
    int  signal_sum   = 0;
    int  final_a3     = 0;
    real row_input    = 0.0;
    real next_input   = 0.0;

    // Reset conversion in cycles 2 to 65, signal conversion in 78 to 141
    function automatic bit converting(input int cycle);
        return (cycle >= 2 && cycle <= 65) || (cycle >= 78 && cycle <= 141);
    endfunction

    always @(posedge clk) begin
        if (reset_n && start) begin
            row_cycle    = 0;
            row_running  = 1'b1;
            row_done     = 1'b0;
            test_latched = test;
            bits_latched = bits;
            reset_sum    = 0;
            signal_sum   = 0;
            row_input    = next_input;
        end else if (row_running) begin
            if (row_cycle == 142) begin
                row_running = 1'b0;
                row_done    = 1'b1;
                final_a3    = signal_sum - reset_sum;
            end else begin
                row_cycle++;
            end
        end
    end

    // The reference sums take d on the falling edge, as the comparator holds
    // its decision through the CLK-low half.
    always @(negedge clk) begin
        if (row_running && row_cycle >= 2 && row_cycle <= 65 && !d)
            reset_sum += weight(row_cycle - 2);
        if (row_running && row_cycle >= 78 && row_cycle <= 141 && !d)
            signal_sum += weight(row_cycle - 78);
    end

    // ------------------------------------------------------------------------
    // Ideal loop and comparator
    // ------------------------------------------------------------------------

    real x1 = 0.0;
    real x2 = 0.0;
    real x1_next;
    real decision;
    real u;

    // FORCE presets the comparator to d = 1. Outside the conversions the
    // decision is random, and the decimator must ignore it.
    always @(posedge clk) begin
        #10;
        if (force_d === 1'b1)
            d = 1'b1;
        else if (rst !== 1'b0)
            d = $random(seed);
        else
            d = (x2 > 0.0);
    end

    always @(negedge clk) begin
        #10;
        if (rst !== 1'b0) begin
            x1 = 0.0;
            x2 = 0.0;
        end else begin
            decision = d ? 1.0 : -1.0;
            u        = (row_cycle < 66) ? (1.1 - 0.75) / 0.5 : (1.1 - row_input - 0.75) / 0.5;
            x1_next  = x1 + u - decision;
            x2       = x2 + x1 - 2.5 * decision;
            x1       = x1_next;
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    bit checking    = 1'b0;
    int valid_count = 0;
    int row_count   = 0;

    task automatic expect_bit(input string what, input logic got, input bit want);
        checks++;
        if (got !== want) begin
            failures++;
            if (failures <= 20)
                $display("  %0d ns, row cycle %0d: %s is %b, expected %b",
                         $time, row_cycle, what, got, want);
        end
    endtask

    task automatic expect_value(input string what, input int got, input int want);
        checks++;
        if (got !== want) begin
            failures++;
            if (failures <= 20)
                $display("  %0d ns, row cycle %0d: %s is %0d, expected %0d",
                         $time, row_cycle, what, got, want);
        end
    endtask

    // $isunknown on a concatenation is read as true inside an if by Icarus 13,
    // so the reduction XOR is used instead.
    task automatic expect_known;
        checks++;
        if ((^{rst, rst_n, force_d, tsel, valid, bitout, code, a3}) === 1'bx) begin
            failures++;
            unknowns++;
            if (unknowns <= 20)
                $display("  %0d ns: unknown output", $time);
        end
    endtask

    // Outputs of rising-edge registers are checked late in the CLK-high half
    always @(posedge clk) begin
        #40;
        if (checking) begin
            expect_known();
            expect_bit("rst", rst, !(row_running && converting(row_cycle)));
            expect_bit("rst_n", rst_n, row_running && converting(row_cycle));
            expect_bit("valid", valid, row_running && row_cycle == 142);
            expect_bit("tsel", tsel, test_latched);
            if (valid === 1'b1)
                valid_count++;
            if (row_running && row_cycle == 142) begin
                row_count++;
                expect_value("A3 at VALID", a3, signal_sum - reset_sum);
                expect_value("CODE at VALID", code, expected_code(signal_sum - reset_sum));
                check_known_answer();
            end
            if (!row_running && row_done)
                expect_value("A3 held after the row", a3, final_a3);
        end
    end

    // Outputs of falling-edge registers are checked late in the CLK-low half
    always @(negedge clk) begin
        #40;
        if (checking) begin
            expect_known();
            expect_bit("force", force_d, row_running && (row_cycle == 1 || row_cycle == 77));
            expect_bit("bitout", bitout, bits_latched && d);
        end
    end

    // The ideal loop gives these A3 values, 884.3 codes at 0.65 V.
    int known_answers = 0;

    task automatic check_known_answer;
        if (row_input == 0.0 || row_input == 0.35 || row_input == 0.65)
            known_answers++;
        if (row_input == 0.0)
            expect_value("A3 at 0 V", a3, 0);
        else if (row_input == 0.35)
            expect_value("A3 at 0.35 V", a3, 30429);
        else if (row_input == 0.65) begin
            expect_value("A3 at 0.65 V", a3, 56594);
            checks++;
            if (a3 / 64.0 < 883.8 || a3 / 64.0 > 884.8) begin
                failures++;
                $display("  A3 / 64 at 0.65 V is %.2f, expected 884.3 +/- 0.5", a3 / 64.0);
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // Inputs change 20 ns after the rising edge. TEST and BITS move every
    // cycle, so only their values at START may reach tsel and bitout.
    always @(posedge clk) begin
        #20;
        test = $random(seed);
        bits = $random(seed);
    end

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
        #20;
    endtask

    task automatic start_row(input real level);
        next_input = level;
        start      = 1'b1;
        wait_cycles(1);
        start = 1'b0;
    endtask

    // Row inputs in turn, with known answers at 0, 0.35 and 0.65 V
    real levels[6] = '{0.65, 0.0, 0.35, 0.375, 0.1, 0.65};
    int  started   = 0;

    // Each START after the first is sampled at row cycle gap of the row
    // before. The last row runs out and is followed by 7 idle cycles.
    task automatic run_starts(input string what, input int gap, input int rows,
                              input int want);
        int first;
        first = valid_count;
        for (int n = 0; n < rows; n++) begin
            start_row(levels[started % 6]);
            started++;
            if (n < rows - 1)
                wait_cycles(gap - 1);
        end
        wait_cycles(150);
        checks++;
        if (valid_count - first != want) begin
            failures++;
            $display("  %s: VALID count %0d, expected %0d", what, valid_count - first, want);
        end else
            $display("  %s: VALID count %0d", what, want);
    endtask

    int restarts[5] = '{1, 65, 77, 141, 142};

    initial begin
        wait_cycles(3);
        reset_n = 1'b1;
        checking = 1'b1;
        wait_cycles(3);

        run_starts("3 rows at a period of 144", 144, 3, 3);
        run_starts("3 rows at a period of 143", 143, 3, 3);
        run_starts("4 rows at a period of 142, the last runs out", 142, 4, 1);
        for (int n = 0; n < 5; n++)
            run_starts($sformatf("restart at cycle %0d", restarts[n]), restarts[n], 2, 1);

        checking = 1'b0;
        $display("  %0d rows completed, %0d of them with a known A3", row_count, known_answers);
        checks++;
        if (known_answers < 8) begin
            failures++;
            $display("  too few known answers");
        end
        checks++;
        if (row_count != valid_count) begin
            failures++;
            $display("  %0d rows completed against %0d VALID pulses", row_count, valid_count);
        end

        if (failures == 0)
            $display("PASS: row sequence and restarts (%0d checks)", checks);
        else
            $display("FAIL: row sequence and restarts (%0d of %0d checks failed)",
                     failures, checks);
        $display("tally failures=%0d unknown=%0d", failures, unknowns);
        if (failures != 0)
            $fatal(1, "sequence_tb failed");
        $finish;
    end

endmodule
