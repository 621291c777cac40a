// Conversion sequencer of one kahcds channel, on the 100 MHz clock.
`timescale 1ns/1ps
module sequencer
  import kahcds_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        cmp_q,
  input  logic [6:0]  trim_in,
  output ctrl_t       ctrl,
  output logic        cmp_clk,
  output logic        ramp_run,
  output logic [6:0]  trim,
  output logic [10:0] code,
  output logic        done
);

  // SLOT COUNTER
  logic       busy;
  logic [8:0] slot;
  logic       last_slot;

  assign last_slot = (slot == 9'(TOTAL_LEN - 1));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy <= 1'b0;
      slot <= '0;
    end else if (!busy) begin
      busy <= start;
      slot <= '0;
    end else begin
      busy <= !last_slot;
      slot <= last_slot ? '0 : slot + 9'd1;
    end

  // DECISIONS
  // The comparator fires on a rising clock edge and is read on the falling
  // edge, so its decision can steer the very next period of the schedule.
  logic decision;
  logic fired;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) decision <= 1'b0;
    else if (fired) decision <= cmp_q;

  // SCHEDULE
  typedef enum logic [1:0] {STEP_NONE, STEP_UP, STEP_DOWN} step_t;

  typedef struct packed {
    ctrl_t ctrl;
    step_t step;          // coarse count change in this period
    logic  ramp_window;   // the comparator may fire in RAMP
  } slot_t;

  function automatic logic in_range(int n, int from, int to);
    return n >= from && n < to;
  endfunction

  function automatic slot_t decode(int n, logic decision);
    slot_t s;
    int t;
    int cycle;
    int pos;
    logic second;

    s.ctrl        = idle_ctrl();
    s.step        = STEP_NONE;
    s.ramp_window = 1'b0;

    s.ctrl.px_rst   = in_range(n, 0, PX_RST_END);
    s.ctrl.cr       = in_range(n, 0, CF_RST_END);
    s.ctrl.c0o      = in_range(n, CF_RST_END, TRANSFER_AT + FLIP_AT);
    s.ctrl.c0       = n < TRANSFER_AT + FLIP_AT;
    s.ctrl.c1       = n >= TRANSFER_AT + FLIP_AT;
    s.ctrl.ramp_rst = n < RAMP_RST_END || n >= DONE_AT;
    s.ctrl.az       = n < AZ_END || n >= DONE_AT;
    s.ctrl.yu       = n < CY_PRE_END;
    s.ctrl.yc       = n >= TRANSFER_AT + FLIP_AT + 1;
    s.ctrl.xt       = in_range(n, CX1_AT, CX1_AT + 4) ||
                      in_range(n, ALIGN_AT + CX2_AT, ALIGN_AT + CX2_AT + 4);
    s.ctrl.xp       = in_range(n, CX1_AT + 1, CX1_AT + 5) ||
                      in_range(n, ALIGN_AT + CX2_AT + 1, ALIGN_AT + CX2_AT + 5);

    // integration halves
    if (in_range(n, RST_INT_AT, TRANSFER_AT) || in_range(n, SIG_INT_AT, ALIGN_AT)) begin
      second = n >= SIG_INT_AT;
      t      = n - (second ? SIG_INT_AT : RST_INT_AT);
      cycle  = t / CYCLE_LEN + 1;
      pos    = t % CYCLE_LEN;
      s.ctrl.sa   = cycle % 2 == 1;
      s.ctrl.ta   = cycle % 2 == 0 && pos >= 2;
      s.ctrl.sb   = cycle == 1 || cycle % 2 == 0;
      s.ctrl.tb   = cycle % 2 == 1 && cycle >= 3 && pos >= 2;
      s.ctrl.rt   = cycle >= 2 && pos >= 2;
      s.ctrl.rp   = cycle >= 2 && pos >= 2 && decision;
      s.ctrl.fire = cycle >= 2 && pos == 0;
      if (cycle >= 2 && pos == 2 && decision) begin
        if (second) s.step = STEP_DOWN;
        else        s.step = STEP_UP;
      end
    end

    // transfer 16 of the reset half, then the flip
    if (in_range(n, TRANSFER_AT, SIG_INT_AT)) begin
      t = n - TRANSFER_AT;
      s.ctrl.sa    = 1'b1;
      s.ctrl.sb    = t >= FLIP_AT;
      s.ctrl.tb    = in_range(t, 2, 4);
      s.ctrl.rt    = in_range(t, 2, 4);
      s.ctrl.rp    = in_range(t, 2, 4) && decision;
      s.ctrl.fire  = t == 0;
      s.ctrl.px_tx = in_range(t, PX_TX_AT, PX_TX_END);
      s.ctrl.yt    = in_range(t, FLIP_AT, CY_END);
      if (t == 2 && decision) s.step = STEP_UP;
    end

    // transfer 16 of the signal half, then two reference steps
    if (in_range(n, ALIGN_AT, RAMP_AT)) begin
      t = n - ALIGN_AT;
      s.ctrl.sa   = 1'b1;
      s.ctrl.sb   = 1'b0;
      s.ctrl.tb   = in_range(t, 2, 4);
      s.ctrl.rt   = in_range(t, 2, 4) || in_range(t, 6, 8) || in_range(t, 10, 12);
      s.ctrl.fire = t == 0 || t == 4 || t == 8;
      case (t)
        2, 3, 6, 7, 10, 11: s.ctrl.rp = decision;
        5:                  s.ctrl.rp = !decision;   // an upward step samples vrefp
        default:            s.ctrl.rp = 1'b0;
      endcase
      if ((t == 2 || t == 6 || t == 10) && decision) s.step = STEP_DOWN;
      if (t == 6 && !decision) s.step = STEP_UP;
    end

    if (in_range(n, RAMP_AT, DONE_AT)) s.ramp_window = 1'b1;
    return s;
  endfunction

  slot_t now;
  ctrl_t next_ctrl;
  step_t step;
  logic  ramp_window;

  assign now         = decode(int'(slot), decision);
  assign next_ctrl   = busy ? now.ctrl : idle_ctrl();
  always_comb
    if (busy) step = now.step;
    else      step = STEP_NONE;
  assign ramp_window = busy && now.ramp_window;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) ctrl <= idle_ctrl();
    else        ctrl <= next_ctrl;

  // RAMP AND FINE COUNT
  logic tripped;
  logic ramp_fire;
  logic fine_step;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tripped  <= 1'b0;
      ramp_run <= 1'b0;
    end else begin
      if (!busy) tripped <= 1'b0;
      else if (ramp_fire && decision) tripped <= 1'b1;
      ramp_run <= busy && in_range(int'(slot), RAMP_AT, DONE_AT) && !(tripped || (ramp_fire && decision));
    end

  // ramp_fire marks a period whose comparator result is read at its end
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) ramp_fire <= 1'b0;
    else        ramp_fire <= ramp_window && !tripped && !(ramp_fire && decision);

  assign fine_step = ramp_fire && !decision && !tripped;

  logic fire_enable;
  logic ramp_clk;

  assign fire_enable = ramp_window && !tripped && !(ramp_fire && decision);

  clock_gate fire_gate (.clk(clk), .enable(fire_enable), .gated_clk(ramp_clk));

  assign cmp_clk = ctrl.fire | ramp_clk;
  assign fired   = ctrl.fire | ramp_fire;

  // CODE COUNTER
  // One signed counter holds D; its clock runs only in periods that change it.
  logic signed [12:0] count;
  logic               count_enable;
  logic               count_clk;
  logic               clear;

  assign clear        = busy && slot == '0;
  assign count_enable = clear || step != STEP_NONE || fine_step;

  clock_gate count_gate (.clk(clk), .enable(count_enable), .gated_clk(count_clk));

  always_ff @(posedge count_clk or negedge rst_n)
    if (!rst_n)                count <= '0;
    else if (clear)            count <= '0;
    else if (step == STEP_UP)   count <= count + 13'sd128;
    else if (step == STEP_DOWN) count <= count - 13'sd128;
    else                       count <= count + 13'sd1;

  // OUTPUT CODE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code <= '0;
      done <= 1'b0;
      trim <= '0;
    end else begin
      if (!busy) trim <= trim_in;
      done <= busy && int'(slot) >= DONE_AT;
      if (busy && int'(slot) == DONE_AT) begin
        if (count < 0)          code <= '0;
        else if (count > 2047)  code <= 11'd2047;
        else                    code <= 11'(count);
      end
    end

endmodule
