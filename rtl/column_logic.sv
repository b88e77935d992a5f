// ============================================================================
// column_logic.sv  Column sequencer and decimator, top level
// ============================================================================

`timescale 1ns / 1ps

// Ports stay scalar or plain vectors, inputs first, because the Icarus shim
// of d_cosim maps them in declaration order, each vector MSB first.
// force_d drives the comparator's FORCE pin (force is a reserved word).
module column_logic (
    input  logic               clk,
    input  logic               ph2,
    input  logic               reset_n,
    input  logic               start,
    input  logic               test,
    input  logic               bits,
    input  logic               d,
    output logic               rst,
    output logic               rst_n,
    output logic               force_d,
    output logic               tsel,
    output logic               valid,
    output logic               bitout,
    output logic        [9:0]  code,
    output logic signed [17:0] a3
);

    logic bits_q;
    logic clear;
    logic enable;
    logic sign;
    logic load;

    column_ctrl ctrl (
        .clk     (clk),
        .reset_n (reset_n),
        .start   (start),
        .test    (test),
        .bits    (bits),
        .rst     (rst),
        .force_d (force_d),
        .tsel    (tsel),
        .bits_q  (bits_q),
        .clear   (clear),
        .enable  (enable),
        .sign    (sign),
        .load    (load),
        .valid   (valid)
    );

    // Both polarities leave the logic, because every integrator switch
    // driver takes one enable and the reset switches need both.
    assign rst_n = !rst;

    // The accumulators update on PH2 from the clock generator, after PH1D
    // has fallen, so that their supply current falls into the settling of
    // ph2 and never onto a sampling edge.
    decimator decim (
        .clk     (clk),
        .ph2     (ph2),
        .reset_n (reset_n),
        .clear   (clear),
        .enable  (enable),
        .sign    (sign),
        .load    (load),
        .bits_q  (bits_q),
        .d       (d),
        .a3      (a3),
        .code    (code),
        .bitout  (bitout)
    );

endmodule
