// Reset test: every sequencer output known on the first clock edges after reset.
`timescale 1ns/1ps
module reset_tb;
  import kahcds_pkg::*;

  localparam int EDGES = 8;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        test_trim = 1'b0;
  ctrl_t       ctrl;
  logic        cmp_clk;
  logic        ramp_run;
  logic [6:0]  trim;
  logic [10:0] code;
  logic        done;
  logic        ready;

  sequencer dut (
    .clk, .rst_n, .start(1'b0), .cmp_q(1'b0), .test_trim, .trim_in(7'd37), .doff_in(8'hfd),
    .ctrl, .cmp_clk, .ramp_run, .trim, .code, .done, .ready
  );

  always #5 clk = !clk;

  // one flag a port, set when the port reads x or z on any checked edge
  logic [6:0] unknown;

  task automatic check(input int mode, input int edge_index, input string edge_name);
    logic [6:0] now;
    now = {$isunknown(ctrl), $isunknown(cmp_clk), $isunknown(ramp_run), $isunknown(trim),
           $isunknown(code), $isunknown(done), $isunknown(ready)};
    if (now != '0)
      $display("note: test_trim %0d, %s edge %0d: unknown %s%s%s%s%s%s%s", mode, edge_name, edge_index,
               now[6] ? "ctrl " : "", now[5] ? "cmp_clk " : "", now[4] ? "ramp_run " : "",
               now[3] ? "trim " : "", now[2] ? "code " : "", now[1] ? "done " : "",
               now[0] ? "ready" : "");
    unknown |= now;
  endtask

  // rst_n starts unknown, as at power-up, so its fall is an edge for every flop
  initial begin
    #1;
    for (int mode = 0; mode < 2; mode++) begin
      unknown   = '0;
      rst_n     = 1'b0;
      test_trim = 1'(mode);
      repeat (4) @(posedge clk);
      #2 rst_n = 1'b1;

      // sample just after each edge, once the registers have moved
      for (int edge_index = 0; edge_index < EDGES; edge_index++) begin
        @(posedge clk) #1 check(mode, edge_index, "rising");
        @(negedge clk) #1 check(mode, edge_index, "falling");
      end
      $display("unknown_ports_%0d = %0d", mode, $countones(unknown));
    end
    $finish;
  end

endmodule
