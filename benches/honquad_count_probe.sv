// Count logic with its gate brought out

`timescale 1ns / 1ps

module honquad_count_probe #(
    parameter int GATE_CYCLES = 2
) (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic start,
    input  logic div8,
    output logic sdo,
    output logic sdo_valid,
    output logic done,
    output logic gate
);

  honquad_count #(.GATE_CYCLES(GATE_CYCLES)) count (.*);

  // Bring out the reference-domain gate, so that the bench counts core cycles over the same window
  assign gate = count.gate;

endmodule
