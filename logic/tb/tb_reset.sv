// Trim search reset test
`timescale 1ns / 1ps

module tb_reset;

  localparam int  SW = 12;
  localparam real TCLK = 20.0;

  logic          clk = 1'b0;
  logic          rst_n = 1'b1;
  logic          start = 1'b0;
  logic          bad = 1'bx;
  logic [SW-1:0] settle = 4;
  wire  [4:0]    code, pins;
  wire           done;
  int            unknown = 0, checks = 0;
  bit            watch = 1'b0;

  trim_search #(.SW(SW)) dut (
      .clk(clk), .rst_n(rst_n), .start(start), .bad(bad), .settle(settle),
      .code(code), .pins(pins), .done(done));

  always #(TCLK / 2) clk = ~clk;

  task automatic check(input string when_);
    checks++;
    if ((^{code, pins, done}) === 1'bx) begin
      unknown++;
      $display("UNKNOWN %s at %0t: code %b pins %b done %b", when_, $time, code, pins, done);
    end
  endtask

  // every edge from reset on
  always @(negedge clk) if (watch) check("clock");

  initial begin
    // power-up state unknown, clock running, then reset with no clock edge
    repeat (3) @(posedge clk);
    #3 rst_n = 1'b0;
    #1;
    watch = 1'b1;
    check("reset asserted");
    // released on a clock, bad still unknown
    repeat (4) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (6) @(posedge clk);
    #1;
    // one search
    bad = 1'b0;
    repeat (4) @(posedge clk);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    fork
      forever begin
        @(code);
        #(3 * TCLK) bad = (code >= 5'd9);
      end
      wait (done);
    join_any
    disable fork;
    repeat (5) @(posedge clk);
    #1;
    // reset during a search
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (20) @(posedge clk);
    #3 rst_n = 1'b0;
    #1;
    check("reset during a search");
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (10) @(posedge clk);
    watch = 1'b0;
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

  initial begin
    #1_000_000;
    $fatal(1, "reset test did not finish");
  end

endmodule
