// Model vref on the 1.2 V range at R0 code 2 for every R1 code, -40 to 125 C in 5 C steps.
`include "viogap_params.svh"

module agree_tb;

  real        temp_c;
  real        vref;
  logic [4:0] trim_r1;
  integer     code;
  integer     step;

  viogap #(`VIOGAP_PARAMS) dut (
    .temp_c(temp_c), .vdd(3.3), .range(1'b0), .trim_r1(trim_r1), .trim_r0(2'd2), .vref(vref)
  );

  initial begin
    for (code = 0; code < 32; code = code + 1) begin
      for (step = 0; step <= 33; step = step + 1) begin
        trim_r1 = code;
        temp_c = -40.0 + 5.0 * step;
        #1;
        $display("model %0d %.2f %.9f", code, temp_c, vref);
      end
    end
    $finish;
  end

endmodule
