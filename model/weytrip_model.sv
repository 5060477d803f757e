`timescale 1ns / 1ps

// the converter as the real-number stage around the sequencer's own logic
module weytrip_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    output logic [8:0] code,
    output logic       valid,
    output logic       digit_error,
    output logic       select_error
);

  logic dhi, dlo, amp_a, in_a, hold, dp, dn;

  stage residue_stage (.*);

  sequencer control (.*);

endmodule
