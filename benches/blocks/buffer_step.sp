viogap_buffer range change in both directions, supply current and supply rejection

.param vdd=3.3 cload=100p

* SUPPLY AND PINS
* Vhold lifts the range pin to vdd for the 2.4 V operating point and is 0 V
* during the transient, where the pwl source makes both edges.
Vdd vdd 0 dc {vdd} ac 0
Vrange range_drive range_hold dc 0 pwl(0 0 10u 0 10.1u {vdd} 50u {vdd} 50.1u 0)
Vhold range_hold 0 dc 0
Rrange range_drive range 1k

* NEIGHBOUR STAND-INS
* An ideal 1.2 V source takes the place of vcore and an ideal sink the
* place of the bias output, in this block bench only.
Vcore vcore 0 1.2
Ibias ib_buf 0 2u

* LOAD
Cload vref 0 {cload}

Xbuf vdd 0 vcore ib_buf range vref vref viogap_buffer

.control
set num_threads=1
save v(vref) v(vdd) i(vdd)

* OPERATING POINTS
op
let vref_low = v(vref)
let idd_low = -i(vdd)*1e6
let vdd_level = v(vdd)
echo "vref_v = $&vref_low"
echo "idd_ua = $&idd_low"
set level_low = "$&vref_low"
alter Vhold dc = $&vdd_level
op
let vref_high = v(vref)
let idd_high = -i(vdd)*1e6
echo "vref_v = $&vref_high"
echo "idd_ua = $&idd_high"
set level_high = "$&vref_high"

* SUPPLY REJECTION ON THE 2.4 V RANGE
alter Vdd acmag=1
ac dec 10 100 10k
let gain_db = db(v(vref))
let k = 0
while frequency[k] < 999
  let k = k + 1
end
let psrr_1k_db = -gain_db[k]
echo "psrr_1k_db = $&psrr_1k_db"
alter Vdd acmag=0
alter Vhold dc = 0

* RANGE STEPS
* Each band is 0.1% of the DC value of its own range, and the time counts
* from the start of the 100 ns edge. The tests ask for the good case, so a
* NaN sample counts as outside the band.
tran 20n 90u
let t = time
let v = v(vref)
let vref_low = $level_low
let vref_high = $level_high
let band_high = 0.001*vref_high
let band_low = 0.001*vref_low
let last_up = 10u
let last_down = 50u
let k = 0
let n = length(t)
while k < n
  if t[k] > 10u
    if t[k] < 50u
      let inside = abs(v[k] - vref_high) <= band_high
      if inside = 0
        let last_up = t[k]
      end
    else
      let inside = abs(v[k] - vref_low) <= band_low
      if inside = 0
        let last_down = t[k]
      end
    end
  end
  let k = k + 1
end
if last_up > 49u
  echo "vref did not settle after the rising range edge"
  quit 1
end
if last_down > 89u
  echo "vref did not settle after the falling range edge"
  quit 1
end
let settle_up_us = (last_up - 10u)*1e6
let settle_down_us = (last_down - 50u)*1e6
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"
.endc
.end
