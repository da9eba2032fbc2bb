// Stand-in die whose flattest R0 code follows R1 and whose R1 target follows R0, so the codes
// flip on every pass: R1 20 with R0 0, then R1 10 with R0 3, and so on.
`define VIOGAP_PARAMS .R1_TARGET_LOW(10.0), .R1_TARGET_HIGH(20.0), .R0_BEST_LOW(3), .R0_BEST_HIGH(0)
