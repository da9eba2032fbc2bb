// Stand-in parameters with a closing parenthesis lost.
`define VIOGAP_PARAMS .R1_TARGET_LOW(15.0, .R1_TARGET_HIGH(15.0)
