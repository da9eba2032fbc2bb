// Core-equation stand-in with Icomp sized so that R0 code 2 is the flattest at tt.
`define VIOGAP_PARAMS .ICOMP_MV(3.5)
