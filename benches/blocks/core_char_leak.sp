viogap core characterisation: npn13G2 leakage and Qgain current gain

* standalone runs only, signoff supplies its own corner header
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ

.option reltol=1e-4 gmin=1e-15

* LEAKAGE UNIT
Vleak_c leak_c 0 0.3
Vleak_b leak_b 0 0
Xleak leak_c leak_b leak_b 0 npn13G2 Nx=1

* QGAIN ALONE
* 32 leakage units feed Qgain at 125 C, and 0.56 V is its collector voltage in the core.
Igain_b 0 gain_b 76p
Vgain_c gain_c 0 0.56
Xgain gain_c gain_b 0 0 npn13G2 Nx=1
Vsat_c sat_c 0 0.03
Isat_b 0 sat_b 76p
Xsat sat_c sat_b 0 0 npn13G2 Nx=1

.control
set num_threads=1

* LEAKAGE AT TWO GMIN VALUES
* Only the current into the tied base and emitter counts, because most of the collector current at 125 C goes to the substrate.
option gmin=1e-15
option temp=-40
op
let leak = i(vleak_b)
echo "ileak_m40_gmin15_a = $&leak"
option temp=27
op
let leak = i(vleak_b)
echo "ileak_27_gmin15_a = $&leak"
option temp=125
op
let leak = i(vleak_b)
echo "ileak_125_gmin15_a = $&leak"

option gmin=1e-17
option temp=-40
op
let leak = i(vleak_b)
echo "ileak_m40_gmin17_a = $&leak"
option temp=27
op
let leak = i(vleak_b)
echo "ileak_27_gmin17_a = $&leak"
option temp=125
op
let leak = i(vleak_b)
echo "ileak_125_gmin17_a = $&leak"

* CURRENT GAIN AT 125 C
let beta = -i(vgain_c) / 76p
let beta_saturated = -i(vsat_c) / 76p
echo "qgain_beta_125 = $&beta"
echo "qgain_beta_125_vce30mv = $&beta_saturated"
.endc
.end
