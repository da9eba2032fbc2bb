viogap settling after a 1 ms supply ramp that pauses at 2.5 V
.param vdd=3.3 range=0 cload=100p
.param vhold=2.5 thold=200u slope={vdd/1m}
.param tpause={vhold/slope} tresume={tpause+thold}
.include design/viogap.spice
.include benches/dut.inc

* The supply ramps at vdd per ms, waits 200 us at 2.5 V and goes on at the same slope.
* Settling counts from the moment it passes 3.0 V. At a 3.0 V corner the core can
* still catch up on the last 167 us of the ramp, so the level at the end of the
* pause is measured as well.
Vdd vdd 0 dc {vdd} pwl(0 0 {tpause} {vhold} {tresume} {vhold} {tresume+(vdd-vhold)/slope} {vdd})
Vstart start 0 {tresume+(3.0-vhold)/slope}
Vresume resume 0 {tresume}
Brange range_drive 0 v={range}*v(vdd)
Rrange range_drive range 1k

.control
set num_threads=1
save v(vref) v(target) v(start) v(resume)
op
if abs(v(vref)/v(target) - 1) < 0.1
  echo "operating point near its target"
else
  echo "vref at the operating point is not near its target"
  quit 1
end
print v(vref) > dc.txt
print v(start) > start.txt
print v(resume) > resume.txt
tran 0.5u 1.5m
set wr_singlescale
wrdata wave.dat v(vref)
.endc
.end
