// Stand-in die whose output is NaN below -20 C, where the R0 trim measures.
`define VIOGAP_PARAMS .NAN_BELOW_C(-20.0)
