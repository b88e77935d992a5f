// ============================================================================
// channel_model.sv  Real-number model of the analog channel
// ============================================================================

`timescale 1ns / 1ps

// The pins are those of the channel cell that face the logic, with COL and
// TBUS as real voltages. Levels of v1 and v2 are held as deviations from
// VCMO, y1 and y2, in volts.
module channel_model (
    input  logic clk,
    output logic ph2,
    input  logic rst,
    input  logic force_d,
    input  logic tsel,
    input  real  col,
    input  real  tbus,
    output logic d
);

    // ------------------------------------------------------------------------
    // Parameters, ideal unless given as plusargs
    // ------------------------------------------------------------------------

    // references
    real vrefh  = 1.25;
    real vrefl  = 0.25;
    real vcmo   = 0.85;

    // integrator 1: input and DAC ratios, step offset, level after reset
    real a1     = 0.2;
    real a1_dac = 0.2;
    real e1     = 0.0;
    real r1     = 0.0;

    // integrator 2: input ratio, Cd2 / Ci2, step offset, level after reset
    real a2     = 0.5;
    real k2     = 0.125;
    real e2     = 0.0;
    real r2     = 0.0;

    // OTA DC gain (dB) and output levels where each OTA clips. The ideal
    // loop meets exact ties (x2 = 0), and the leak that 200 dB leaves
    // decides them, so the known answers of the logic bench rest on it.
    real gain1_db = 200.0;
    real gain2_db = 200.0;
    real high1    = 1.80;
    real low1     = 0.0;
    real high2    = 1.80;
    real low2     = 0.0;

    // comparator trip point above VCMO
    real trip   = 0.0;

    initial begin
        void'($value$plusargs("vrefh=%f",    vrefh));
        void'($value$plusargs("vrefl=%f",    vrefl));
        void'($value$plusargs("vcmo=%f",     vcmo));
        void'($value$plusargs("a1=%f",       a1));
        void'($value$plusargs("a1_dac=%f",   a1_dac));
        void'($value$plusargs("e1=%f",       e1));
        void'($value$plusargs("r1=%f",       r1));
        void'($value$plusargs("a2=%f",       a2));
        void'($value$plusargs("k2=%f",       k2));
        void'($value$plusargs("e2=%f",       e2));
        void'($value$plusargs("r2=%f",       r2));
        void'($value$plusargs("gain1_db=%f", gain1_db));
        void'($value$plusargs("gain2_db=%f", gain2_db));
        void'($value$plusargs("high1=%f",    high1));
        void'($value$plusargs("low1=%f",     low1));
        void'($value$plusargs("high2=%f",    high2));
        void'($value$plusargs("low2=%f",     low2));
        void'($value$plusargs("trip=%f",     trip));
    end

    // ------------------------------------------------------------------------
    // Leak of a finite OTA gain
    // ------------------------------------------------------------------------

    // An SC integrator whose OTA has gain A keeps p = 1 - a / A of its state
    // each transfer, a the capacitance switched onto the summing node over Ci.
    function automatic real kept(input real ratio, input real gain_db);
        return 1.0 - ratio / (10.0 ** (gain_db / 20.0));
    endfunction

    function automatic real clip(input real level, input real low, input real high);
        if (level > high)
            return high;
        if (level < low)
            return low;
        return level;
    endfunction

    // ------------------------------------------------------------------------
    // Loop
    // ------------------------------------------------------------------------

    real y1 = 0.0;
    real y2 = 0.0;
    real vin;
    real vref;
    real mid;
    real y1_next;
    real y2_next;

    initial d = 1'b1;

    // PH2 of the clock generator, CLK inverted and late by its gap
    initial ph2 = 1'b0;
    always @(clk) ph2 <= #4 !clk;

    // The comparator decides on v2 as ph1 begins, or is preset by FORCE.
    always @(posedge clk)
        d <= force_d || (y2 > trip);

    // Both integrators transfer in ph2, the CLK-low half. Integrator 2
    // samples v1 as it stood before this transfer.
    always @(negedge clk) begin
        if (rst) begin
            y1 = r1;
            y2 = r2;
        end else begin
            vin  = tsel ? tbus : col;
            vref = d ? vrefh : vrefl;
            mid  = 0.5 * (vrefh + vrefl);

            y1_next = kept(a1, gain1_db) * y1
                    + a1 * (vin - mid) - a1_dac * (vref - mid) + e1;
            y2_next = kept(a2 + k2, gain2_db) * y2
                    + a2 * y1 - (d ? 1.0 : -1.0) * k2 * (vrefh - vrefl) + e2;

            y1 = clip(y1_next, low1 - vcmo, high1 - vcmo);
            y2 = clip(y2_next, low2 - vcmo, high2 - vcmo);
        end
    end

endmodule
