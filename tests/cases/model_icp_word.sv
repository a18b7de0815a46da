// ICP count limits with a value that is not a number
package model_icp_word_pkg;
  localparam int unsigned ICP_LIMIT_1 = 1045;
  localparam int unsigned ICP_LIMIT_2 = LIMIT_TWO;
  localparam int unsigned ICP_LIMIT_3 = 1003;
endpackage
