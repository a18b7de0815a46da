// ICP count limits in plain decimal
package model_icp_good_pkg;
  localparam int unsigned BIAS_CYCLES = 200;
  localparam int unsigned ICP_LIMIT_1 = 1_045;   // 2.45 GHz
  localparam int unsigned ICP_LIMIT_2 = 1024;
  localparam int unsigned ICP_LIMIT_3 = 1003;
  // localparam int unsigned ICP_LIMIT_1 = 9999;
  /* localparam int unsigned ICP_LIMIT_2 = 9998; */
  localparam logic [11:0] LIMIT_SUM = ICP_LIMIT_1 + ICP_LIMIT_2;
endpackage
