// ============================================================================
// model_tb.sv  Rows through the channel model against reference answers
// ============================================================================

`timescale 1ns / 1ps

module model_tb;

    import logic_reference::*;

    logic               clk     = 1'b0;
    logic               reset_n = 1'b0;
    logic               start   = 1'b0;
    logic               test    = 1'b0;
    logic               bits    = 1'b0;
    logic               d;
    logic               ph2;
    logic               rst;
    logic               rst_n;
    logic               force_d;
    logic               tsel;
    logic               valid;
    logic               bitout;
    logic        [9:0]  code;
    logic signed [17:0] a3;
    real                col     = 1.1;
    real                tbus    = 1.1;

    int checks   = 0;
    int failures = 0;
    int unknowns = 0;

    column_logic logic_part (.*);

    channel_model analog_part (
        .clk     (clk),
        .ph2     (ph2),
        .rst     (rst),
        .force_d (force_d),
        .tsel    (tsel),
        .col     (col),
        .tbus    (tbus),
        .d       (d)
    );

    always #50 clk = !clk;

    // ------------------------------------------------------------------------
    // Reference loop
    // ------------------------------------------------------------------------

    // The ideal loop meets exact ties (x2 = 0), two of them in a conversion
    // of 1.10 V. The model's default OTAs have 200 dB of gain, and their leak
    // of about 1e-11 of each state a step settles every such tie, so the
    // reference carries the same leak. Without it the ties fall to rounding,
    // and a 0.35 V row reads 30429 or 30489 as its signal level is written
    // 1.10 - 0.35 or 0.75, against 30419 from the model.
    localparam real KEEP1 = 1.0 - 0.2 / 1.0e10;
    localparam real KEEP2 = 1.0 - 0.625 / 1.0e10;

    // b = 1 for every decision -1 of one conversion at a steady level
    function automatic bit [63:0] reference_stream(input real level);
        bit [63:0] stream;
        real       u;
        real       x1;
        real       x2;
        real       x1_next;
        real       decision;
        u  = (level - 0.75) / 0.5;
        x1 = 0.0;
        x2 = 0.0;
        for (int j = 0; j < CONVERSION_BITS; j++) begin
            decision  = (j == 0 || x2 > 0.0) ? 1.0 : -1.0;
            stream[j] = (decision < 0.0);
            x1_next   = KEEP1 * x1 + u - decision;
            x2        = KEEP2 * x2 + x1 - 2.5 * decision;
            x1        = x1_next;
        end
        return stream;
    endfunction

    // ------------------------------------------------------------------------
    // Row tracker
    // ------------------------------------------------------------------------

    // Plan for the next START, on both buses
    string plan_name        = "";
    real   plan_col_reset   = 1.1;
    real   plan_col_signal  = 1.1;
    real   plan_tbus_reset  = 1.1;
    real   plan_tbus_signal = 1.1;
    int    plan_known_a3    = 0;
    int    plan_known_code  = -1;

    // Row in progress, as latched at its START
    string     row_name         = "";
    int        row_cycle        = 0;
    bit        row_running      = 1'b0;
    bit        test_latched     = 1'b0;
    bit        bits_latched     = 1'b0;
    real       row_reset_level  = 1.1;
    real       row_signal_level = 1.1;
    real       row_col_signal   = 1.1;
    real       row_tbus_signal  = 1.1;
    int        row_known_a3     = 0;
    int        row_known_code   = -1;
    bit [63:0] observed_reset   = '0;
    bit [63:0] observed_signal  = '0;
    int        decisions_seen   = 0;
    int        bitout_checked   = 0;

    function automatic bit converting(input int cycle);
        return (cycle >= 2 && cycle <= 65) || (cycle >= 78 && cycle <= 141);
    endfunction

    always @(posedge clk) begin
        if (reset_n && start) begin
            row_name         = plan_name;
            row_cycle        = 0;
            row_running      = 1'b1;
            test_latched     = test;
            bits_latched     = bits;
            row_reset_level  = test ? plan_tbus_reset : plan_col_reset;
            row_signal_level = test ? plan_tbus_signal : plan_col_signal;
            row_col_signal   = plan_col_signal;
            row_tbus_signal  = plan_tbus_signal;
            row_known_a3     = plan_known_a3;
            row_known_code   = plan_known_code;
            observed_reset   = '0;
            observed_signal  = '0;
            decisions_seen   = 0;
            bitout_checked   = 0;
        end else if (row_running) begin
            if (row_cycle == 142)
                row_running = 1'b0;
            else
                row_cycle++;
        end
    end

    // Both buses move to their signal levels in row cycle 70. This runs 5 ns
    // after the edge, ahead of the stimulus at 10 ns, so a START placed in
    // cycle 70 still sets the reset levels of its own row.
    always @(posedge clk) begin
        #5;
        if (row_running && row_cycle == 70) begin
            col  = row_col_signal;
            tbus = row_tbus_signal;
        end
    end

    // d is taken on the falling edge, where the decimator takes it
    always @(negedge clk) begin
        if (row_running && row_cycle >= 2 && row_cycle <= 65) begin
            observed_reset[row_cycle - 2] = (d === 1'b0);
            decisions_seen++;
        end
        if (row_running && row_cycle >= 78 && row_cycle <= 141) begin
            observed_signal[row_cycle - 78] = (d === 1'b0);
            decisions_seen++;
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    bit checking    = 1'b0;
    int valid_count = 0;
    int rows_done   = 0;

    task automatic expect_bit(input string what, input logic got, input bit want);
        checks++;
        if (got !== want) begin
            failures++;
            if (failures <= 30)
                $display("  %0d ns, row cycle %0d: %s is %b, expected %b",
                         $time, row_cycle, what, got, want);
        end
    endtask

    task automatic expect_value(input string what, input int got, input int want);
        checks++;
        if (got !== want) begin
            failures++;
            if (failures <= 30)
                $display("  %s: %s is %0d, expected %0d", row_name, what, got, want);
        end
    endtask

    task automatic expect_stream(input string what, input bit [63:0] got,
                                 input bit [63:0] want);
        checks++;
        if (got !== want) begin
            failures++;
            if (failures <= 30)
                $display("  %s: %s b = %h, reference %h", row_name, what, got, want);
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

    // A3 against the decisions seen on d, the reference loop and any known
    // figure of the model
    task automatic check_row;
        bit [63:0] reference_reset;
        bit [63:0] reference_signal;
        int        observed_a3;
        int        reference_a3;

        reference_reset  = reference_stream(row_reset_level);
        reference_signal = reference_stream(row_signal_level);
        observed_a3      = conversion_sum(observed_signal) - conversion_sum(observed_reset);
        reference_a3     = conversion_sum(reference_signal) - conversion_sum(reference_reset);
        rows_done++;

        expect_value("decisions taken from d", decisions_seen, 2 * CONVERSION_BITS);
        expect_value("BITOUT bits checked", bitout_checked, 2 * CONVERSION_BITS);
        expect_value("A3 against the decisions on d", a3, observed_a3);
        expect_value("CODE against the decisions on d", code, expected_code(observed_a3));
        expect_stream("reset conversion", observed_reset, reference_reset);
        expect_stream("signal conversion", observed_signal, reference_signal);
        expect_value("A3 against the reference loop", a3, reference_a3);
        expect_value("CODE against the reference loop", code, expected_code(reference_a3));
        if (row_known_code >= 0) begin
            expect_value("A3 against the known figure", a3, row_known_a3);
            expect_value("CODE against the known figure", code, row_known_code);
        end

        $display("  %s: A3 %0d, CODE %0d, reference %0d", row_name, a3, code, reference_a3);
    endtask

    // Outputs of rising-edge registers are checked late in the CLK-high half
    always @(posedge clk) begin
        #40;
        if (checking) begin
            expect_known();
            expect_bit("VALID", valid, row_running && row_cycle == 142);
            expect_bit("TSEL", tsel, test_latched);
            if (valid === 1'b1)
                valid_count++;
            if (row_running && row_cycle == 142)
                check_row();
        end
    end

    // Outputs of falling-edge registers are checked late in the CLK-low half.
    // BITOUT carries every decision of both conversions while BITS is
    // latched, and is low throughout a row where it is not.
    always @(negedge clk) begin
        #40;
        if (checking) begin
            expect_known();
            if (row_running && converting(row_cycle)) begin
                expect_bit("BITOUT", bitout, bits_latched && d === 1'b1);
                bitout_checked++;
            end else if (!bits_latched)
                expect_bit("BITOUT", bitout, 1'b0);
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // Inputs change 10 ns after the rising edge
    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
        #10;
    endtask

    // Returns in the given cycle of the running row
    task automatic wait_row_cycle(input int cycle);
        int left;
        left = 200;
        do begin
            @(posedge clk);
            #10;
            left--;
        end while (!(row_running && row_cycle == cycle) && left > 0);
        if (left == 0) begin
            checks++;
            failures++;
            $display("  %s: row cycle %0d never reached", row_name, cycle);
        end
    endtask

    // TBUS carries its own row whenever COL is converted, and the reverse
    task automatic plan_row(input string name, input real col_reset, input real col_signal,
                            input real tbus_reset, input real tbus_signal);
        plan_name        = name;
        plan_col_reset   = col_reset;
        plan_col_signal  = col_signal;
        plan_tbus_reset  = tbus_reset;
        plan_tbus_signal = tbus_signal;
        plan_known_code  = -1;
    endtask

    task automatic plan_known(input int known_a3, input int known_code);
        plan_known_a3   = known_a3;
        plan_known_code = known_code;
    endtask

    // START is sampled at the next rising edge, which becomes row cycle 0
    task automatic start_row(input bit test_level, input bit bits_level);
        col   = plan_col_reset;
        tbus  = plan_tbus_reset;
        test  = test_level;
        bits  = bits_level;
        start = 1'b1;
        wait_cycles(1);
        start = 1'b0;
    endtask

    task automatic finish_row;
        wait_row_cycle(142);
        wait_cycles(2);
    endtask

    task automatic expect_valid_count(input string what, input int first, input int want);
        checks++;
        if (valid_count - first != want) begin
            failures++;
            $display("  %s: %0d VALID pulses, expected %0d", what, valid_count - first, want);
        end
    endtask

    // Row on COL from a 1.10 V reset level, TBUS at 0.25 V meanwhile
    task automatic col_row(input string name, input real level, input bit bits_level);
        plan_row(name, 1.10, 1.10 - level, 1.00, 0.75);
        start_row(1'b0, bits_level);
        finish_row();
    endtask

    task automatic known_row(input string name, input real level, input int known_a3,
                             input int known_code);
        plan_row(name, 1.10, 1.10 - level, 1.00, 0.75);
        plan_known(known_a3, known_code);
        start_row(1'b0, 1'b0);
        finish_row();
    endtask

    // The aborted row converts TBUS with BITS set, and the restart converts
    // 0.35 V on COL with both cleared, so every latched value must change.
    task automatic restart_in(input int cycle);
        int first;
        int held;
        string what;
        what  = $sformatf("restart in row cycle %0d", cycle);
        first = valid_count;
        held  = code;

        plan_row({what, ", aborted row"}, 1.10, 0.45, 1.00, 0.75);
        start_row(1'b1, 1'b1);
        wait_row_cycle(cycle);

        plan_row({what, ", new row"}, 1.10, 0.75, 1.00, 0.75);
        plan_known(30419, 475);
        start_row(1'b0, 1'b0);
        wait_row_cycle(1);
        expect_value("CODE held through the aborted row", code, held);
        finish_row();

        expect_valid_count(what, first, 1);
        $display("  %s: %0d VALID pulse", what, valid_count - first);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    int restarts[7] = '{2, 30, 65, 70, 77, 110, 141};
    int first;

    initial begin
        #220 reset_n = 1'b1;
        wait_cycles(4);
        checking = 1'b1;

        // Known figures of the model
        known_row("0 V", 0.0, 0, 0);
        known_row("0.35 V", 0.35, 30419, 475);
        known_row("0.375 V", 0.375, 32617, 510);
        known_row("0.65 V", 0.65, 56584, 884);

        // Ends of the range, with the reference alone
        col_row("5 mV", 0.005, 1'b0);
        col_row("-20 mV, below the range", -0.02, 1'b0);
        col_row("0.74 V", 0.74, 1'b1);
        col_row("0.78 V, above the range", 0.78, 1'b0);

        // Restarts in both conversions and in the transfer gap
        for (int n = 0; n < 7; n++)
            restart_in(restarts[n]);

        // TEST selects TBUS, and BITS sends the stream out
        first = valid_count;
        plan_row("TEST 1, 0.25 V on TBUS, 0.65 V on COL", 1.10, 0.45, 1.00, 0.75);
        start_row(1'b1, 1'b0);
        finish_row();

        plan_row("BITS 1, 0.65 V on COL", 1.10, 0.45, 1.00, 0.75);
        plan_known(56584, 884);
        start_row(1'b0, 1'b1);
        finish_row();

        // Changes within a row wait for the next START
        plan_row("TEST and BITS raised in the reset conversion", 1.10, 0.45, 1.00, 0.75);
        plan_known(56584, 884);
        start_row(1'b0, 1'b0);
        wait_row_cycle(30);
        test = 1'b1;
        bits = 1'b1;
        finish_row();

        plan_row("TEST and BITS kept from the row before", 1.10, 0.45, 1.00, 0.75);
        start_row(test, bits);
        wait_row_cycle(110);
        test = 1'b0;
        bits = 1'b0;
        finish_row();

        plan_row("TEST and BITS dropped in the row before", 1.10, 0.45, 1.00, 0.75);
        plan_known(56584, 884);
        start_row(test, bits);
        wait_row_cycle(70);
        test = 1'b1;
        finish_row();

        plan_row("TEST raised in the transfer gap of the row before", 1.10, 0.45, 1.00, 0.75);
        start_row(test, bits);
        wait_row_cycle(90);
        test = 1'b0;
        bits = 1'b1;
        finish_row();

        expect_valid_count("TEST and BITS rows", first, 6);
        checking = 1'b0;

        // Every VALID pulse must belong to a row that was checked
        $display("  %0d rows checked, %0d VALID pulses", rows_done, valid_count);
        checks++;
        if (rows_done != 21 || valid_count != rows_done) begin
            failures++;
            $display("  expected 21 rows checked, each with one VALID pulse");
        end

        if (failures == 0)
            $display("PASS: channel model rows, restarts, TEST and BITS (%0d checks)", checks);
        else
            $display("FAIL: channel model rows, restarts, TEST and BITS (%0d of %0d checks failed)",
                     failures, checks);
        $display("tally failures=%0d unknown=%0d", failures, unknowns);
        if (failures != 0)
            $fatal(1, "model_tb failed");
        $finish;
    end

    // A hung row fails the bench instead of stalling the run
    initial begin
        #5_000_000;
        failures++;
        $display("FAIL: channel model rows, time-out at %0d ns", $time);
        $display("tally failures=%0d unknown=%0d", failures, unknowns);
        $fatal(1, "model_tb timed out");
    end

endmodule
