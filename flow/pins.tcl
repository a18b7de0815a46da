# Pin groups of the logic

# Keep each clock port among the outputs that its short branches drive
set_io_pin_constraint -group -order -pin_names {B[3] B[2] B[1] B[0] ICP[1] ICP[0] REFCLK FORCE OFS D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0]}
set_io_pin_constraint -group -order -pin_names {P[3] P[2] CLKDIV P[1] P[0]}
