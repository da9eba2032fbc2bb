// Stand-in die on the nominal codes, R1 16 and R0 2.
`define VIOGAP_PARAMS .LSB_FRACTION(0.00475)
