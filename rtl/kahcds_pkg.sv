// Slot lengths and control word of the kahcds conversion.
`timescale 1ns/1ps
package kahcds_pkg;

  // SLOTS, IN 100 MHZ CLOCK PERIODS
  localparam int RESET_LEN    = 12;
  localparam int RST_INT_LEN  = 64;
  localparam int TRANSFER_LEN = 12;
  localparam int SIG_INT_LEN  = 64;
  localparam int ALIGN_LEN    = 12;
  localparam int RAMP_LEN     = 132;
  localparam int DONE_LEN     = 2;

  localparam int RST_INT_AT  = RESET_LEN;
  localparam int TRANSFER_AT = RST_INT_AT + RST_INT_LEN;
  localparam int SIG_INT_AT  = TRANSFER_AT + TRANSFER_LEN;
  localparam int ALIGN_AT    = SIG_INT_AT + SIG_INT_LEN;
  localparam int RAMP_AT     = ALIGN_AT + ALIGN_LEN;
  localparam int DONE_AT     = RAMP_AT + RAMP_LEN;
  localparam int TOTAL_LEN   = DONE_AT + DONE_LEN;

  localparam int CLK_PERIOD_NS = 10;
  localparam int CYCLE_LEN     = 4;   // one integration cycle, phi1 then phi2
  localparam int CYCLES        = 16;  // sampling cycles in each half
  localparam int COARSE_STEP   = 128;

  // events inside RESET, TRANSFER and ALIGN, counted from the slot start
  localparam int PX_RST_END   = 4;
  localparam int CF_RST_END   = 4;
  localparam int CY_PRE_END   = 8;    // Cy follows the output until here, before the auto-zero ends
  localparam int RAMP_RST_END = 8;
  localparam int AZ_END       = 9;
  localparam int CX1_AT       = 10;   // right plate to vg; left plate follows one period later
  localparam int PX_TX_AT     = 1;
  localparam int PX_TX_END    = 5;
  localparam int FLIP_AT      = 4;
  localparam int CY_END       = 10;
  localparam int CX2_AT       = 8;    // inside ALIGN, with the second reference step

  // START-UP CALIBRATION
  localparam int TRIM_BITS          = 7;
  localparam int CAL_CX_STEPS       = 5;    // fixed charge before A and B, about 10 counts
  localparam int CAL_RAMP_LEN       = 180;  // counts of the A and B ramps
  localparam int CAL_PAIRS          = 16;   // A and B pairs for each trim bit
  localparam int CAL_FINAL_PAIRS    = 64;   // pairs for each of t* and t* + 1
  localparam int OFFSET_CONVERSIONS = 16;   // conversions without the transfer pulse for D_off

  // calibration conversion: RESET, the extra Cx steps, one Cr step, the ramp
  localparam int CAL_CX_STEP_LEN = 6;       // right plate 4 clk, left plate 4 clk one later, one idle
  localparam int CAL_CX_LEN      = CX1_AT + (CAL_CX_STEPS + 1) * CAL_CX_STEP_LEN - RESET_LEN;
  localparam int CAL_REF_LEN     = 2;
  localparam int CAL_DONE_LEN    = 2;

  localparam int CAL_CX_AT     = RESET_LEN;
  localparam int CAL_REF_AT    = CAL_CX_AT + CAL_CX_LEN;
  localparam int CAL_RAMP_AT   = CAL_REF_AT + CAL_REF_LEN;
  localparam int CAL_DONE_AT   = CAL_RAMP_AT + CAL_RAMP_LEN;
  localparam int CAL_TOTAL_LEN = CAL_DONE_AT + CAL_DONE_LEN;

  // CONTROL WORD, ONE BIT A SWITCH GROUP
  typedef struct packed {
    logic sa;        // Cs_A on the column
    logic ta;        // Cs_A transfer
    logic sb;
    logic tb;
    logic rt;        // Cr right plate on vg
    logic rp;        // Cr left plate on vrefp
    logic xt;        // Cx right plate on vg
    logic xp;        // Cx left plate on vrefp
    logic yt;        // Cy right plate on vg
    logic yu;        // Cy left plate on out
    logic yc;        // Cy left plate on vcm
    logic cr;        // integrator reset
    logic c0;        // Cf bottom plate on vg
    logic c0o;       // Cf top plate on out
    logic c1;        // Cf flipped
    logic az;        // comparator auto-zero
    logic fire;      // comparator decision
    logic ramp_rst;
    logic px_rst;
    logic px_tx;
  } ctrl_t;

  // idle: integrator and comparator held in reset, both Cs on the column
  function automatic ctrl_t idle_ctrl();
    ctrl_t c;
    c          = '0;
    c.sa       = 1'b1;
    c.sb       = 1'b1;
    c.yc       = 1'b1;
    c.cr       = 1'b1;
    c.c0       = 1'b1;
    c.az       = 1'b1;
    c.ramp_rst = 1'b1;
    return c;
  endfunction

endpackage
