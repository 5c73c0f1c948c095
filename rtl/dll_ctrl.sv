// DLL controller
`timescale 1ns / 1ps

module dll_ctrl (
  input  logic        clk_ctrl,
  input  logic        rst_n,
  input  logic        clock_lost,
  input  logic        cmp_hi,
  input  logic        cmp_lo,
  input  logic        order_ok,

  output logic [1:0]  band,               // Gray-coded, so a hop moves one bit
  output logic        preset_up,
  output logic        preset_dn,
  output logic        pd_en,
  output logic        pd_hold,
  output logic [3:0]  pi_even0,
  output logic [3:0]  pi_even1,
  output logic [3:0]  pi_even2,
  output logic [3:0]  pi_even3,
  output logic [3:0]  pi_odd0,
  output logic [3:0]  pi_odd1,
  output logic [3:0]  pi_odd2,
  output logic [3:0]  pi_odd3,
  output logic [15:0] pi_weight0,
  output logic [15:0] pi_weight1,
  output logic [15:0] pi_weight2,
  output logic [15:0] pi_weight3,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail,

  input  logic        reg_clk,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata
);

  // register map
  localparam logic [3:0] ADDR_CTRL       = 4'd0;
  localparam logic [3:0] ADDR_BAND       = 4'd1;
  localparam logic [3:0] ADDR_STATUS     = 4'd2;
  localparam logic [3:0] ADDR_LOCK_COUNT = 4'd3;
  localparam logic [3:0] ADDR_PI_CODE0   = 4'd4;
  localparam logic [3:0] ADDR_PI_CODE1   = 4'd5;
  localparam logic [3:0] ADDR_PI_CODE2   = 4'd6;
  localparam logic [3:0] ADDR_PI_CODE3   = 4'd7;

  localparam int CTRL_ENABLE       = 0;
  localparam int CTRL_RESTART      = 1;
  localparam int CTRL_AUTO_RESTART = 2;
  localparam int CTRL_OVERRIDE     = 3;

  localparam int STATUS_LOL        = 1;
  localparam int STATUS_HARMONIC   = 3;
  localparam int STATUS_STUCK      = 4;
  localparam int STATUS_CLOCK_LOST = 5;

  localparam logic [3:0] CTRL_RESET       = 4'b0101;
  localparam logic [7:0] LOCK_COUNT_RESET = 8'd32;

  // loop rules, in clk_ctrl cycles
  localparam int SETTLE_CYCLES = 14;
  localparam int HOP_WAIT      = 8;
  localparam int CHECK_CYCLES  = 16;
  localparam int STUCK_CYCLES  = 64;
  localparam int HOP_LIMIT     = 6;
  localparam int START_LIMIT   = 3;

  // band number to and from the Gray-coded bus
  function automatic logic [1:0] to_gray(input logic [1:0] number);
    return number ^ (number >> 1);
  endfunction

  function automatic logic [1:0] from_gray(input logic [1:0] code);
    return {code[1], code[1] ^ code[0]};
  endfunction

  // resets

  logic reg_rst_n;
  logic ctrl_rst_n;
  logic core_rst_n;
  logic core_arst_n;

  reset_sync u_reg_reset (
    .clk   (reg_clk),
    .arst_n(rst_n),
    .rst_n (reg_rst_n)
  );

  reset_sync u_ctrl_reset (
    .clk   (clk_ctrl),
    .arst_n(rst_n),
    .rst_n (ctrl_rst_n)
  );

  // hold start-up and tracking in reset while the clock is lost
  // The register transfers stay out of this reset, so a code written before a gap is never replayed after it.
  assign core_arst_n = rst_n && !clock_lost;

  reset_sync u_core_reset (
    .clk   (clk_ctrl),
    .arst_n(core_arst_n),
    .rst_n (core_rst_n)
  );

  // register port, reg_clk domain

  logic [3:0] ctrl_reg;
  logic [1:0] band_override_reg;
  logic [7:0] lock_count_reg;
  logic [6:0] pi_code_reg [4];

  logic       write_ctrl;
  logic       write_band;
  logic       write_status;
  logic       write_lock_count;
  logic [3:0] write_pi_code;
  logic       ctrl_launch;

  assign write_ctrl       = reg_we && reg_addr == ADDR_CTRL;
  assign write_band       = reg_we && reg_addr == ADDR_BAND;
  assign write_status     = reg_we && reg_addr == ADDR_STATUS;
  assign write_lock_count = reg_we && reg_addr == ADDR_LOCK_COUNT;
  assign write_pi_code    = {reg_we && reg_addr == ADDR_PI_CODE3, reg_we && reg_addr == ADDR_PI_CODE2,
                             reg_we && reg_addr == ADDR_PI_CODE1, reg_we && reg_addr == ADDR_PI_CODE0};

  // hold the configuration
  // The restart bit is kept until a transfer carries it, so a later CTRL write can't cancel it.
  always_ff @(posedge reg_clk or negedge reg_rst_n) begin
    if (!reg_rst_n) begin
      ctrl_reg          <= CTRL_RESET;
      band_override_reg <= 2'd0;
      lock_count_reg    <= LOCK_COUNT_RESET;
    end else begin
      if (write_ctrl) begin
        ctrl_reg[CTRL_ENABLE]       <= reg_wdata[CTRL_ENABLE];
        ctrl_reg[CTRL_AUTO_RESTART] <= reg_wdata[CTRL_AUTO_RESTART];
        ctrl_reg[CTRL_OVERRIDE]     <= reg_wdata[CTRL_OVERRIDE];
      end
      if (write_ctrl && reg_wdata[CTRL_RESTART])
        ctrl_reg[CTRL_RESTART] <= 1'b1;
      else if (ctrl_launch)
        ctrl_reg[CTRL_RESTART] <= 1'b0;
      if (write_band)
        band_override_reg <= reg_wdata[1:0];
      if (write_lock_count)
        lock_count_reg <= reg_wdata;
    end
  end

  always_ff @(posedge reg_clk or negedge reg_rst_n) begin
    if (!reg_rst_n) begin
      for (int lane = 0; lane < 4; lane++)
        pi_code_reg[lane] <= 7'd0;
    end else begin
      for (int lane = 0; lane < 4; lane++)
        if (write_pi_code[lane])
          pi_code_reg[lane] <= reg_wdata[6:0];
    end
  end

  // transfers to clk_ctrl

  logic [3:0] ctrl_word;
  logic       ctrl_applied;
  logic [1:0] band_override;
  logic [7:0] lock_count;
  logic [6:0] pi_code [4];

  logic [3:0]  pi_even [4];
  logic [3:0]  pi_odd [4];
  logic [15:0] pi_weight [4];

  // leave the other transfer outputs open
  // The lint's default unused-regexp skips these names, which stands as the waiver for them.
  logic [5:0] unused_launch;
  logic [5:0] unused_applied;

  reg_transfer #(.WIDTH(4), .RESET_VALUE(CTRL_RESET)) u_transfer_ctrl (
    .reg_clk   (reg_clk),
    .reg_rst_n (reg_rst_n),
    .write     (write_ctrl),
    .value     (ctrl_reg),
    .launch    (ctrl_launch),
    .clk_ctrl  (clk_ctrl),
    .ctrl_rst_n(ctrl_rst_n),
    .q         (ctrl_word),
    .applied   (ctrl_applied)
  );

  reg_transfer #(.WIDTH(2), .RESET_VALUE(2'd0)) u_transfer_band (
    .reg_clk   (reg_clk),
    .reg_rst_n (reg_rst_n),
    .write     (write_band),
    .value     (band_override_reg),
    .launch    (unused_launch[4]),
    .clk_ctrl  (clk_ctrl),
    .ctrl_rst_n(ctrl_rst_n),
    .q         (band_override),
    .applied   (unused_applied[4])
  );

  reg_transfer #(.WIDTH(8), .RESET_VALUE(LOCK_COUNT_RESET)) u_transfer_lock_count (
    .reg_clk   (reg_clk),
    .reg_rst_n (reg_rst_n),
    .write     (write_lock_count),
    .value     (lock_count_reg),
    .launch    (unused_launch[5]),
    .clk_ctrl  (clk_ctrl),
    .ctrl_rst_n(ctrl_rst_n),
    .q         (lock_count),
    .applied   (unused_applied[5])
  );

  for (genvar lane = 0; lane < 4; lane++) begin : g_pi
    reg_transfer #(.WIDTH(7), .RESET_VALUE(7'd0)) u_transfer_pi_code (
      .reg_clk   (reg_clk),
      .reg_rst_n (reg_rst_n),
      .write     (write_pi_code[lane]),
      .value     (pi_code_reg[lane]),
      .launch    (unused_launch[lane]),
      .clk_ctrl  (clk_ctrl),
      .ctrl_rst_n(ctrl_rst_n),
      .q         (pi_code[lane]),
      .applied   (unused_applied[lane])
    );

    pi_decode u_decode (
      .clk_ctrl  (clk_ctrl),
      .ctrl_rst_n(ctrl_rst_n),
      .code      (pi_code[lane]),
      .even      (pi_even[lane]),
      .odd       (pi_odd[lane]),
      .weight    (pi_weight[lane])
    );
  end

  assign pi_even0   = pi_even[0];
  assign pi_even1   = pi_even[1];
  assign pi_even2   = pi_even[2];
  assign pi_even3   = pi_even[3];
  assign pi_odd0    = pi_odd[0];
  assign pi_odd1    = pi_odd[1];
  assign pi_odd2    = pi_odd[2];
  assign pi_odd3    = pi_odd[3];
  assign pi_weight0 = pi_weight[0];
  assign pi_weight1 = pi_weight[1];
  assign pi_weight2 = pi_weight[2];
  assign pi_weight3 = pi_weight[3];

  logic enable;
  logic auto_restart;
  logic override;
  logic restart;

  assign enable       = ctrl_word[CTRL_ENABLE];
  assign auto_restart = ctrl_word[CTRL_AUTO_RESTART];
  assign override     = ctrl_word[CTRL_OVERRIDE];
  assign restart      = ctrl_applied && ctrl_word[CTRL_RESTART];

  // start-up and tracking, clk_ctrl domain

  typedef enum logic [1:0] {
    IDLE,
    RUN,
    HALT
  } state_t;

  state_t     state;
  logic [3:0] settle_count;
  logic [3:0] hop_wait;
  logic       check_pending;
  logic [3:0] check_count;
  logic [5:0] stuck_count;
  logic [7:0] window_run;
  logic [7:0] good_run;
  logic [2:0] hop_count;
  logic       went_down;
  logic [1:0] fail_count;
  logic       hi_now;
  logic       lo_now;
  logic       hi_before;
  logic       lo_before;
  logic       order_ok_synced;
  logic       loss_harmonic;
  logic       loss_stuck;
  logic       loss_window;

  sync2 u_order_sync (
    .clk  (clk_ctrl),
    .rst_n(core_rst_n),
    .d    (order_ok),
    .q    (order_ok_synced)
  );

  // decide on this edge
  logic [1:0] band_number;
  logic       in_window;
  logic       at_rail;
  logic       running;
  logic       deciding;
  logic       hop_up;
  logic       hop_down;
  logic       stuck;
  logic       window_missed;
  logic [7:0] lock_target;
  logic [7:0] window_run_next;
  logic [7:0] good_run_next;
  logic       lock_reached;
  logic       harmonic_lock;
  logic       failed_start;
  logic       lost;

  assign band_number = from_gray(band);
  assign in_window   = !hi_now && !lo_now;
  assign at_rail     = (hi_now && band_number == 2'd3) || (lo_now && band_number == 2'd0);
  assign running     = state == RUN && enable && !restart;
  assign deciding    = running && !override && hop_wait == 4'd0 && !check_pending;
  assign hop_up      = deciding && hi_now && hi_before && band_number != 2'd3;
  assign hop_down    = deciding && lo_now && lo_before && band_number != 2'd0;
  assign stuck     = running && !override && at_rail && stuck_count == 6'(STUCK_CYCLES - 1);

  assign window_missed = running && !override && hop_wait == 4'd0 && check_pending && !in_window
                         && check_count == 4'(CHECK_CYCLES - 1);

  // count cycles in the window, a LOCK_COUNT of 0 taken as 1
  assign lock_target     = lock_count == 8'd0 ? 8'd1 : lock_count;
  assign window_run_next = !in_window ? 8'd0 : window_run == 8'hff ? window_run : window_run + 8'd1;
  assign good_run_next   = !(in_window && order_ok_synced) ? 8'd0
                           : good_run == 8'hff ? good_run : good_run + 8'd1;
  assign lock_reached    = good_run_next >= lock_target;
  assign harmonic_lock   = window_run_next >= lock_target && !order_ok_synced;

  // fail a start on up, down, up, a seventh hop, the stuck rule or a harmonic lock
  // A search starts in band 0, so any hop down before lock follows a hop up.
  assign failed_start = running && !lock
                        && (stuck || harmonic_lock
                            || (hop_up && went_down)
                            || ((hop_up || hop_down) && hop_count == 3'(HOP_LIMIT)));

  // lose lock on order_ok low, the stuck rule or the window check
  assign lost = running && lock && (!order_ok_synced || stuck || window_missed);

  always_ff @(posedge clk_ctrl or negedge core_rst_n) begin
    if (!core_rst_n) begin
      state         <= IDLE;
      settle_count  <= 4'd0;
      band          <= 2'd0;
      preset_up     <= 1'b0;
      preset_dn     <= 1'b0;
      pd_hold       <= 1'b0;
      pd_en         <= 1'b0;
      lock          <= 1'b0;
      cal_fail      <= 1'b0;
      hop_wait      <= 4'd0;
      check_pending <= 1'b0;
      check_count   <= 4'd0;
      stuck_count   <= 6'd0;
      window_run    <= 8'd0;
      good_run      <= 8'd0;
      hop_count     <= 3'd0;
      went_down     <= 1'b0;
      fail_count    <= 2'd0;
      hi_now        <= 1'b0;
      lo_now        <= 1'b0;
      hi_before     <= 1'b0;
      lo_before     <= 1'b0;
      loss_harmonic <= 1'b0;
      loss_stuck    <= 1'b0;
      loss_window   <= 1'b0;
    end else begin
      // end the strobes
      preset_up     <= 1'b0;
      preset_dn     <= 1'b0;
      pd_hold       <= 1'b0;
      loss_harmonic <= 1'b0;
      loss_stuck    <= 1'b0;
      loss_window   <= 1'b0;

      // capture the comparators, then keep their history and the rail count
      hi_now      <= cmp_hi;
      lo_now      <= cmp_lo;
      hi_before   <= hi_now;
      lo_before   <= lo_now;
      stuck_count <= at_rail && stuck_count != 6'(STUCK_CYCLES - 1) ? stuck_count + 6'd1 : 6'd0;

      // wait after a hop, then check the window after a hop in lock
      if (hop_wait != 4'd0)
        hop_wait <= hop_wait - 4'd1;
      else if (check_pending) begin
        if (in_window)
          check_pending <= 1'b0;
        check_count <= check_count + 4'd1;
      end

      window_run <= window_run_next;
      good_run   <= good_run_next;

      if (override)
        band <= to_gray(band_override);

      if (restart || (state != IDLE && !enable)) begin
        // stop, or restart at once
        lock       <= 1'b0;
        cal_fail   <= 1'b0;
        fail_count <= 2'd0;
        if (restart && enable)
          cold_start();
        else begin
          state        <= IDLE;
          settle_count <= 4'd0;
          pd_en        <= 1'b0;
        end
      end else begin
        case (state)
          IDLE: begin
            if (enable) begin
              if (settle_count == 4'(SETTLE_CYCLES - 1))
                cold_start();
              else
                settle_count <= settle_count + 4'd1;
            end else
              settle_count <= 4'd0;
          end

          RUN: begin
            pd_en <= 1'b1;
            if (lost) begin
              // drop lock
              lock          <= 1'b0;
              loss_harmonic <= !order_ok_synced;
              loss_stuck    <= stuck;
              loss_window   <= window_missed;
              if (auto_restart)
                cold_start();
              else
                state <= HALT;
            end else if (failed_start) begin
              // count a failed start
              if (fail_count == 2'(START_LIMIT - 1)) begin
                cal_fail <= 1'b1;
                state    <= HALT;
              end else begin
                fail_count <= fail_count + 2'd1;
                cold_start();
              end
            end else begin
              if (!lock && lock_reached) begin
                lock       <= 1'b1;
                fail_count <= 2'd0;
              end
              if (hop_up || hop_down)
                hop(hop_up);
            end
          end

          default: begin
            // stay halted until restart, pump left running
          end
        endcase
      end
    end
  end

  // hop one band, preset and pump hold in one cycle
  task automatic hop(input logic up);
    band          <= to_gray(up ? band_number + 2'd1 : band_number - 2'd1);
    preset_up     <= up;
    preset_dn     <= !up;
    pd_hold       <= 1'b1;
    hop_wait      <= 4'(HOP_WAIT);
    check_pending <= lock;
    check_count   <= 4'd0;
    window_run    <= 8'd0;
    good_run      <= 8'd0;
    if (!lock) begin
      hop_count <= hop_count + 3'd1;
      went_down <= went_down || !up;
    end
  endtask

  // preset band 0 (or the override band) to V_lo with the detector off
  task automatic cold_start();
    state         <= RUN;
    band          <= to_gray(override ? band_override : 2'd0);
    preset_up     <= 1'b1;
    preset_dn     <= 1'b1;
    pd_hold       <= 1'b1;
    pd_en         <= 1'b0;
    hop_wait      <= 4'(HOP_WAIT);
    check_pending <= 1'b0;
    check_count   <= 4'd0;
    stuck_count   <= 6'd0;
    window_run    <= 8'd0;
    good_run      <= 8'd0;
    hop_count     <= 3'd0;
    went_down     <= 1'b0;
  endtask

  // status back to reg_clk

  logic       lock_status;
  logic       cal_fail_status;
  logic [1:0] band_synced;
  logic [1:0] band_before;
  logic [1:0] band_status;

  sync2 #(.WIDTH(2)) u_status_sync (
    .clk  (reg_clk),
    .rst_n(reg_rst_n),
    .d    ({lock, cal_fail}),
    .q    ({lock_status, cal_fail_status})
  );

  sync2 #(.WIDTH(2)) u_band_sync (
    .clk  (reg_clk),
    .rst_n(reg_rst_n),
    .d    (band),
    .q    (band_synced)
  );

  // take the band when two samples agree
  // Both bits can change together at a cold start, and this keeps a read from showing a value the band never had.
  always_ff @(posedge reg_clk or negedge reg_rst_n) begin
    if (!reg_rst_n) begin
      band_before <= 2'd0;
      band_status <= 2'd0;
    end else begin
      band_before <= band_synced;
      if (band_synced == band_before)
        band_status <= from_gray(band_synced);
    end
  end

  // catch loss events
  logic seen_harmonic;
  logic seen_stuck;
  logic seen_window;
  logic seen_clock_lost;
  logic harmonic_sticky;
  logic stuck_sticky;
  logic clock_lost_sticky;

  loss_catch u_catch_harmonic (
    .clk     (reg_clk),
    .rst_n   (reg_rst_n),
    .event_in(loss_harmonic),
    .seen    (seen_harmonic)
  );

  loss_catch u_catch_stuck (
    .clk     (reg_clk),
    .rst_n   (reg_rst_n),
    .event_in(loss_stuck),
    .seen    (seen_stuck)
  );

  loss_catch u_catch_window (
    .clk     (reg_clk),
    .rst_n   (reg_rst_n),
    .event_in(loss_window),
    .seen    (seen_window)
  );

  loss_catch u_catch_clock_lost (
    .clk     (reg_clk),
    .rst_n   (reg_rst_n),
    .event_in(clock_lost),
    .seen    (seen_clock_lost)
  );

  // set sticky bits, write 1 to clear
  always_ff @(posedge reg_clk or negedge reg_rst_n) begin
    if (!reg_rst_n) begin
      lol               <= 1'b0;
      harmonic_sticky   <= 1'b0;
      stuck_sticky      <= 1'b0;
      clock_lost_sticky <= 1'b0;
    end else begin
      if (seen_harmonic || seen_stuck || seen_window || seen_clock_lost)
        lol <= 1'b1;
      else if (write_status && reg_wdata[STATUS_LOL])
        lol <= 1'b0;

      if (seen_harmonic)
        harmonic_sticky <= 1'b1;
      else if (write_status && reg_wdata[STATUS_HARMONIC])
        harmonic_sticky <= 1'b0;

      if (seen_stuck)
        stuck_sticky <= 1'b1;
      else if (write_status && reg_wdata[STATUS_STUCK])
        stuck_sticky <= 1'b0;

      if (seen_clock_lost)
        clock_lost_sticky <= 1'b1;
      else if (write_status && reg_wdata[STATUS_CLOCK_LOST])
        clock_lost_sticky <= 1'b0;
    end
  end

  // select read data
  always_comb begin
    case (reg_addr)
      ADDR_CTRL:       reg_rdata = {4'd0, ctrl_reg[CTRL_OVERRIDE], ctrl_reg[CTRL_AUTO_RESTART], 1'b0,
                                    ctrl_reg[CTRL_ENABLE]};
      ADDR_BAND:       reg_rdata = {6'd0, band_status};
      ADDR_STATUS:     reg_rdata = {band_status, clock_lost_sticky, stuck_sticky, harmonic_sticky,
                                    cal_fail_status, lol, lock_status};
      ADDR_LOCK_COUNT: reg_rdata = lock_count_reg;
      ADDR_PI_CODE0:   reg_rdata = {1'b0, pi_code_reg[0]};
      ADDR_PI_CODE1:   reg_rdata = {1'b0, pi_code_reg[1]};
      ADDR_PI_CODE2:   reg_rdata = {1'b0, pi_code_reg[2]};
      ADDR_PI_CODE3:   reg_rdata = {1'b0, pi_code_reg[3]};
      default:         reg_rdata = 8'd0;
    endcase
  end

endmodule
