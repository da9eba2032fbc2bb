viogap core, loop and trim: settled vcore, temperature sweep and npn headroom

* standalone runs only, signoff supplies its own corner header and netlists
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include build/xschem/viogap_core.spice
.include build/xschem/viogap_loop.spice
.include build/xschem/viogap_trim.spice

.param vdd=3.3
.option method=gear reltol=1e-4 gmin=1e-15

* SUPPLY AND BIAS STAND-IN
Vdd vdd 0 pwl(0 0 10u {vdd})
Ibias ib_loop 0 2u

* CELLS
Xcore vdd 0 vcore c1 c2 r1_a r1_b r1_c r1_d r1_e r0 r0_a r0_b viogap_core
Xloop vdd 0 ib_loop vcore nodec c1 c2 viogap_loop
Xtrim vdd 0 trim_r1_4 trim_r1_3 trim_r1_2 trim_r1_1 trim_r1_0 trim_r0_1 trim_r0_0
+ r1_a r1_b r1_c r1_d r1_e r0 r0_a r0_b viogap_trim

* TRIM PINS AT NOMINAL CODES
Vr14 pin_r1_4 0 pwl(0 0 10u {vdd})
Rr14 pin_r1_4 trim_r1_4 1k
Vr13 pin_r1_3 0 0
Rr13 pin_r1_3 trim_r1_3 1k
Vr12 pin_r1_2 0 0
Rr12 pin_r1_2 trim_r1_2 1k
Vr11 pin_r1_1 0 0
Rr11 pin_r1_1 trim_r1_1 1k
Vr10 pin_r1_0 0 0
Rr10 pin_r1_0 trim_r1_0 1k
Vr01 pin_r0_1 0 pwl(0 0 10u {vdd})
Rr01 pin_r0_1 trim_r0_1 1k
Vr00 pin_r0_0 0 0
Rr00 pin_r0_0 trim_r0_0 1k

.control
set num_threads=1
save vcore c1 c2 xcore.e xcore.e2 xcore.vb xcore.gain_c xcore.leak
+ xloop.f1c xloop.f1e xloop.f2c xloop.f2e xloop.dc xloop.de xloop.vcf xloop.vcn xloop.st2 xloop.st1

* SETTLED VCORE AT THE CORNER
tran 0.5u 300u
let last = length(time) - 1
let vcore_corner = v(vcore)[last]
echo "vcore_v = $&vcore_corner"

* TEMPERATURE SWEEP
foreach t -40 0 27 70 125
  option temp=$t
  tran 0.5u 300u
  let last = length(time) - 1
  let vcore_settled = v(vcore)[last]
end
let values = vector(5)
let values[0] = tran2.vcore_settled
let values[1] = tran3.vcore_settled
let values[2] = tran4.vcore_settled
let values[3] = tran5.vcore_settled
let values[4] = tran6.vcore_settled
let vcore_m40 = values[0]
let vcore_27 = values[2]
let vcore_125 = values[4]
let tc_box = 1e6 * (vecmax(values) - vecmin(values)) / vcore_27 / 165
echo "vcore_m40_v = $&vcore_m40"
echo "vcore_27_v = $&vcore_27"
echo "vcore_125_v = $&vcore_125"
echo "tc_box_ppm = $&tc_box"

* HEADROOM AT 3.6 V AND 125 C
alterparam vdd=3.6
reset
option temp=125
tran 0.5u 300u
let last = length(time) - 1
let vce_q1 = v(c1)[last] - v(xcore.e)[last]
let vce_q2 = v(c2)[last] - v(xcore.e2)[last]
let vce_f1 = v(xloop.f1c)[last] - v(xloop.f1e)[last]
let vce_f2 = v(xloop.f2c)[last] - v(xloop.f2e)[last]
let vce_d = v(xloop.dc)[last] - v(xloop.de)[last]
let vce_s1 = v(xloop.vcf)[last] - v(xloop.vcn)[last]
let vce_s2 = v(xloop.st2)[last] - v(xloop.st1)[last]
let vce_s3 = v(xloop.st1)[last]
let vce_leak = v(vcore)[last] - v(xcore.leak)[last]
let qgain_vce = v(xcore.gain_c)[last]
let qgain_vcb = v(xcore.gain_c)[last] - v(xcore.leak)[last]
let vce_all = vector(11) * 0
let vce_all[0] = vce_q1
let vce_all[1] = vce_q2
let vce_all[2] = vce_f1
let vce_all[3] = vce_f2
let vce_all[4] = vce_d
let vce_all[5] = vce_s1
let vce_all[6] = vce_s2
let vce_all[7] = vce_s3
let vce_all[8] = vce_leak
let vce_all[9] = qgain_vce
let vce_max = vecmax(vce_all)
echo "vce_max_v = $&vce_max"
echo "qgain_vce_v = $&qgain_vce"
echo "qgain_vcb_v = $&qgain_vcb"
.endc
.end
