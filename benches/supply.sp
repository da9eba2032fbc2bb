viogap supply current, settled after power-up
.param vdd=3.3 range=0 cload=100p
.include design/viogap.spice
.include benches/dut.inc

Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Brange range_drive 0 v={range}*v(vdd)
Rrange range_drive range 1k

.control
set num_threads=1
save v(vref) i(vdd)
tran 0.2u 400u
linearize v(vref) i(vdd)
let count = length(v(vref))
let idd = -1e6*mean(i(vdd)[count-101,count-1])
let vout = v(vref)[count-1]
echo "idd_ua = $&idd"
echo "vout_v = $&vout"
.endc
.end
