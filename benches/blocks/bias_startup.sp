viogap bias and start-up, power-up and supply sweep
.param vdd=3.3 tramp=10u vnodec=2.0 vstuck=1.0

* SUPPLY AND METERS
Vsup vsup 0 pwl(0 0 {tramp} {vdd})
Vmeter_bias vsup vdd_bias 0
Vmeter_startup vsup vdd_startup 0
Vmeter_loop vsup vdd_loop 0
Vmeter_buf vsup vdd_buf 0
Vmeter_stub vsup vdd_stub 0

* CELLS UNDER TEST
Xbias vdd_bias 0 kick ib_loop ib_buf ib_trim viogap_bias
Xstartup vdd_startup 0 vcore kick kick_core viogap_startup

* CORE STAND-IN
* vcore is a PMOS copy of ib_loop into about 600 kOhm of rhigh, so it rises only with a live bias.
XMloop ib_loop ib_loop vdd_loop vdd_loop sg13_hv_pmos w=2u l=4u ng=1
XMcopy vcore ib_loop vdd_stub vdd_stub sg13_hv_pmos w=2u l=4u ng=1
XRcore vcore 0 0 rhigh w=0.5e-6 l=185e-6 b=0
XMbuf ib_buf ib_buf vdd_buf vdd_buf sg13_hv_pmos w=2u l=4u ng=1
Vnodec nodec_drive 0 {vnodec}
Rnodec nodec_drive kick_core 1k

* TRIM RAIL STAND-IN
* The diode stack of the trim cell, so ib_trim sees its real compliance.
Vmeter_trim ib_trim rail 0
XMrail_p rail_mid rail_mid rail rail sg13_hv_pmos w=3u l=5u ng=1
XMrail_n rail_mid rail_mid 0 0 sg13_hv_nmos w=3u l=5u ng=1

* STUCK CORE
* A second pair sees vcore held at 0 V, which keeps the start-up asserted and gives the kick_core current
* into node C at 1.0 V, about where vcore reaches the trip point.
Xbias_stuck vsup 0 kick_stuck ib_loop_stuck ib_buf_stuck ib_trim_stuck viogap_bias
Xstartup_stuck vdd_stuck 0 vcore_stuck kick_stuck kick_core_stuck viogap_startup
Vmeter_stuck vsup vdd_stuck 0
XMloop_stuck ib_loop_stuck ib_loop_stuck vsup vsup sg13_hv_pmos w=2u l=4u ng=1
XMbuf_stuck ib_buf_stuck ib_buf_stuck vsup vsup sg13_hv_pmos w=2u l=4u ng=1
XMrail_stuck ib_trim_stuck ib_trim_stuck 0 0 sg13_hv_nmos w=2u l=10u ng=1
Vhold hold_drive 0 0
Rhold hold_drive vcore_stuck 1k
Vnodec_stuck nodec_stuck_drive 0 {vstuck}
Rnodec_stuck nodec_stuck_drive kick_core_stuck 1k

.control
set num_threads=1
save vcore rail i(Vmeter_trim) i(Vmeter_bias) i(Vmeter_startup) i(Vmeter_loop) i(Vmeter_buf) i(Vnodec) i(Vnodec_stuck) i(Vmeter_stuck)

* POWER-UP, 10 US RAMP
tran 10n 80u
linearize
let iloop = 1e6*i(Vmeter_loop)
let count = length(iloop)
let last = count - 1
let window = count - 1001
let ib_loop = mean(iloop[window,last])
let ib_buf = 1e6*mean(i(Vmeter_buf)[window,last])
let ibias_pin = 1e6*mean(i(Vmeter_bias)[window,last])
let ib_trim = 1e6*mean(i(Vmeter_trim)[window,last])
let rail_level = mean(rail[window,last])
let idd_bias = ibias_pin + ib_loop + ib_buf
let idd_startup = 1e6*mean(i(Vmeter_startup)[window,last])
let leak_kick_core = 1e9*mean(i(Vnodec)[window,last])
let ikick_core = 1e6*mean(i(Vnodec_stuck)[window,last])
let idd_startup_stuck = 1e6*mean(i(Vmeter_stuck)[window,last])
let vcore_stub = mean(vcore[window,last])

* The last sample below 90% marks the start, so a late dip is caught as well.
let index = last
while index > 0
  if iloop[index] < 0.9*ib_loop
    break
  end
  let index = index - 1
end
let start = 1e6*time[index+1]

echo "ib_loop_ua = $&ib_loop"
echo "ib_buf_ua = $&ib_buf"
echo "ib_trim_ua = $&ib_trim"
echo "trim_rail_v = $&rail_level"
echo "idd_bias_ua = $&idd_bias"
echo "idd_startup_ua = $&idd_startup"
echo "start_us = $&start"
echo "vcore_stub_v = $&vcore_stub"
echo "ikick_core_ua = $&ikick_core"
echo "idd_startup_stuck_ua = $&idd_startup_stuck"
echo "leak_kick_core_na = $&leak_kick_core"

* POWER-UP, 1 MS RAMP
alterparam tramp=1m
reset
tran 1u 1.2m
linearize
let iloop = 1e6*i(Vmeter_loop)
let count = length(iloop)
let last = count - 1
let ib_loop_slow = mean(iloop[count-51,last])
let index = last
while index > 0
  if iloop[index] < 0.9*ib_loop_slow
    break
  end
  let index = index - 1
end
let start_slow = 1e6*time[index+1]
echo "ib_loop_slow_ua = $&ib_loop_slow"
echo "start_slow_us = $&start_slow"

* SUPPLY SWEEP
dc Vsup 3.0 3.6 0.05
let iloop = 1e6*i(Vmeter_loop)
let ibuf = 1e6*i(Vmeter_buf)
let count = length(iloop)
let middle = (count - 1)/2
let ib_loop_line = 100*(iloop[count-1] - iloop[0])/iloop[middle]/0.6
let ib_buf_line = 100*(ibuf[count-1] - ibuf[0])/ibuf[middle]/0.6
echo "ib_loop_line_pct_v = $&ib_loop_line"
echo "ib_buf_line_pct_v = $&ib_buf_line"
.endc
.end
