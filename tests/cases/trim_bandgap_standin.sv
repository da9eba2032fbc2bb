// Stand-in for the viogap model built from the core equation, for trying the trim on a bandgap curve.
module viogap #(
  parameter real VBE_V       = 0.6131,  // VBE1 at 27 C
  parameter real PTAT_V      = 0.4100,  // PTAT term at 27 C, R1 code 16
  parameter real BOW_GAIN    = 3.0,     // VBE curvature, in VT ln T
  parameter real LSB_FRACTION = 0.00475, // R0 + R1 change per R1 code
  parameter real ICOMP_MV    = 3.0,     // Icomp R0 at 125 C, R0 code 2
  parameter real ICOMP_TAU_C = 14.4,    // leakage doubles every 10 C
  parameter real DIVIDER     = 1.176,
  parameter real DIE_VBE_MV    = 0.0,
  parameter real DIE_PTAT_PCT  = 0.0,
  parameter real DIE_ICOMP_PCT = 0.0
) (
  input  real        temp_c,
  input  real        vdd,
  input  logic       range,
  input  logic [4:0] trim_r1,
  input  logic [1:0] trim_r0,
  output real        vref
);

  localparam real ROOM_K = 300.15;
  localparam real BOLTZMANN_Q = 8.617333e-5;

  function automatic real vcore(input real temperature, input integer r1, input integer r0);
    real kelvin, thermal, vbe, ptat, icomp;
    kelvin  = temperature + 273.15;
    thermal = BOLTZMANN_Q * kelvin;
    vbe     = VBE_V + 1e-3 * DIE_VBE_MV - PTAT_V / ROOM_K * (kelvin - ROOM_K)
              - BOW_GAIN * (thermal * $ln(kelvin / ROOM_K) - BOLTZMANN_Q * (kelvin - ROOM_K));
    ptat    = PTAT_V * (1.0 + DIE_PTAT_PCT / 100.0) * (1.0 + LSB_FRACTION * (r1 - 16)) * kelvin / ROOM_K;
    icomp   = 1e-3 * ICOMP_MV * (1.0 + DIE_ICOMP_PCT / 100.0) * (4.0 + 2.0 * r0) / 8.0
              * $exp((temperature - 125.0) / ICOMP_TAU_C);
    return DIVIDER * (vbe + ptat + icomp);
  endfunction

  assign vref = $isunknown({range, trim_r1, trim_r0}) ? 0.0 / 0.0
              : (range ? 2.0 : 1.0) * vcore(temp_c, trim_r1, trim_r0);

endmodule
