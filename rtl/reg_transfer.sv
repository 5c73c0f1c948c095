// Register transfer to clk_ctrl
`timescale 1ns / 1ps

module reg_transfer #(
  parameter int               WIDTH       = 8,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             reg_clk,
  input  logic             reg_rst_n,
  input  logic             write,
  input  logic [WIDTH-1:0] value,
  output logic             launch,

  input  logic             clk_ctrl,
  input  logic             ctrl_rst_n,
  output logic [WIDTH-1:0] q,
  output logic             applied
);

  logic [WIDTH-1:0] held;
  logic             request;
  logic             dirty;
  logic             ack_synced;
  logic             request_synced;
  logic             ack;

  // launch a changed value once the last one is acknowledged
  assign launch = dirty && (request == ack_synced);

  always_ff @(posedge reg_clk or negedge reg_rst_n) begin
    if (!reg_rst_n) begin
      held    <= RESET_VALUE;
      request <= 1'b0;
      dirty   <= 1'b0;
    end else begin
      if (launch) begin
        held    <= value;
        request <= ~request;
      end
      dirty <= write || (dirty && !launch);
    end
  end

  sync2 u_request_sync (
    .clk  (clk_ctrl),
    .rst_n(ctrl_rst_n),
    .d    (request),
    .q    (request_synced)
  );

  // apply the whole word on one edge
  always_ff @(posedge clk_ctrl or negedge ctrl_rst_n) begin
    if (!ctrl_rst_n) begin
      q       <= RESET_VALUE;
      ack     <= 1'b0;
      applied <= 1'b0;
    end else begin
      applied <= request_synced != ack;
      if (request_synced != ack) begin
        q   <= held;
        ack <= request_synced;
      end
    end
  end

  sync2 u_ack_sync (
    .clk  (reg_clk),
    .rst_n(reg_rst_n),
    .d    (ack),
    .q    (ack_synced)
  );

endmodule
