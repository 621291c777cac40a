package garbled_pkg;
  localparam int RESET_LEN    = 12;
  localparam int RST_INT_LEN  = RESET_LEN +* 4;
endpackage
