// d_cosim wrapper: CHANNELS copies of sas_ctrl behind one input and one output vector.
// Icarus runs one simulation per ngspice process, so a bench with several
// channels drives them all through this one instance.

`timescale 1ns / 1ps

module sas_ctrl_cosim #(
    parameter int CHANNELS = 1
) (
    input  logic [CHANNELS+2:0]    inputs,   // clk, rst_n, start, then cmp of each channel
    output logic [16*CHANNELS-1:0] outputs   // per channel: ph_in ph_out ph_ref ph_share ph_empty strobe code[7:0] eoc busy
);

  logic clk, rst_n, start;
  assign {clk, rst_n, start} = inputs[CHANNELS+2:CHANNELS];

  for (genvar channel = 0; channel < CHANNELS; channel++) begin : control
    logic ph_in, ph_out, ph_ref, ph_share, ph_empty, strobe, eoc, busy;
    logic [7:0] code;

    sas_ctrl control (
        .clk,
        .rst_n,
        .start,
        .cmp(inputs[CHANNELS-1-channel]),
        .ph_in,
        .ph_out,
        .ph_ref,
        .ph_share,
        .ph_empty,
        .strobe,
        .code,
        .eoc,
        .busy
    );

    // channel 0 takes the top bits, as the node lists run top bit first
    assign outputs[16*(CHANNELS-channel)-1-:16] = {ph_in, ph_out, ph_ref, ph_share, ph_empty, strobe, code, eoc, busy};
  end

endmodule
