viogap Icomp after power-up, with and without a forced vcore overshoot
.param vdd=3.3 range=0 cload=100p kick=0
.include design/viogap.spice
.include benches/pins.inc

* The loop is closed here, outside viogap_open, so that a current pulse can lift
* vcore after the ramp: kick (in A) for 20 us from 15 us.
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Brange range_drive 0 v={range}*v(vdd)
Rrange range_drive range 1k
Xdut vdd 0 vref vref vcore vcore range
+ trim_r1_4 trim_r1_3 trim_r1_2 trim_r1_1 trim_r1_0 trim_r0_1 trim_r0_0 viogap_open
Cload vref 0 {cload}
Ikick 0 vcore pwl(0 0 15u 0 15.1u {kick} 35u {kick} 35.1u 0)
.nodeset v(vcore)=1.2 v(xdut.nodec)=2.1 v(xdut.kick)=0.8
+ v(xdut.ib_loop)=2.1 v(xdut.ib_buf)=2.5 v(xdut.core_c1)=1.3 v(xdut.core_c2)=1.3
+ v(xdut.xcore.leak)=0.3

.control
set num_threads=1
save v(vref) v(vcore) v(xdut.xcore.leak) @n.xdut.xcore.xmfn2.nsg13_hv_nmos[ids]
op
if abs(v(vref)/1.2 - 1) < 0.1
  let icomp_dc = @n.xdut.xcore.xmfn2.nsg13_hv_nmos[ids]
  let leak_dc = v(xdut.xcore.leak)
  let vref_dc = v(vref)
  print v(vref) > dc.txt
  let icomp_na = icomp_dc*1e9
  echo "icomp_dc_na = $&icomp_na"
  echo "leak_dc_v = $&leak_dc"
  set icomp_held = $&icomp_dc
  set vref_held = $&vref_dc
else
  echo "vref at the operating point is not near 1.2 V"
  quit 1
end
tran 0.2u 3m
let icomp_dc = $icomp_held
let vref_dc = $vref_held
let ratio = @n.xdut.xcore.xmfn2.nsg13_hv_nmos[ids]/icomp_dc
let points = length(time)
let index = points - 1
let late = 0
while index > 0
  if abs(ratio[index] - 1) < 0.01
    let index = index - 1
  else
    let late = time[index]
    break
  end
end
let peak = vecmax(v(vcore))/(vref_dc)
let leak_low = vecmin(v(xdut.xcore.leak))
let icomp_99_us = late*1e6
echo "leak_min_v = $&leak_low"
echo "vcore_peak_ratio = $&peak"
echo "icomp_99_us = $&icomp_99_us"
set wr_singlescale
wrdata wave.dat v(vref)
.endc
.end
