// Stand-in die for the production-trim tests: R1 code 15 and R0 code 1 are exact, and an R0 step
// away from code 1 moves the level by 2 mV, so the trim takes a second pass.
`define VIOGAP_PARAMS .R1_TARGET_LOW(15.0), .R1_TARGET_HIGH(15.0), .R0_BEST_LOW(1), .R0_BEST_HIGH(1), .R0_LEVEL_MV(2.0)
