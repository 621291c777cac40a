// Conversion sequencer of one kahcds channel, on the 100 MHz clock.
`timescale 1ns/1ps
module sequencer
  import kahcds_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        cmp_q,
  input  logic        test_trim,      // load trim_in and doff_in, no start-up calibration
  input  logic [6:0]  trim_in,
  input  logic [7:0]  doff_in,
  output ctrl_t       ctrl,
  output logic        cmp_clk,
  output logic        ramp_run,
  output logic [6:0]  trim,
  output logic [10:0] code,
  output logic        done,
  output logic        ready
);

  // START-UP PHASE
  typedef enum logic [1:0] {BOOT, SEARCH, OFFSET, READY} phase_t;

  phase_t phase;
  logic   calibrating;
  logic   offsetting;

  assign calibrating = phase == SEARCH;
  assign offsetting  = phase == OFFSET;
  assign ready       = phase == READY;

  // SLOT COUNTER
  // The calibration runs its conversions back to back. After it, start launches each one.
  logic       busy;
  logic [8:0] slot;
  logic       last_slot;
  logic       launch;
  logic       carry_on;

  assign last_slot = slot == (calibrating ? 9'(CAL_TOTAL_LEN - 1) : 9'(TOTAL_LEN - 1));
  assign launch    = ready ? start : phase == BOOT && !test_trim;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy <= 1'b0;
      slot <= '0;
    end else if (!busy) begin
      busy <= launch;
      slot <= '0;
    end else begin
      busy <= !last_slot || carry_on;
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

  // Cx switch pattern of a calibration conversion, one bit a slot, RESET's own step first
  localparam int CX_SLOTS = CAL_REF_AT;

  function automatic logic [CX_SLOTS-1:0] cx_pattern(int lead);
    logic [CX_SLOTS-1:0] pattern;
    pattern = '0;
    for (int k = 0; k <= CAL_CX_STEPS; k++)
      for (int t = lead; t < lead + 4; t++)
        pattern[CX1_AT + k * CAL_CX_STEP_LEN + t] = 1'b1;
    return pattern;
  endfunction

  localparam logic [CX_SLOTS-1:0] CX_RIGHT = cx_pattern(0);
  localparam logic [CX_SLOTS-1:0] CX_LEFT  = cx_pattern(1);

  // calibration conversion: RESET as above, the extra Cx steps, Cr's step (B only), the ramp
  function automatic slot_t cal_decode(int n, logic reference);
    slot_t s;

    s.ctrl        = idle_ctrl();
    s.step        = STEP_NONE;
    s.ramp_window = in_range(n, CAL_RAMP_AT, CAL_DONE_AT);

    s.ctrl.px_rst   = in_range(n, 0, PX_RST_END);
    s.ctrl.cr       = in_range(n, 0, CF_RST_END);
    s.ctrl.c0o      = n >= CF_RST_END;
    s.ctrl.ramp_rst = n < RAMP_RST_END || n >= CAL_DONE_AT;
    s.ctrl.az       = n < AZ_END || n >= CAL_DONE_AT;
    s.ctrl.yu       = n < CY_PRE_END;
    s.ctrl.yc       = 1'b0;

    if (n < CX_SLOTS) begin
      s.ctrl.xt = CX_RIGHT[n];
      s.ctrl.xp = CX_LEFT[n];
    end

    // Cr's right plate switches in A too, so A and B carry the same switch charge
    s.ctrl.rt = in_range(n, CAL_REF_AT, CAL_RAMP_AT);
    s.ctrl.rp = s.ctrl.rt && reference;
    return s;
  endfunction

  slot_t now;
  ctrl_t next_ctrl;
  step_t step;
  logic  ramp_window;
  logic  reference;

  // A process, not an assign, so that Icarus evaluates only the decoder in use.
  always @*
    if (calibrating) now = cal_decode(int'(slot), reference);
    else             now = decode(int'(slot), decision);

  ctrl_t slot_ctrl;

  assign slot_ctrl   = busy ? now.ctrl : idle_ctrl();
  assign step        = step_t'(busy ? now.step : STEP_NONE);
  assign ramp_window = busy && now.ramp_window;

  // the offset conversions see the reset level in both halves
  always_comb begin
    next_ctrl = slot_ctrl;
    if (offsetting) next_ctrl.px_tx = 1'b0;
  end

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
      if (!busy || slot == '0) tripped <= 1'b0;
      else if (ramp_fire && decision) tripped <= 1'b1;
      ramp_run <= ramp_window && !(tripped || (ramp_fire && decision));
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
  logic signed [12:0] count_next;
  logic               count_enable;
  logic               count_clk;
  logic               clear;

  assign clear        = busy && slot == '0;
  assign count_enable = clear || step != STEP_NONE || fine_step;

  always_comb
    if (clear)                  count_next = '0;
    else if (step == STEP_UP)   count_next = count + 13'sd128;
    else if (step == STEP_DOWN) count_next = count - 13'sd128;
    else if (fine_step)         count_next = count + 13'sd1;
    else                        count_next = count;

  clock_gate count_gate (.clk(clk), .enable(count_enable), .gated_clk(count_clk));

  always_ff @(posedge count_clk or negedge rst_n)
    if (!rst_n) count <= '0;
    else        count <= count_next;

  // TRIM SEARCH AND OFFSET
  // These registers change once a calibration conversion, so their clock is gated.
  localparam int SUM_BITS     = 18;
  localparam int OFFSET_SHIFT = $clog2(OFFSET_CONVERSIONS);
  localparam logic signed [SUM_BITS-1:0] BIT_TARGET   = SUM_BITS'(COARSE_STEP * CAL_PAIRS);
  localparam logic signed [SUM_BITS-1:0] FINAL_TARGET = SUM_BITS'(COARSE_STEP * CAL_FINAL_PAIRS);
  localparam logic signed [SUM_BITS-1:0] ROUNDING     = SUM_BITS'(OFFSET_CONVERSIONS / 2);

  logic signed [7:0]          d_off;
  logic [TRIM_BITS-1:0]       kept;
  logic [TRIM_BITS-1:0]       probe;         // bit on trial, zero in the final comparison
  logic                       upper;         // final comparison at t* + 1
  logic [5:0]                 pairs;
  logic [3:0]                 offsets;
  logic signed [SUM_BITS-1:0] accumulator;   // B - A in the search, raw counts for D_off
  logic signed [SUM_BITS-1:0] lower_sum;

  logic                       conversion_end;
  logic                       negate;
  logic signed [SUM_BITS-1:0] sum;
  logic                       pairs_done;
  logic [TRIM_BITS-1:0]       kept_next;
  logic signed [SUM_BITS-1:0] difference;
  logic signed [SUM_BITS-1:0] excess;
  logic                       lower_nearer;
  logic signed [SUM_BITS-1:0] offset_mean;
  logic signed [7:0]          offset_code;
  logic                       test_load;
  logic                       cal_enable;
  logic                       cal_clk;

  // A's count is subtracted, B's and each offset conversion's added
  assign conversion_end = busy && last_slot;
  assign negate         = calibrating && !reference;
  assign sum            = accumulator + (SUM_BITS'(count) ^ {SUM_BITS{negate}}) + SUM_BITS'(negate);
  assign pairs_done     = pairs == (probe != '0 ? 6'(CAL_PAIRS - 1) : 6'(CAL_FINAL_PAIRS - 1));
  assign kept_next      = sum >= BIT_TARGET ? trim : kept;

  // |L - T| <= |S - T| holds exactly when (L - S)(L + S - 2T) <= 0
  assign difference     = lower_sum - sum;
  assign excess         = lower_sum + sum - 2 * FINAL_TARGET;
  assign lower_nearer   = difference == '0 || excess == '0 || difference[SUM_BITS-1] != excess[SUM_BITS-1];

  // the offset measurement starts from ROUNDING, so the shift rounds the mean
  assign offset_mean    = sum >>> OFFSET_SHIFT;
  assign offset_code    = offset_mean > 127 ? 8'sd127 : offset_mean < -128 ? -8'sd128 : 8'(offset_mean);
  assign carry_on       = calibrating || (offsetting && offsets != 4'(OFFSET_CONVERSIONS - 1));

  assign test_load  = ready && test_trim && !busy && (trim != trim_in || d_off != doff_in);
  assign cal_enable = phase == BOOT || (conversion_end && !ready) || test_load;

  clock_gate cal_gate (.clk(clk), .enable(cal_enable), .gated_clk(cal_clk));

  always_ff @(posedge cal_clk or negedge rst_n)
    if (!rst_n) begin
      phase       <= BOOT;
      trim        <= '0;
      d_off       <= '0;
      kept        <= '0;
      probe       <= '0;
      upper       <= 1'b0;
      reference   <= 1'b0;
      pairs       <= '0;
      offsets     <= '0;
      accumulator <= '0;
      lower_sum   <= '0;
    end else begin
      case (phase)
        BOOT:
          if (test_trim) begin
            phase <= READY;
            trim  <= trim_in;
            d_off <= doff_in;
          end else begin
            phase <= SEARCH;
            trim  <= 7'h40;
            probe <= 7'h40;
          end

        SEARCH: begin
          reference <= !reference;
          if (!reference) begin
            accumulator <= sum;
          end else if (!pairs_done) begin
            pairs       <= pairs + 6'd1;
            accumulator <= sum;
          end else begin
            pairs       <= '0;
            accumulator <= '0;
            if (probe != '0) begin
              kept  <= kept_next;
              probe <= probe >> 1;
              if (!probe[0]) trim <= kept_next | (probe >> 1);
              else           trim <= kept_next;
              if (probe[0] && &kept_next) begin
                phase       <= OFFSET;
                accumulator <= ROUNDING;
              end
            end else if (!upper) begin
              upper     <= 1'b1;
              lower_sum <= sum;
              trim      <= kept + 7'd1;
            end else begin
              if (lower_nearer) trim <= kept;
              phase       <= OFFSET;
              accumulator <= ROUNDING;
            end
          end
        end

        OFFSET: begin
          offsets     <= offsets + 4'd1;
          accumulator <= sum;
          if (offsets == 4'(OFFSET_CONVERSIONS - 1)) begin
            phase <= READY;
            d_off <= offset_code;
          end
        end

        READY: begin
          trim  <= trim_in;
          d_off <= doff_in;
        end
      endcase
    end

  // OUTPUT CODE
  // The code takes the counter's next value, so a trip at the last fire still counts.
  logic signed [13:0] offset_free;
  logic               code_enable;
  logic               code_clk;

  assign offset_free = 14'(count_next) - 14'(d_off);
  assign code_enable = busy && ready && int'(slot) == DONE_AT;

  clock_gate code_gate (.clk(clk), .enable(code_enable), .gated_clk(code_clk));

  always_ff @(posedge code_clk or negedge rst_n)
    if (!rst_n)                  code <= '0;
    else if (offset_free < 0)    code <= '0;
    else if (offset_free > 2047) code <= 11'd2047;
    else                         code <= 11'(offset_free);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) done <= 1'b0;
    else        done <= busy && ready && int'(slot) >= DONE_AT;

endmodule
