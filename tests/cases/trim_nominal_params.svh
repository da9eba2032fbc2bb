// Stand-in die on the nominal codes, R1 16 and R0 2.
`define VIOGAP_PARAMS .LSB_MV(3.1)
