viogap_buffer loop gain, Tian injection between vref and vsense

.param vdd=3.3 range=0 cload=100p

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vrange range_drive 0 {range*vdd}
Rrange range_drive range 1k

* NEIGHBOUR STAND-INS
* An ideal 1.2 V source takes the place of vcore and an ideal sink the
* place of the bias output, in this block bench only.
Vcore vcore 0 1.2
Ibias ib_buf 0 2u

* LOOP BREAK AND LOAD
Vinj vref vsense dc 0 ac 0
Iinj 0 vref dc 0 ac 0
Cload vref 0 {cload}

Xbuf vdd 0 vcore ib_buf range vref vsense viogap_buffer

.control
set num_threads=1
op
let vref_dc = v(vref)
echo "vref_v = $&vref_dc"

* VOLTAGE INJECTION
alter Vinj acmag=1
ac dec 50 10 100meg
set voltage_run = $curplot

* CURRENT INJECTION
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 50 10 100meg
set current_run = $curplot

* RETURN RATIO
let iv = {$voltage_run}.i(vinj)
let vv = {$voltage_run}.v(vref)
let ic = {$current_run}.i(vinj)
let vc = {$current_run}.v(vref)
let t = -1/(1-1/(2*(iv*vc-vv*ic)+vv+ic))
let t_db = db(t)
let t_deg = 180/pi*cph(t)
let dc_gain_db = t_db[0]

* UNITY CROSSING
* Found by a scan rather than meas, whose own printout would read as figures.
let k = 1
let n = length(t_db)
while k < n
  if t_db[k] < 0
    break
  end
  let k = k + 1
end
if k >= n
  echo "loop gain never falls below 0 dB"
  quit 1
end
let f = frequency
let a = t_db[k-1]/(t_db[k-1] - t_db[k])
let ugf_hz = real(f[k-1])*(real(f[k])/real(f[k-1]))^a
let pm_deg = 180 + t_deg[k-1] + a*(t_deg[k] - t_deg[k-1])
echo "dc_loop_gain_db = $&dc_gain_db"
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"
.endc
.end
