viogap settling after a 1 ms supply ramp
.param vdd=3.3 range=0 cload=100p
.include design/viogap.spice
.include benches/dut.inc

* settling counts from the moment the supply passes 3.0 V
Vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
Vstart start 0 {1m*3.0/vdd}
Brange range_drive 0 v={range}*v(vdd)
Rrange range_drive range 1k

.control
set num_threads=1
save v(vref) v(target) v(start)
op
if abs(v(vref)/v(target) - 1) < 0.1
  echo "operating point near its target"
else
  echo "vref at the operating point is not near its target"
  quit 1
end
print v(vref) > dc.txt
print v(start) > start.txt
tran 0.5u 1.3m
set wr_singlescale
wrdata wave.dat v(vref)
.endc
.end
