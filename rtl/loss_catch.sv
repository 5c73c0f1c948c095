// Loss event catcher
`timescale 1ns / 1ps

module loss_catch (
  input  logic clk,
  input  logic rst_n,
  input  logic event_in,
  output logic seen
);

  logic flag;
  logic clear;

  // set asynchronously, clear once captured
  // The clear is synchronous because the set is the flop's one asynchronous load, and it is held through
  // reset. A second event during the capture merges with the first, which has already set the sticky bits.
  always_ff @(posedge clk or posedge event_in) begin
    if (event_in)
      flag <= 1'b1;
    else if (clear)
      flag <= 1'b0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      clear <= 1'b1;
    else
      clear <= seen;
  end

  sync2 u_sync (
    .clk  (clk),
    .rst_n(rst_n),
    .d    (flag),
    .q    (seen)
  );

endmodule
