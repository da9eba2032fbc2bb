// Production trim of the viogap model: R1 for the output level, then R0 for the curvature, until both settle.
`include "viogap_params.svh"

module trim_case #(
  parameter real DIE_VBE_MV    = 0.0,
  parameter real DIE_PTAT_PCT  = 0.0,
  parameter real DIE_ICOMP_PCT = 0.0
);

  // TEST CONDITIONS
  localparam real TARGET_V    = 1.200;
  localparam real SUPPLY_V    = 3.3;
  localparam int  MAX_PASSES  = 6;
  localparam int  SETTLE      = 1;       // the model is static
  localparam real SWEEP_LOW   = -40.0;
  localparam real SWEEP_HIGH  = 125.0;
  localparam int  SWEEP_STEPS = 165;     // 1 C

  real        temp_c = 27.0;
  real        vdd    = SUPPLY_V;
  logic       range  = 1'b0;
  logic [4:0] trim_r1;
  logic [1:0] trim_r0;
  real        vref;
  real        r1_temps[] = '{27.0, 85.0};
  real        r0_temps[] = '{-40.0, 27.0, 85.0, 125.0};

  viogap #(`VIOGAP_PARAMS, .DIE_VBE_MV(DIE_VBE_MV), .DIE_PTAT_PCT(DIE_PTAT_PCT), .DIE_ICOMP_PCT(DIE_ICOMP_PCT))
    die (.temp_c(temp_c), .vdd(vdd), .range(range), .trim_r1(trim_r1), .trim_r0(trim_r0), .vref(vref));

  // RESULTS
  string  name;
  integer r1_code;              // four-state, so a code never set reads X
  integer r0_code;
  int     passes;
  real    tc_ppm;
  int     flattest_r0;          // least curvature by the fine sweep at the final R1
  bit     r1_held;              // walk stopped by the end of the R1 range
  integer r1_wanted;
  real    r1_error_mv;

  // TESTER ACCESS
  task automatic apply(input integer r1, input integer r0);
    if ($isunknown(r1) || $isunknown(r0))
      $fatal(1, "%s: unknown trim code r1 %0d r0 %0d", name, r1, r0);
    if (r1 < 0 || r1 > 31)
      $fatal(1, "%s: R1 code %0d outside 0 to 31", name, r1);
    if (r0 < 0 || r0 > 3)
      $fatal(1, "%s: R0 code %0d outside 0 to 3", name, r0);
    trim_r1 = r1[4:0];
    trim_r0 = r0[1:0];
  endtask

  task automatic measure(input real temperature, output real value);
    temp_c = temperature;
    #(SETTLE);
    if ($isunknown(trim_r1) || $isunknown(trim_r0) || $isunknown(range))
      $fatal(1, "%s: unknown input r1 %b r0 %b range %b", name, trim_r1, trim_r0, range);

    // NaN and infinity both fail the difference test
    if (!(vref - vref == 0.0))
      $fatal(1, "%s: vref %f at %.1f C, r1 %0d r0 %0d", name, vref, temperature, trim_r1, trim_r0);
    value = vref;
  endtask

  task automatic level_at(input integer r1, output real value);
    real sample;
    apply(r1, r0_code);
    value = 0.0;
    foreach (r1_temps[i]) begin
      measure(r1_temps[i], sample);
      value += sample / r1_temps.size();
    end
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Peak-to-peak residual after the least-squares line, in volts.
  function automatic real curvature(input real temps[], input real values[]);
    real mean_t, mean_v, spread, slope, residual, low, high;
    int  count;
    count  = temps.size();
    mean_t = 0.0;
    mean_v = 0.0;
    foreach (temps[i]) begin
      mean_t += temps[i] / count;
      mean_v += values[i] / count;
    end
    spread = 0.0;
    slope  = 0.0;
    foreach (temps[i]) begin
      spread += (temps[i] - mean_t) ** 2;
      slope  += (temps[i] - mean_t) * (values[i] - mean_v);
    end
    slope = slope / spread;
    low   = 1e9;
    high  = -1e9;
    foreach (temps[i]) begin
      residual = values[i] - mean_v - slope * (temps[i] - mean_t);
      if (residual < low) low = residual;
      if (residual > high) high = residual;
    end
    return high - low;
  endfunction

  // R1 TRIM
  // Walk from the present code towards the target until a step no longer helps. A walk that
  // still wants a step at either end of the range is held there, and fails the die if the
  // codes settle that way.
  task automatic trim_r1_step();
    real error, next_error, step;
    integer direction, next;
    level_at(r1_code, error);
    error -= TARGET_V;
    direction = error > 0.0 ? -1 : 1;
    r1_held = 0;
    forever begin
      next = r1_code + direction;
      if (next < 0 || next > 31) begin
        level_at(r1_code - direction, step);
        step = magnitude(step - TARGET_V - error);
        if (2.0 * magnitude(error) > step) begin
          r1_held     = 1;
          r1_wanted   = next;
          r1_error_mv = 1e3 * error;
        end
        break;
      end
      level_at(next, next_error);
      next_error -= TARGET_V;
      if (magnitude(next_error) >= magnitude(error)) begin
        step = magnitude(next_error - error);
        if (2.0 * magnitude(error) > step * 1.000001)
          $fatal(1, "%s: R1 code %0d misses the target by %.2f mV, step %.2f mV", name, r1_code,
                 1e3 * error, 1e3 * step);
        break;
      end
      r1_code = next;
      error   = next_error;
    end
    apply(r1_code, r0_code);
  endtask

  // R0 TRIM
  task automatic trim_r0_step();
    real values[] = new[r0_temps.size()];
    real sample, bow, least;
    int  best;
    least = 1e9;
    best  = -1;
    for (int code = 0; code < 4; code++) begin
      apply(r1_code, code);
      // an output argument straight into a dynamic array element crashes vvp 13
      foreach (r0_temps[i]) begin
        measure(r0_temps[i], sample);
        values[i] = sample;
      end
      bow = curvature(r0_temps, values);
      if (bow < least) begin
        least = bow;
        best  = code;
      end
    end
    if (best < 0)
      $fatal(1, "%s: no R0 code chosen", name);
    r0_code = best;
    apply(r1_code, r0_code);
  endtask

  // FINE SWEEP
  task automatic sweep(output real box_ppm, output real bow);
    real values[] = new[SWEEP_STEPS + 1];
    real temps[]  = new[SWEEP_STEPS + 1];
    real sample, low, high, mean;
    low  = 1e9;
    high = -1e9;
    mean = 0.0;
    for (int i = 0; i <= SWEEP_STEPS; i++) begin
      temps[i] = SWEEP_LOW + (SWEEP_HIGH - SWEEP_LOW) * i / SWEEP_STEPS;
      measure(temps[i], sample);
      values[i] = sample;
      if (values[i] < low) low = values[i];
      if (values[i] > high) high = values[i];
      mean += values[i] / (SWEEP_STEPS + 1);
    end
    box_ppm = (high - low) / (mean * (SWEEP_HIGH - SWEEP_LOW)) * 1e6;
    bow     = curvature(temps, values);
  endtask

  // WHOLE TRIM
  task automatic run(input string case_name);
    integer last_r1, last_r0;
    real box, bow, least;
    name    = case_name;
    r1_code = 16;
    r0_code = 2;
    passes  = 0;
    apply(r1_code, r0_code);
    do begin
      passes++;
      if (passes > MAX_PASSES)
        $fatal(1, "%s: codes still moving after %0d passes (r1 %0d r0 %0d)", name, MAX_PASSES, r1_code, r0_code);
      last_r1 = r1_code;
      last_r0 = r0_code;
      trim_r1_step();
      trim_r0_step();
      $display("pass %0d of %s: R1 code %0d, R0 code %0d", passes, name, r1_code, r0_code);
    end while (r1_code != last_r1 || r0_code != last_r0);
    if (r1_held)
      $fatal(1, "%s: R1 code %0d outside 0 to 31 (%.2f mV from target at code %0d)",
             name, r1_wanted, r1_error_mv, r1_code);

    // flattest R0 by the fine sweep, for the checks only
    least = 1e9;
    for (int code = 0; code < 4; code++) begin
      apply(r1_code, code);
      sweep(box, bow);
      if (bow < least) begin
        least       = bow;
        flattest_r0 = code;
      end
    end
    apply(r1_code, r0_code);
    sweep(tc_ppm, least);
  endtask

endmodule


module trim_tb;

  // Test dice. Icomp three times and a third of its own value sends R0 to its ends at every corner.
  // R1 scales the PTAT term, so with R1's step at 0.475% of R0 + R1 a PTAT gain 7% high takes about
  // 14 codes off R1 and one 6% low adds about 13.
  localparam real TC_LIMIT_PPM = 40.0;

  trim_case nominal ();
  trim_case #(.DIE_PTAT_PCT(7.0), .DIE_ICOMP_PCT(200.0)) r1_low ();
  trim_case #(.DIE_PTAT_PCT(-6.0), .DIE_ICOMP_PCT(-66.7)) r1_high ();

  string corner;
  int    failures = 0;

  task automatic verdict(input string name, input bit good, input string outcome);
    if (good) begin
      $display("case %s: %s, ok", name, outcome);
    end else begin
      $display("case %s: %s, FAILED", name, outcome);
      failures++;
    end
  endtask

  task automatic report(input string prefix, input int r1, input int r0, input int passes);
    $display("%sr1_code = %0d", prefix, r1);
    $display("%sr0_code = %0d", prefix, r0);
    $display("%spasses = %0d", prefix, passes);
  endtask

  initial begin
    if (!$value$plusargs("corner=%s", corner))
      $fatal(1, "no corner given (+corner=NAME)");

    // NOMINAL DIE
    // At ff_hot the corner's own die is the bcs die, whose Icomp is 1.86 times typical.
    nominal.run("nominal");
    verdict("nominal", nominal.tc_ppm <= TC_LIMIT_PPM,
            $sformatf("R1 %0d, R0 %0d, %0d passes, box TC %.3f ppm/C (limit %.0f), flattest R0 by sweep %0d",
                      nominal.r1_code, nominal.r0_code, nominal.passes, nominal.tc_ppm, TC_LIMIT_PPM,
                      nominal.flattest_r0));
    if (corner == "ff_hot")
      verdict("bcs", nominal.r0_code != 2 && nominal.r0_code == nominal.flattest_r0,
              $sformatf("R0 %0d, nominal 2, flattest by sweep %0d", nominal.r0_code, nominal.flattest_r0));

    // ENDS OF THE R1 RANGE
    r1_low.run("r1_low");
    verdict("r1_low", r1_low.r1_code <= 4 && r1_low.r0_code == 0,
            $sformatf("R1 %0d (0 to 4), R0 %0d (0), %0d passes, box TC %.3f ppm/C",
                      r1_low.r1_code, r1_low.r0_code, r1_low.passes, r1_low.tc_ppm));
    r1_high.run("r1_high");
    verdict("r1_high", r1_high.r1_code >= 27 && r1_high.r0_code == 3,
            $sformatf("R1 %0d (27 to 31), R0 %0d (3), %0d passes, box TC %.3f ppm/C",
                      r1_high.r1_code, r1_high.r0_code, r1_high.passes, r1_high.tc_ppm));

    // FIGURES
    $display("tc_trimmed_ppm = %.4f", nominal.tc_ppm);
    report("", nominal.r1_code, nominal.r0_code, nominal.passes);
    report("r1_low_", r1_low.r1_code, r1_low.r0_code, r1_low.passes);
    report("r1_high_", r1_high.r1_code, r1_high.r0_code, r1_high.passes);

    if (failures > 0)
      $fatal(1, "%0d trim case(s) failed", failures);
    $finish(0);
  end

endmodule
