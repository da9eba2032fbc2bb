// Stand-in die that needs R1 code 36, beyond the top of the range.
`define VIOGAP_PARAMS .R1_TARGET_LOW(36.0), .R1_TARGET_HIGH(36.0)
