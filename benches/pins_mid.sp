viogap pins at half supply or open: supply current and output after power-up
.param vdd=3.3 cload=100p pin=8
.include design/viogap.spice

* PIN LEVELS
* pin 0 to 7 puts that one pin (range, trim_r1_4 .. trim_r1_0, trim_r0_1, trim_r0_0) at vdd/2
* with the others at their nominal level, 8 puts all of them at vdd/2, 9 leaves all of them open.
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
.param level0={(pin == 0 || pin == 8) ? 0.5 : 0}
.param level1={(pin == 1 || pin == 8) ? 0.5 : 1}
.param level2={(pin == 2 || pin == 8) ? 0.5 : 0}
.param level3={(pin == 3 || pin == 8) ? 0.5 : 0}
.param level4={(pin == 4 || pin == 8) ? 0.5 : 0}
.param level5={(pin == 5 || pin == 8) ? 0.5 : 0}
.param level6={(pin == 6 || pin == 8) ? 0.5 : 1}
.param level7={(pin == 7 || pin == 8) ? 0.5 : 0}
Bpin0 drive0 0 v=level0*v(vdd)
Bpin1 drive1 0 v=level1*v(vdd)
Bpin2 drive2 0 v=level2*v(vdd)
Bpin3 drive3 0 v=level3*v(vdd)
Bpin4 drive4 0 v=level4*v(vdd)
Bpin5 drive5 0 v=level5*v(vdd)
Bpin6 drive6 0 v=level6*v(vdd)
Bpin7 drive7 0 v=level7*v(vdd)
Rpin0 drive0 range {pin == 9 ? 1e15 : 1k}
Rpin1 drive1 trim_r1_4 {pin == 9 ? 1e15 : 1k}
Rpin2 drive2 trim_r1_3 {pin == 9 ? 1e15 : 1k}
Rpin3 drive3 trim_r1_2 {pin == 9 ? 1e15 : 1k}
Rpin4 drive4 trim_r1_1 {pin == 9 ? 1e15 : 1k}
Rpin5 drive5 trim_r1_0 {pin == 9 ? 1e15 : 1k}
Rpin6 drive6 trim_r0_1 {pin == 9 ? 1e15 : 1k}
Rpin7 drive7 trim_r0_0 {pin == 9 ? 1e15 : 1k}

Xdut vdd 0 vref range trim_r1_4 trim_r1_3 trim_r1_2 trim_r1_1 trim_r1_0 trim_r0_1 trim_r0_0 viogap
Cload vref 0 {cload}

.control
set num_threads=1
save v(vref) i(vdd) v(range) v(trim_r1_3)
tran 0.2u 400u
meas tran idd_avg avg i(vdd) from=350u to=400u
meas tran vref_end avg v(vref) from=350u to=400u
meas tran vref_peak max v(vref)
meas tran range_level avg v(range) from=350u to=400u
meas tran trim_level avg v(trim_r1_3) from=350u to=400u
if vref_end > 0.5
  let idd_ua = -idd_avg*1e6
  echo "idd_ua = $&idd_ua"
  echo "vref_v = $&vref_end"
  echo "vref_peak_v = $&vref_peak"
  echo "range_pin_v = $&range_level"
  echo "trim_r1_3_pin_v = $&trim_level"
else
  echo "no settled output after power-up"
  quit 1
end
.endc
.end
