viogap core characterisation: Qleak leakage at two gmin values and Qgain current gain

* LEAKAGE UNIT
* One Qleak unit (Nx=10) with 0.3 V collector to tied base and emitter.
Vleak_c leak_c 0 0.3
Vleak_b leak_b 0 0
Xleak leak_c leak_b leak_b 0 npn13G2 Nx=10 selft=0

* QGAIN ALONE
* 96 units feed Qgain at 125 C, and about 0.45 V is its collector voltage in the core.
Igain_b 0 gain_b 2.3n
Vgain_c gain_c 0 0.45
Xgain gain_c gain_b 0 0 npn13G2 Nx=10 selft=0

.control
set num_threads=1

* LEAKAGE AT TWO GMIN VALUES
* Only the current into the tied base and emitter counts; most of the collector
* current at 125 C goes to the substrate.
setplot const
let leak = vector(6)
let index = 0
option gmin=1e-15
foreach temperature -40 27 125
  option temp=$temperature
  op
  let leak[index] = i(vleak_b)
  let index = index + 1
end
option gmin=1e-17
foreach temperature -40 27 125
  option temp=$temperature
  op
  let leak[index] = i(vleak_b)
  let index = index + 1
end
let cold_15 = leak[0]
let room_15 = leak[1]
let hot_15 = leak[2]
let cold_17 = leak[3]
let room_17 = leak[4]
let hot_17 = leak[5]
echo "ileak_cold_gmin15_a = $&cold_15"
echo "ileak_room_gmin15_a = $&room_15"
echo "ileak_hot_gmin15_a = $&hot_15"
echo "ileak_cold_gmin17_a = $&cold_17"
echo "ileak_room_gmin17_a = $&room_17"
echo "ileak_hot_gmin17_a = $&hot_17"
let cold_ratio = cold_15/cold_17
let room_ratio = room_15/room_17
let hot_ratio = hot_15/hot_17
echo "gmin_ratio_cold = $&cold_ratio"
echo "gmin_ratio_room = $&room_ratio"
echo "gmin_ratio_hot = $&hot_ratio"

* CURRENT GAIN AT 125 C
option gmin=1e-15
option temp=125
op
let beta = -i(vgain_c)/2.3n
echo "qgain_beta_125 = $&beta"
.endc
.end
