viogap settling after a 10 us supply ramp
.param vdd=3.3 range=0 cload=100p
.include design/viogap.spice
.include benches/dut.inc

Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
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
print v(vref) > dc.txt
tran 0.1u 300u
set wr_singlescale
wrdata wave.dat v(vref)
.endc
.end
