// Real-number model of the viogap bandgap reference, with parameters fitted at one corner.
module viogap #(
  // VBE1
  parameter real VG0_V        = 1.17,   // extrapolated bandgap voltage
  parameter real VBE_T0_V     = 0.65,   // VBE1 at 27 C
  parameter real ETA          = 3.0,    // VBE1 curvature exponent
  parameter real VBE_LEAK_MV  = 0.0,    // VBE1 shift at 125 C that follows the leakage

  // PTAT gain, 2 V_U / (VT ln 8) with V_U the drop on one unit segment
  parameter real PTAT_N0      = 1.0,
  parameter real PTAT_N1      = 0.0,    // per 100 K from 27 C
  parameter real PTAT_N2      = 0.0,    // per (100 K)^2
  parameter real PTAT_LEAK    = 0.0,    // rise at 125 C that follows the leakage

  // string segments in units U of the matched R1 segment, R2 = 4 U
  parameter real R1_FIX_U     = 3.39,
  parameter real R1_LSB_U     = 0.098,
  parameter real R0_FIX_U     = 4.0,
  parameter real R0_BIT1_U    = 4.0,
  parameter real RON_LSB      = 0.004,  // closed R1 switch over its segment at 27 C
  parameter real RON_TC       = 0.0,    // per 100 K, exponential
  parameter real RON_MATCH    = 0.0016, // closed matched R1 switch over its segment at 27 C
  parameter real RON_R0       = 0.0022, // closed R0 switch over its segment at 27 C

  // Icomp R0 at R0 code 2 against temperature
  parameter real ICOMP_MV     = 2.5,    // at 125 C
  parameter real ICOMP_XTI    = 0.0,
  parameter real ICOMP_EG     = 20.0,   // activation, in units of k T at 125 C

  // divider vcore over vb, with the base current it carries
  parameter real DIV0         = 1.1765,
  parameter real DIV1         = 0.0,    // per 100 K
  parameter real DIV2         = 0.0,    // per (100 K)^2

  // buffer
  parameter real BUF_GAIN0    = 1.0,
  parameter real BUF_GAIN1    = 2.0,
  parameter real BUF_OFS0_MV  = 0.0,    // input offset at 27 C, 1.2 V range
  parameter real BUF_OFS1_MV  = 0.0,    // input offset at 27 C, 2.4 V range
  parameter real BUF_OFS0_TC  = 0.0,    // mV per 100 K
  parameter real BUF_OFS1_TC  = 0.0,

  // corner figures of the whole circuit
  parameter real T_START_US   = 0.0,    // supply ramp to 0.1% of the final vref
  parameter real VN_1K_NV     = 0.0,    // nV/rtHz at 1 kHz, 1.2 V range
  parameter real PSRR_1K_DB   = 0.0,    // 1 kHz, 2.4 V range

  // one die
  parameter real DIE_VBE_MV    = 0.0,   // VBE1 offset at 27 C (mV)
  parameter real DIE_PTAT_PCT  = 0.0,   // error of the PTAT gain (%)
  parameter real DIE_ICOMP_PCT = 0.0    // error of Icomp (%)
) (
  input  real        temp_c,
  input  real        vdd,               // the model holds from 3.0 to 3.6 V
  input  logic       range,
  input  logic [4:0] trim_r1,
  input  logic [1:0] trim_r0,
  output real        vref
);

  localparam real K_OVER_Q = 8.617333262e-5;
  localparam real T0_K     = 300.15;
  localparam real THOT_K   = 398.15;

  // LEAKAGE SHAPE, 1 AT 125 C
  function automatic real leakage(input real kelvin);
    return $exp(ICOMP_XTI * $ln(kelvin / THOT_K) + ICOMP_EG * (1.0 - THOT_K / kelvin));
  endfunction

  function automatic real vbe1(input real kelvin);
    real vt;
    vt = K_OVER_Q * kelvin;
    return VG0_V - (VG0_V - VBE_T0_V) * kelvin / T0_K - (ETA - 1.0) * vt * $ln(kelvin / T0_K)
           + 1e-3 * VBE_LEAK_MV * leakage(kelvin) + 1e-3 * DIE_VBE_MV;
  endfunction

  // drop on one unit segment: PTAT gain times VT ln 8 / 2
  function automatic real unit_drop(input real kelvin);
    real x;
    x = (kelvin - T0_K) / 100.0;
    return (PTAT_N0 + PTAT_N1 * x + PTAT_N2 * x * x + PTAT_LEAK * leakage(kelvin))
           * K_OVER_Q * kelvin * $ln(8.0) / 2.0 * (1.0 + DIE_PTAT_PCT / 100.0);
  endfunction

  // R1 and R0 in units U; a closed switch leaves its own fraction of the segment
  function automatic real r1_units(input real kelvin, input logic [4:0] r1, input logic [1:0] r0);
    real ron;
    ron = $exp(RON_TC * (kelvin - T0_K) / 100.0);
    return R1_FIX_U + R1_LSB_U * (r1 + RON_LSB * ron * (31 - r1))
           + (r0[1] ? 4.0 * RON_MATCH * ron : 4.0) + (r0[0] ? 2.0 * RON_MATCH * ron : 2.0);
  endfunction

  function automatic real r0_units(input real kelvin, input logic [1:0] r0);
    real ron;
    ron = $exp(RON_TC * (kelvin - T0_K) / 100.0);
    return R0_FIX_U + (r0[1] ? R0_BIT1_U : R0_BIT1_U * RON_R0 * ron)
           + (r0[0] ? R0_BIT1_U / 2.0 : R0_BIT1_U / 2.0 * RON_R0 * ron);
  endfunction

  function automatic real icomp_r0(input real kelvin, input logic [1:0] r0);
    return 1e-3 * ICOMP_MV * leakage(kelvin) * (1.0 + DIE_ICOMP_PCT / 100.0)
           * r0_units(kelvin, r0) / r0_units(kelvin, 2'd2);
  endfunction

  // BRANCH EQUATIONS
  real kelvin, x, vbg, vcore;

  always @* begin
    kelvin = temp_c + 273.15;
    x = (kelvin - T0_K) / 100.0;
    if ((^{range, trim_r1, trim_r0}) === 1'bx) begin
      vref = 0.0 / 0.0;
    end else begin
      vbg = vbe1(kelvin) + unit_drop(kelvin) * (r1_units(kelvin, trim_r1, trim_r0) + r0_units(kelvin, trim_r0))
            - icomp_r0(kelvin, trim_r0);
      vcore = vbg * (DIV0 + DIV1 * x + DIV2 * x * x);
      if (range)
        vref = BUF_GAIN1 * (vcore + 1e-3 * (BUF_OFS1_MV + BUF_OFS1_TC * x));
      else
        vref = BUF_GAIN0 * (vcore + 1e-3 * (BUF_OFS0_MV + BUF_OFS0_TC * x));
    end
  end

endmodule
