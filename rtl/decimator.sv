// ============================================================================
// decimator.sv  Cascade-of-integrators decimator with digital CDS
// ============================================================================

`timescale 1ns / 1ps

module decimator (
    input  logic               clk,
    input  logic               ph2,
    input  logic               reset_n,
    input  logic               clear,
    input  logic               enable,
    input  logic               sign,
    input  logic               load,
    input  logic               bits_q,
    input  logic               d,
    output logic signed [17:0] a3,
    output logic        [9:0]  code,
    output logic               bitout
);

    // ------------------------------------------------------------------------
    // Accumulators
    // ------------------------------------------------------------------------

    // A1 counts to 64 and A2 to 2016 in one conversion.
    logic        [6:0]  a1;
    logic        [10:0] a2;
    logic               b;
    logic signed [17:0] magnitude;
    logic signed [17:0] step;
    logic signed [17:0] a3_zero;
    logic signed [17:0] a3_one;

    // b = 1 for decision -1 (d low)
    assign b = !d;

    // Every increment is formed from the values before the edge. Another
    // order changes the weight of each bit and the gain by about 4 % FS.
    // The part that does not depend on b is 2 (A2 + A1) + 5 A1.
    assign magnitude = 18'sd2 * $signed({7'd0, a2 + 11'(a1)})
                     + 18'sd5 * $signed({11'd0, a1});
    assign step      = sign ? magnitude : -magnitude;

    // d arrives late in the CLK-high half at 20 MHz, so both sums are
    // formed ahead of it and d only selects one at the registers.
    assign a3_zero = a3 + step;
    assign a3_one  = a3_zero + (sign ? 18'sd5 : -18'sd5);

    // d is sampled as PH2 rises, after the comparator has latched its
    // decision in ph1 and after PH1D has fallen. The SR latch holds d
    // through ph2.
    always_ff @(posedge ph2 or negedge reset_n) begin
        if (!reset_n) begin
            a1 <= '0;
            a2 <= '0;
            a3 <= '0;
        end else if (clear) begin
            a1 <= '0;
            a2 <= '0;
            a3 <= '0;
        end else if (enable) begin
            a1 <= b ? a1 + 7'd1 : a1;
            a2 <= a2 + 11'(a1);
            a3 <= b ? a3_one : a3_zero;
        end else begin
            a1 <= '0;
            a2 <= '0;
        end
    end

    // ------------------------------------------------------------------------
    // Raw stream
    // ------------------------------------------------------------------------

    always_ff @(posedge ph2 or negedge reset_n) begin
        if (!reset_n)
            bitout <= 1'b0;
        else
            bitout <= bits_q && d;
    end

    // ------------------------------------------------------------------------
    // Output code
    // ------------------------------------------------------------------------

    // CODE = A3 / 64 rounded to nearest, held within 0 to 1023
    logic signed [18:0] rounded;

    assign rounded = ($signed({a3[17], a3}) + 19'sd32) >>> 6;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            code <= '0;
        else if (load) begin
            if (rounded < 0)
                code <= '0;
            else if (rounded > 19'sd1023)
                code <= 10'd1023;
            else
                code <= rounded[9:0];
        end
    end

endmodule
