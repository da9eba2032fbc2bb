viogap settling after a 10 us supply ramp with R0 code 3
.param vdd=3.3 range=0 cload=100p
.include design/viogap.spice

* PINS
* R1 at code 16 and R0 at code 3, the largest Icomp R0.
Rtrim14 vdd trim_r1_4 1k
Rtrim13 0 trim_r1_3 1k
Rtrim12 0 trim_r1_2 1k
Rtrim11 0 trim_r1_1 1k
Rtrim10 0 trim_r1_0 1k
Rtrim01 vdd trim_r0_1 1k
Rtrim00 vdd trim_r0_0 1k

Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Brange range_drive 0 v={range}*v(vdd)
Rrange range_drive range 1k
Xdut vdd 0 vref range trim_r1_4 trim_r1_3 trim_r1_2 trim_r1_1 trim_r1_0 trim_r0_1 trim_r0_0 viogap
Cload vref 0 {cload}
.nodeset v(xdut.vcore)=1.2 v(xdut.xchip.nodec)=2.1 v(xdut.xchip.kick)=0.8
+ v(xdut.xchip.ib_loop)=2.1 v(xdut.xchip.ib_buf)=2.5 v(xdut.xchip.core_c1)=1.3 v(xdut.xchip.core_c2)=1.3
+ v(xdut.xchip.xcore.leak)=0.3

.control
set num_threads=1
save v(vref) v(xdut.xchip.xcore.leak) v(xdut.xchip.xcore.start) @n.xdut.xchip.xcore.xmfn2.nsg13_hv_nmos[ids]
op
if abs(v(vref)/1.2 - 1) < 0.1 | abs(v(vref)/2.4 - 1) < 0.1
  print v(vref) > dc.txt
  let leak_dc = v(xdut.xchip.xcore.leak)
  let icomp_dc = @n.xdut.xchip.xcore.xmfn2.nsg13_hv_nmos[ids]
  echo "leak_dc_v = $&leak_dc"
  echo "icomp_dc_a = $&icomp_dc"
else
  echo "vref at the operating point is not near its target"
  quit 1
end
tran 0.1u 300u
set wr_singlescale
wrdata wave.dat v(vref)
wrdata comp.dat v(xdut.xchip.xcore.leak) @n.xdut.xchip.xcore.xmfn2.nsg13_hv_nmos[ids] v(xdut.xchip.xcore.start)
.endc
.end
