viogap core alone: PTAT voltage across R2 with an ideal loop holding both collector currents equal

* CORE WITH TRIM TAPS OPEN
Vdd vdd 0 {vdd}
Xcore vdd 0 vcore c1 c2 r1_a r1_b r1_c r1_d r1_e r1_f r1_g r0 r0_a r0_b viogap_core

* IDEAL LOOP
* Equal collector resistors turn the current difference into a voltage, and the controlled source
* drives vcore until both collectors carry the same current, as the loop block does.
Rc1 vdd c1 100k
Rc2 vdd c2 100k
Eloop vcore 0 c1 c2 1000
.nodeset v(vcore)=1.2

.control
set num_threads=1
op
let ptat = 1000 * (v(xcore.e2) - v(xcore.e))
let core = v(vcore)
if abs(ptat / 53.8 - 1) < 0.5
  echo "ptat_mv = $&ptat"
  echo "vcore_v = $&core"
else
  echo "core_alone: operating point failed"
  quit 1
end
quit 0
.endc
.end
