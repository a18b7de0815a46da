// ICP count limits with a declaration that lacks its semicolon
package model_icp_garbled_pkg;
  localparam int unsigned ICP_LIMIT_1 = 1045;
  localparam int unsigned ICP_LIMIT_2 = 1024
  localparam int unsigned ICP_LIMIT_3 = 1003;
endpackage
