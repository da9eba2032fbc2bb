viogap output through a supply dip
.param vdd=3.3 range=0 cload=100p
.include design/viogap.spice
.include benches/dut.inc

* The supply falls to 1.5 V, below every block's headroom, for 20 us with 1 us edges.
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 50u {vdd} 51u 1.5 71u 1.5 72u {vdd})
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
if abs(v(vref)[0]/v(target)[0] - 1) < 0.1
  echo "transient starts from the operating point"
else
  echo "the transient did not start from the operating point"
  quit 1
end
set wr_singlescale
wrdata wave.dat v(vref)
.endc
.end
