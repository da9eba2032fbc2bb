// Stand-in die whose flattest R0 code (1) has a tilt and whose code 3 has none, so a trim that
// picked R0 by box TC would take code 3.
`define VIOGAP_PARAMS .R1_TARGET_LOW(15.0), .R1_TARGET_HIGH(15.0), .R0_BEST_LOW(1), .R0_BEST_HIGH(1), .TILT_UV_PER_C(20.0)
