// Sequencer with its ports gathered into vectors for ngspice's d_cosim.
`timescale 1ns/1ps
module sequencer_cosim
  import kahcds_pkg::*;
(
  input  logic [19:0] din,      // doff_in[7:0], test_trim, trim_in[6:0], cmp_q, start, rst_n, clk
  output logic [19:0] result,   // ready, done, code[10:0], trim[6:0]
  output logic [20:0] control   // ramp and comparator controls, then the switch groups
);

  // d_cosim with Icarus stalls on an output vector wider than 32 bits,
  // so the outputs come in two vectors.
  ctrl_t       ctrl;
  logic        cmp_clk;
  logic        ramp_run;
  logic [6:0]  trim;
  logic [10:0] code;
  logic        done;
  logic        ready;

  sequencer core (
    .clk(din[0]), .rst_n(din[1]), .start(din[2]), .cmp_q(din[3]), .trim_in(din[10:4]),
    .test_trim(din[11]), .doff_in(din[19:12]),
    .ctrl, .cmp_clk, .ramp_run, .trim, .code, .done, .ready
  );

  assign result  = {ready, done, code, trim};
  assign control = {ramp_run, cmp_clk, ctrl.px_tx, ctrl.px_rst, ctrl.ramp_rst, ctrl.az, ctrl.c1,
                    ctrl.c0o, ctrl.c0, ctrl.cr, ctrl.yu, ctrl.yc, ctrl.yt, ctrl.xp, ctrl.xt, ctrl.rp,
                    ctrl.rt, ctrl.tb, ctrl.sb, ctrl.ta, ctrl.sa};

endmodule
