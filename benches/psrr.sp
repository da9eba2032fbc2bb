viogap supply rejection at 1 kHz and 100 kHz
.param vdd=3.3 range=1 cload=100p
.include design/viogap.spice
.include benches/dut.inc

Vdd vdd 0 dc {vdd} ac 1
Brange range_drive 0 v={range}*v(vdd)
Rrange range_drive range 1k

.control
set num_threads=1
op
if abs(v(vref)/v(target) - 1) < 0.1
  echo "operating point near its target"
else
  echo "vref at the operating point is not near its target"
  quit 1
end
print v(target) > target.txt
ac lin 1 1k 1k
set wr_singlescale
wrdata psrr.dat v(vref) v(xdut.vcore)
ac lin 1 100k 100k
wrdata psrr_100k.dat v(vref) v(xdut.vcore)

* SPECTRUM
ac dec 10 10 10meg
wrdata psrr_sweep.dat v(vref) v(xdut.vcore)
.endc
.end
