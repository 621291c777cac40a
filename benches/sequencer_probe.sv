// Sequencer with its switch groups and D_off broken out for the cocotb bench.
`timescale 1ns/1ps
module sequencer_probe
  import kahcds_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        cmp_q,
  input  logic        test_trim,
  input  logic [6:0]  trim_in,
  input  logic [7:0]  doff_in,
  output logic        sa,
  output logic        ta,
  output logic        sb,
  output logic        tb,
  output logic        rt,
  output logic        rp,
  output logic        xt,
  output logic        xp,
  output logic        c1,
  output logic        az,
  output logic        px_rst,
  output logic        px_tx,
  output logic        cmp_clk,
  output logic        ramp_run,
  output logic [6:0]  trim,
  output logic [10:0] code,
  output logic        done,
  output logic        ready,
  output logic [7:0]  d_off,
  output logic [15:0] events     // the bits above that the bench follows, in one vector
);

  ctrl_t ctrl;

  sequencer core (
    .clk, .rst_n, .start, .cmp_q, .test_trim, .trim_in, .doff_in,
    .ctrl, .cmp_clk, .ramp_run, .trim, .code, .done, .ready
  );

  assign {sa, ta, sb, tb, rt, rp, xt, xp} = {ctrl.sa, ctrl.ta, ctrl.sb, ctrl.tb, ctrl.rt, ctrl.rp,
                                             ctrl.xt, ctrl.xp};
  assign {c1, az, px_rst, px_tx}           = {ctrl.c1, ctrl.az, ctrl.px_rst, ctrl.px_tx};
  assign d_off                             = core.d_off;
  assign events = {az, xp, xt, rt, rp, ta, tb, sa, sb, c1, px_rst, px_tx, cmp_clk, ramp_run, done, ready};

endmodule
