package broken_pkg;
  localparam int RESET_LEN    = 12;
  localparam int RST_INT_LEN  = 64;
  localparam int TRANSFER_LEN = 12;
  localparam int SIG_INT_LEN  = 64;
  localparam int ALIGN_LEN    = 12;
  localparam int DONE_LEN     = 2;
  localparam int CLK_PERIOD_NS = 10;
endpackage
