// Trim search for co-simulation
`timescale 1ns / 1ps

module cosim_top #(
    parameter int SETTLE = 30
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       bad,
    output logic [4:0] pins,
    output logic       done
);

  logic [4:0] code;

  trim_search dut (
      .clk(clk), .rst_n(rst_n), .start(start), .bad(bad), .settle(12'(SETTLE)),
      .code(code), .pins(pins), .done(done));

  // each trial, for the log
  always @(code) $display("cosim: %0.1f us code %0d", $realtime / 1000.0, code);

endmodule
