// Test input: a parameter file whose define is cut short.
`define VIOGAP_PARAMS .VG0_V(1.0065), .VBE_T0_V(0.6107, .ETA(
