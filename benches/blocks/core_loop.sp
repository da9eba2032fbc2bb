viogap core loop gain by Tian's method at the vcore break

* standalone runs only, signoff supplies its own corner header and netlists
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include build/xschem/viogap_core.spice
.include build/xschem/viogap_loop.spice
.include build/xschem/viogap_trim.spice

.param vdd=3.3 inject=0
.option method=gear reltol=1e-4 gmin=1e-15

Vdd vdd 0 {vdd}
Ibias ib_loop 0 2u

* LOOP BREAK
* The driver output and the buffer input gate stay on the loop side, the divider on the core side.
Vinject vcore_core vcore_loop dc 0 ac {1 - inject}
Iinject 0 vcore_core dc 0 ac {inject}
Cbuffer vcore_loop 0 150f

Xcore vdd 0 vcore_core c1 c2 r1_a r1_b r1_c r1_d r1_e r0 r0_a r0_b viogap_core
Xloop vdd 0 ib_loop vcore_loop nodec c1 c2 viogap_loop
Xtrim vdd 0 trim_r1_4 trim_r1_3 trim_r1_2 trim_r1_1 trim_r1_0 trim_r0_1 trim_r0_0
+ r1_a r1_b r1_c r1_d r1_e r0 r0_a r0_b viogap_trim

* TRIM PINS AT NOMINAL CODES
Vr14 pin_r1_4 0 {vdd}
Rr14 pin_r1_4 trim_r1_4 1k
Vr13 pin_r1_3 0 0
Rr13 pin_r1_3 trim_r1_3 1k
Vr12 pin_r1_2 0 0
Rr12 pin_r1_2 trim_r1_2 1k
Vr11 pin_r1_1 0 0
Rr11 pin_r1_1 trim_r1_1 1k
Vr10 pin_r1_0 0 0
Rr10 pin_r1_0 trim_r1_0 1k
Vr01 pin_r0_1 0 {vdd}
Rr01 pin_r0_1 trim_r0_1 1k
Vr00 pin_r0_0 0 0
Rr00 pin_r0_0 trim_r0_0 1k

* The self-biased loop has a zero-current state, so the operating point is steered to the live one.
.nodeset v(vcore_loop)=1.2 v(vcore_core)=1.2 v(nodec)=2.1 v(c1)=1.3 v(c2)=1.3 v(xcore.vb)=1.02 v(xcore.e)=0.41

.control
set num_threads=1
op
let vcore_op = v(vcore_loop)
echo "vcore_op_v = $&vcore_op"

* VOLTAGE AND CURRENT INJECTION
alterparam inject=0
reset
ac dec 20 1 1g
alterparam inject=1
reset
ac dec 20 1 1g

let voltage_i = ac1.i(vinject)
let voltage_v = ac1.v(vcore_core)
let current_i = ac2.i(vinject)
let current_v = ac2.v(vcore_core)
let loop_gain = -1 / (1 - 1 / (2 * (voltage_i * current_v - voltage_v * current_i) + voltage_v + current_i))
let magnitude = db(loop_gain)
let phase = 180 * cph(loop_gain) / pi
meas ac ugf_hz when magnitude=0 fall=1
meas ac loop_phase_deg find phase when magnitude=0 fall=1
let dc_gain = magnitude[0]
let pm = 180 + loop_phase_deg
echo "loop_dc_db = $&dc_gain"
echo "pm_deg = $&pm"
.endc
.end
