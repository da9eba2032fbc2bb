// Model terms one at a time, each instance with every other term set to zero.
module model_terms_tb;

  real temp_c;
  real vt_ln8, ptat, vbe, icomp, range_low, range_high, unknown_code, unknown_range;
  logic [4:0] code_x;
  logic range_z;

  // VT ln 8: PTAT gain 2 across one unit of R0
  viogap #(.VG0_V(0.0), .VBE_T0_V(0.0), .ETA(1.0), .PTAT_N0(2.0), .R1_FIX_U(0.0), .R1_LSB_U(0.0),
           .R0_FIX_U(1.0), .R0_BIT1_U(0.0), .RON_MATCH(0.0), .ICOMP_MV(0.0), .DIV0(1.0))
    vt_term (.temp_c(temp_c), .vdd(3.3), .range(1'b0), .trim_r1(5'd0), .trim_r0(2'd3), .vref(vt_ln8));

  // 2 (R0 + R1) / R2 VT ln 8 with R1 = 10 U, R0 = 8 U and R2 = 4 U
  viogap #(.VG0_V(0.0), .VBE_T0_V(0.0), .ETA(1.0), .PTAT_N0(1.0), .R1_FIX_U(10.0), .R1_LSB_U(0.0),
           .R0_FIX_U(8.0), .R0_BIT1_U(0.0), .RON_MATCH(0.0), .ICOMP_MV(0.0), .DIV0(1.0))
    ptat_term (.temp_c(temp_c), .vdd(3.3), .range(1'b0), .trim_r1(5'd0), .trim_r0(2'd3), .vref(ptat));

  // VBE1 alone
  viogap #(.VG0_V(1.2), .VBE_T0_V(0.65), .ETA(3.0), .PTAT_N0(0.0), .ICOMP_MV(0.0), .DIV0(1.0))
    vbe_term (.temp_c(temp_c), .vdd(3.3), .range(1'b0), .trim_r1(5'd16), .trim_r0(2'd2), .vref(vbe));

  // Icomp R0 alone, 2.5 mV at 125 C
  viogap #(.VG0_V(0.0), .VBE_T0_V(0.0), .ETA(1.0), .PTAT_N0(0.0), .ICOMP_MV(2.5), .ICOMP_XTI(0.0),
           .ICOMP_EG(10.0), .DIV0(1.0))
    icomp_term (.temp_c(temp_c), .vdd(3.3), .range(1'b0), .trim_r1(5'd16), .trim_r0(2'd2), .vref(icomp));

  // buffer gain and offset on both ranges
  viogap #(.VG0_V(1.2), .VBE_T0_V(0.65), .ETA(3.0), .PTAT_N0(0.0), .ICOMP_MV(0.0), .DIV0(1.0),
           .BUF_GAIN0(1.0), .BUF_GAIN1(2.0), .BUF_OFS1_MV(1.0))
    low_range (.temp_c(temp_c), .vdd(3.3), .range(1'b0), .trim_r1(5'd16), .trim_r0(2'd2), .vref(range_low));
  viogap #(.VG0_V(1.2), .VBE_T0_V(0.65), .ETA(3.0), .PTAT_N0(0.0), .ICOMP_MV(0.0), .DIV0(1.0),
           .BUF_GAIN0(1.0), .BUF_GAIN1(2.0), .BUF_OFS1_MV(1.0))
    high_range (.temp_c(temp_c), .vdd(3.3), .range(1'b1), .trim_r1(5'd16), .trim_r0(2'd2), .vref(range_high));

  // unknown inputs
  viogap x_code (.temp_c(temp_c), .vdd(3.3), .range(1'b0), .trim_r1(code_x), .trim_r0(2'd2), .vref(unknown_code));
  viogap z_range (.temp_c(temp_c), .vdd(3.3), .range(range_z), .trim_r1(5'd16), .trim_r0(2'd2), .vref(unknown_range));

  initial begin
    code_x = 5'b1x000;
    range_z = 1'bz;
    temp_c = 27.0;
    #1;
    $display("at27 %.9f %.9f %.9f %.9f %.9f %.9f %f %f", vt_ln8, ptat, vbe, icomp, range_low, range_high,
             unknown_code, unknown_range);
    temp_c = 125.0;
    #1;
    $display("at125 %.9f %.9f %.9f %.9f %.9f %.9f %f %f", vt_ln8, ptat, vbe, icomp, range_low, range_high,
             unknown_code, unknown_range);
    $finish;
  end

endmodule
