viogap_buffer range input: slow pin ramp, switch gates and supply current

.param vdd=3.3 cload=100p

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vrange range_drive 0 dc 0 pwl(0 0 1m {vdd} 2m 0)
Rrange range_drive range 1k

* NEIGHBOUR STAND-INS
* An ideal 1.2 V source takes the place of vcore and an ideal sink the
* place of the bias output, in this block bench only.
Vcore vcore 0 1.2
Ibias ib_buf 0 2u
Cload vref 0 {cload}

Xbuf vdd 0 vcore ib_buf range vref vref viogap_buffer

.control
set num_threads=1
save v(range) v(vref) i(vdd) v(xbuf.sel_high) v(xbuf.sel_low) v(xbuf.range_n)
tran 1u 2m
let idd_ua = -i(vdd)*1e6
let gate_min = vecmin(max(v(xbuf.sel_high), v(xbuf.sel_low)))
let idd_max = vecmax(idd_ua)
let idd_first = idd_ua[0]
let vref_min = vecmin(v(vref))
let vref_max = vecmax(v(vref))
echo "closed_gate_min_v = $&gate_min"
echo "idd_max_ua = $&idd_max"
echo "idd_low_ua = $&idd_first"
echo "vref_min_v = $&vref_min"
echo "vref_max_v = $&vref_max"
set wr_singlescale
wrdata range_input.dat v(range) v(xbuf.sel_high) v(xbuf.sel_low) idd_ua v(vref)
.endc
.end
