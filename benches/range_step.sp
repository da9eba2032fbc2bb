viogap range change in both directions
.param vdd=3.3 range=0 cload=100p
.include design/viogap.spice
.include benches/dut.inc

Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vrange range_drive 0 dc 0 pwl(0 0 50u 0 50.1u {vdd} 150u {vdd} 150.1u 0)
Rrange range_drive range 1k

.control
set num_threads=1
save v(vref) v(high)
op
if abs(v(vref)/1.2 - 1) < 0.1
  echo "operating point checked"
else
  echo "vref at the 1.2 V operating point is not near its target"
  quit 1
end
print v(vref) > dc_low.txt
let level = v(high)
alter vrange dc = $&level
op
if abs(v(vref)/2.4 - 1) < 0.1
  echo "operating point checked"
else
  echo "vref at the 2.4 V operating point is not near its target"
  quit 1
end
print v(vref) > dc_high.txt
alter vrange dc = 0
tran 0.1u 250u
if abs(v(vref)[0]/1.2 - 1) < 0.1
  echo "operating point checked"
else
  echo "the transient did not start from the 1.2 V operating point"
  quit 1
end
set wr_singlescale
wrdata wave.dat v(vref)
.endc
.end
