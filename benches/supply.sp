viogap supply current, settled after power-up
.param vdd=3.3 range=0 cload=100p
.include design/viogap.spice
.include benches/dut.inc

Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Brange range_drive 0 v={range}*v(vdd)
Rrange range_drive range 1k

.control
set num_threads=1
save i(vdd)
tran 0.2u 400u
set wr_singlescale
wrdata idd.dat i(vdd)
.endc
.end
