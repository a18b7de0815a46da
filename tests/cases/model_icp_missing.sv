// ICP count limits with the second one left out
package model_icp_missing_pkg;
  localparam int unsigned ICP_LIMIT_1 = 1045;
  // localparam int unsigned ICP_LIMIT_2 = 1024;
  localparam int unsigned ICP_LIMIT_3 = 1003;
endpackage
