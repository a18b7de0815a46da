// ICP count limits as based literals
package model_icp_based_pkg;
  localparam int unsigned ICP_LIMIT_3 = 12'd900;
  localparam int unsigned ICP_LIMIT_2 = 'h3e8;
  localparam int unsigned ICP_LIMIT_1 = 12'b0100_0100_1100;
endpackage
