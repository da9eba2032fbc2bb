viogap bipolar collector-emitter voltages at every R0 code
.param vdd=3.6 range=0 cload=100p r0code=2
.include design/viogap.spice

* PINS
* R1 at its nominal code, R0 from the swept code
Rtrim14 vdd trim_r1_4 1k
Rtrim13 0 trim_r1_3 1k
Rtrim12 0 trim_r1_2 1k
Rtrim11 0 trim_r1_1 1k
Rtrim10 0 trim_r1_0 1k
Vtrim01 trim01_drive 0 {vdd*floor(r0code/2)}
Vtrim00 trim00_drive 0 {vdd*(r0code - 2*floor(r0code/2))}
Rtrim01 trim01_drive trim_r0_1 1k
Rtrim00 trim00_drive trim_r0_0 1k

Vdd vdd 0 {vdd}
Brange range_drive 0 v={range}*v(vdd)
Rrange range_drive range 1k
Xdut vdd 0 vref range trim_r1_4 trim_r1_3 trim_r1_2 trim_r1_1 trim_r1_0 trim_r0_1 trim_r0_0 viogap
Cload vref 0 {cload}
.nodeset v(xdut.vcore)=1.2 v(xdut.xchip.nodec)=2.1 v(xdut.xchip.kick)=0.8
+ v(xdut.xchip.ib_loop)=2.1 v(xdut.xchip.ib_buf)=2.5 v(xdut.xchip.core_c1)=1.3 v(xdut.xchip.core_c2)=1.3
+ v(xdut.xchip.xcore.leak)=0.3

.control
set num_threads=1
* Where gmin and source stepping fail, the operating point comes from a 50 us supply ramp held to 300 us
* (as in the tc bench).
optran 1 1 1 1u 300u 50u
foreach code 0 1 2 3
  alterparam r0code = $code
  reset
  op
  if abs(v(vref)/1.2 - 1) < 0.1
    echo "vref at R0 code $code is near 1.2 V"
  else
    echo "vref at R0 code $code is not near 1.2 V"
    quit 1
  end
  print all > nodes_{$code}.txt
end
.endc
.end
