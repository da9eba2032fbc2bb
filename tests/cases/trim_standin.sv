// Stand-in for the viogap model with a known parabola, for the production-trim tests.
module viogap #(
  parameter real PTAT_SHARE      = 0.4,   // PTAT part of vcore
  parameter real LSB_FRACTION    = 0.00475, // R0 + R1 change per R1 code
  parameter real R1_TARGET_LOW   = 16.0,  // R1 code for 1.200 V with R0 code 0 or 1
  parameter real R1_TARGET_HIGH  = 16.0,  // same with R0 code 2 or 3
  parameter integer R0_BEST_LOW  = 2,     // flattest R0 code with R1 below 16
  parameter integer R0_BEST_HIGH = 2,     // same with R1 at 16 or above
  parameter real R0_LEVEL_MV     = 0.0,   // level per R0 step away from the flattest code
  parameter real CURVE_MV        = 2.0,   // bow with Icomp removed
  parameter real TILT_UV_PER_C   = 0.0,   // slope per R0 step below code 3
  parameter real NAN_BELOW_C     = -1000.0,
  parameter real DIE_VBE_MV      = 0.0,
  parameter real DIE_PTAT_PCT    = 0.0,
  parameter real DIE_ICOMP_PCT   = 0.0
) (
  input  real        temp_c,
  input  real        vdd,
  input  logic       range,
  input  logic [4:0] trim_r1,
  input  logic [1:0] trim_r0,
  output real        vref
);

  function automatic real vcore(input real temperature, input integer r1, input integer r0);
    real target, bow, cancel, gain, level;
    integer best;
    target = r0 >= 2 ? R1_TARGET_HIGH : R1_TARGET_LOW;
    best   = r1 >= 16 ? R0_BEST_HIGH : R0_BEST_LOW;
    cancel = (1.0 + DIE_ICOMP_PCT / 100.0) * (4.0 + 2.0 * r0) / (4.0 + 2.0 * best);
    bow    = ((temperature - 42.5) / 82.5) ** 2 - 1.0 / 3.0;
    gain   = (1.0 + DIE_PTAT_PCT / 100.0) * (1.0 + LSB_FRACTION * (r1 - 16)) / (1.0 + LSB_FRACTION * (target - 16));
    level  = 1.2e3 * PTAT_SHARE * (gain - 1.0) + 1.176 * DIE_VBE_MV
             + R0_LEVEL_MV * (r0 - best) + 1e-3 * TILT_UV_PER_C * (r0 - 3) * (temperature - 27.0);
    return 1.2 + 1e-3 * (level + CURVE_MV * (1.0 - cancel) * bow);
  endfunction

  // X or Z anywhere, or a die outside its stand-in range, reads as NaN
  assign vref = ($isunknown({range, trim_r1, trim_r0}) || temp_c < NAN_BELOW_C) ? 0.0 / 0.0
              : (range ? 2.0 : 1.0) * vcore(temp_c, trim_r1, trim_r0);

endmodule
