// Interpolator lane decode
`timescale 1ns / 1ps

module pi_decode (
  input  logic        clk_ctrl,
  input  logic        ctrl_rst_n,
  input  logic [6:0]  code,
  output logic [3:0]  even,
  output logic [3:0]  odd,
  output logic [15:0] weight
);

  logic [6:0] present_code;
  logic [1:0] even_select;
  logic [1:0] odd_select;
  logic [6:0] distance;
  logic [6:0] next_code;
  logic [2:0] octant;
  logic [3:0] fine;
  logic [4:0] odd_weight;
  logic [1:0] even_target;
  logic [1:0] odd_target;
  logic       select_first;

  // step one code toward the written code, the shorter way round
  // A jump of several codes switches a select while its bus carries most of the current, and the newly selected
  // switch then sees more than its Vce rating. A tie of 64 codes steps up.
  assign distance  = code - present_code;
  assign next_code = distance == 7'd0  ? present_code
                   : distance <= 7'd64 ? present_code + 7'd1
                   :                     present_code - 7'd1;

  assign octant = next_code[6:4];
  assign fine   = next_code[3:0];

  // reflect the fine code in odd octants
  assign odd_weight = octant[0] ? 5'd16 - {1'b0, fine} : {1'b0, fine};

  // pick the phases of the next code, keeping the select of a bus left without weight
  assign even_target = odd_weight == 5'd16 ? even_select : octant[2:1] + {1'b0, octant[0]};
  assign odd_target  = odd_weight == 5'd0  ? odd_select  : octant[2:1];

  // move a changed select in a cycle of its own, before the weight
  // The code and the weight hold for that cycle. A unit that returns to a bus while its select is still switching
  // lands on the old phase and throws the lane by nearly 3 LSB.
  assign select_first = even_target != even_select || odd_target != odd_select;

  // register the lane state and every lane line, code 0 in reset
  // Each line leaves a flip-flop, so several code bits changing on one edge can't glitch the interpolator.
  always_ff @(posedge clk_ctrl or negedge ctrl_rst_n) begin
    if (!ctrl_rst_n) begin
      present_code <= 7'd0;
      even_select  <= 2'd0;
      odd_select   <= 2'd0;
      even         <= 4'b0001;
      odd          <= 4'b0001;
      weight       <= 16'd0;
    end else begin
      even_select <= even_target;
      odd_select  <= odd_target;
      even        <= 4'b0001 << even_target;
      odd         <= 4'b0001 << odd_target;
      if (!select_first) begin
        present_code <= next_code;
        for (int unit = 0; unit < 16; unit++)
          weight[unit] <= 5'(unit) < odd_weight;
      end
    end
  end

endmodule
