// ICP count limits with a declaration of another type
package model_icp_untyped_pkg;
  localparam int unsigned ICP_LIMIT_1 = 1045;
  localparam ICP_LIMIT_2 = 1024;
  localparam int unsigned ICP_LIMIT_3 = 1003;
endpackage
