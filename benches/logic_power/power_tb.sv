// ============================================================================
// power_tb.sv  One row of the synthesised logic for power
// ============================================================================

`timescale 1ns / 1ps

module power_tb;

    logic        clk     = 1'b0;
    logic        ph2     = 1'b0;
    logic        reset_n = 1'b0;
    logic        start   = 1'b0;
    logic        test    = 1'b0;
    logic        bits    = 1'b0;
    logic        d       = 1'b0;
    wire         rst;
    wire         rst_n;
    wire         force_d;
    wire         tsel;
    wire         valid;
    wire         bitout;
    wire  [9:0]  code;
    wire  [17:0] a3;

    column_logic dut (
        .clk     (clk),
        .ph2     (ph2),
        .reset_n (reset_n),
        .start   (start),
        .test    (test),
        .bits    (bits),
        .d       (d),
        .rst     (rst),
        .rst_n   (rst_n),
        .force_d (force_d),
        .tsel    (tsel),
        .valid   (valid),
        .bitout  (bitout),
        .code    (code),
        .a3      (a3)
    );

    always #50 clk = !clk;

    // PH2 of the clock generator, CLK inverted and 4 ns late
    always @(clk) ph2 <= #4 !clk;

    // ------------------------------------------------------------------------
    // Ideal loop at mid-scale
    // ------------------------------------------------------------------------

    // Reset level 1.1 V and a 0.35 V input
    real u_reset  = (1.1 - 0.75) / 0.5;
    real u_signal = (1.1 - 0.35 - 0.75) / 0.5;
    real x1       = 0.0;
    real x2       = 0.0;
    real x1_next;
    real decision;
    int  cycle    = 0;

    always @(posedge clk) begin
        cycle++;
        #10;
        if (force_d === 1'b1)
            d = 1'b1;
        else if (rst !== 1'b0)
            d = 1'b0;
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
            x1_next  = x1 + ((cycle < 70) ? u_reset : u_signal) - decision;
            x2       = x2 + x1 - 2.5 * decision;
            x1       = x1_next;
        end
    end

    // ------------------------------------------------------------------------
    // One row, dumped from START for 144 cycles
    // ------------------------------------------------------------------------

    int a3_at_valid = 0;
    bit valid_seen  = 1'b0;

    always @(posedge valid) begin
        a3_at_valid = $signed(a3);
        valid_seen  = 1'b1;
    end

    initial begin
        repeat (3) @(posedge clk);
        #20 reset_n = 1'b1;
        repeat (2) @(posedge clk);
        #20 start = 1'b1;
        cycle = -1;
        $dumpfile("logic_power.vcd");
        $dumpvars(0, dut);
        @(posedge clk);
        #20 start = 1'b0;
        repeat (143) @(posedge clk);
        #20 $dumpflush;

        // The same loop on the RTL gives A3 = 30429 at this input
        if (!valid_seen || a3_at_valid != 30429)
            $fatal(1, "netlist row gave A3 = %0d (VALID %b), expected 30429",
                   a3_at_valid, valid_seen);
        $display("netlist row: A3 = %0d", a3_at_valid);
        $finish;
    end

endmodule

