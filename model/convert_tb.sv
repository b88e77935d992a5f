// ============================================================================
// convert_tb.sv  Rows through the channel model and the RTL
// ============================================================================

`timescale 1ns / 1ps

// +rows=FILE names a text file with one row a line, the reset and signal
// levels of COL in volts. Each row prints "row N a3 A3 code CODE".
module convert_tb;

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
    // Rows
    // ------------------------------------------------------------------------

    // COL moves to the signal level in cycle 70, between the conversions,
    // and START comes every 144 cycles as in the channel benches.
    string rows_path;
    int    rows_file;
    int    count;
    int    row = 0;
    real   reset_level;
    real   signal_level;

    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
    endtask

    initial begin
        if (!$value$plusargs("rows=%s", rows_path)) begin
            $display("convert_tb: no +rows file given");
            $finish(1);
        end
        rows_file = $fopen(rows_path, "r");
        if (rows_file == 0) begin
            $display("convert_tb: cannot open %s", rows_path);
            $finish(1);
        end

        #220 reset_n = 1'b1;
        cycles(4);

        while (!$feof(rows_file)) begin
            count = $fscanf(rows_file, "%f %f\n", reset_level, signal_level);
            if (count != 2) begin
                if ($feof(rows_file))
                    break;
                $display("convert_tb: unreadable line after row %0d", row);
                $finish(1);
            end
            row++;

            #10 col = reset_level;
            start = 1'b1;
            cycles(1);
            #10 start = 1'b0;
            cycles(69);
            #10 col = signal_level;
            fork : wait_valid
                begin
                    @(posedge valid);
                    disable wait_valid;
                end
                begin
                    cycles(200);
                    $display("convert_tb: row %0d gave no VALID", row);
                    $finish(1);
                end
            join
            $display("row %0d a3 %0d code %0d", row, a3, code);
            cycles(1);
        end

        $fclose(rows_file);
        $display("rows %0d", row);
        $finish;
    end

endmodule
