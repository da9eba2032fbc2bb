viogap output at the default trim, from power-up
.param vdd=3.3 range=0 cload=100p
.include design/viogap.spice
.include benches/dut.inc

Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Brange range_drive 0 v={range}*v(vdd)
Rrange range_drive range 1k

.control
set num_threads=1
save v(vref) v(target)
tran 0.2u 400u
print v(target)[0] > target.txt
set wr_singlescale
wrdata wave.dat v(vref)
.endc
.end
