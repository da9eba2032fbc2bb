// Core-equation stand-in as a bcs die: Icomp 1.86 times the typical 3.5 mV.
`define VIOGAP_PARAMS .ICOMP_MV(6.51)
