viogap response to a 10 mV supply step
.param vdd=3.3 range=1 cload=100p step=0.01
.include design/viogap.spice
.include benches/dut.inc

* 10 mV up with a 1 us edge; the loops must settle without ringing. A larger step
* (for example --at step=0.6 from 3.0 V) shows the large-signal supply path.
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 20u {vdd} 21u {vdd+step})
Brange range_drive 0 v={range}*v(vdd)
Rrange range_drive range 1k

.control
set num_threads=1
save v(vref) v(target)
op
if abs(v(vref)/v(target) - 1) < 0.1
  echo "operating point near its target"
else
  echo "vref at the operating point is not near its target"
  quit 1
end
tran 20n 150u 0 20n
set wr_singlescale
wrdata wave.dat v(vref)
.endc
.end
