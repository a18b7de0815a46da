// ICP count limits with a literal wider than its size
package model_icp_wide_pkg;
  localparam int unsigned ICP_LIMIT_1 = 4'd1045;
  localparam int unsigned ICP_LIMIT_2 = 1024;
  localparam int unsigned ICP_LIMIT_3 = 1003;
endpackage
