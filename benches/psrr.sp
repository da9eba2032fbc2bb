viogap supply rejection at 1 kHz
.param vdd=3.3 range=1 cload=100p
.include design/viogap.spice
.include benches/dut.inc

Vdd vdd 0 dc {vdd} ac 1
Brange range_drive 0 v={range}*v(vdd)
Rrange range_drive range 1k

.control
set num_threads=1
op
if abs(v(vref)/v(target) - 1) > 0.1
  echo "vref at the operating point is not near its target"
  quit 1
end
set op_plot = $curplot
ac lin 1 1k 1k
let gain = {$op_plot}.v(target)/1.2

* core alone, and what the buffer adds beyond its gain times the core
let psrr = -db(v(vref))
let core = -db(v(xdut.vcore))
let buffer = -db(v(vref) - gain*v(xdut.vcore))
echo "psrr_1k_db = $&psrr"
echo "core_psrr_1k_db = $&core"
echo "buffer_psrr_1k_db = $&buffer"
.endc
.end
