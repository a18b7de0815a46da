// ICP count limits in the wrong order
package model_icp_rising_pkg;
  localparam int unsigned ICP_LIMIT_1 = 1003;
  localparam int unsigned ICP_LIMIT_2 = 1024;
  localparam int unsigned ICP_LIMIT_3 = 1045;
endpackage
