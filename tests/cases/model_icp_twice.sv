// ICP count limits with the first one declared twice
package model_icp_twice_pkg;
  localparam int unsigned ICP_LIMIT_1 = 1045;
  localparam int unsigned ICP_LIMIT_2 = 1024;
  localparam int unsigned ICP_LIMIT_1 = 1050;
  localparam int unsigned ICP_LIMIT_3 = 1003;
endpackage
