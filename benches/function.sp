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
linearize v(vref) v(target)
let count = length(v(vref))
let vout = mean(v(vref)[count-101,count-1])
let error = 100*(vout/v(target)[count-1] - 1)
echo "vout_v = $&vout"
echo "vout_error_pct = $&error"
.endc
.end
