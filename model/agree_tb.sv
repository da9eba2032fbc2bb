// Model vref on the 1.2 V range for every trim code, -40 to 125 C in 5 C steps.
`include "viogap_params.svh"

module agree_tb;

  real        temp_c;
  real        vref;
  logic [4:0] trim_r1;
  logic [1:0] trim_r0;
  integer     code;
  integer     step;

  viogap #(`VIOGAP_PARAMS) dut (
    .temp_c(temp_c), .vdd(3.3), .range(1'b0), .trim_r1(trim_r1), .trim_r0(trim_r0), .vref(vref)
  );

  initial begin
    for (code = 0; code < 128; code = code + 1) begin
      for (step = 0; step <= 33; step = step + 1) begin
        trim_r1 = code % 32;
        trim_r0 = code / 32;
        temp_c = -40.0 + 5.0 * step;
        #1;
        $display("model %0d %0d %.2f %.9f", trim_r1, trim_r0, temp_c, vref);
      end
    end
    $finish;
  end

endmodule
