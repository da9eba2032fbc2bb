viogap line regulation from 3.0 to 3.6 V
.param vdd=3.3 range=0 cload=100p
.include design/viogap.spice
.include benches/dut.inc

Vdd vdd 0 {vdd}
Brange range_drive 0 v={range}*v(vdd)
Rrange range_drive range 1k

.control
set num_threads=1
save v(vref) v(target)
dc vdd 3.0 3.6 0.05
if vecmax(abs(v(vref)/v(target) - 1)) < 0.1
  echo "vref stays near its target during the supply sweep"
else
  echo "vref left its target during the supply sweep"
  quit 1
end
set wr_singlescale
wrdata line.dat v(vref)
.endc
.end
