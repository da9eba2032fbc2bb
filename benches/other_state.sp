viogap transient from the false DC state of a restarted temperature sweep
.param vdd=3.3 range=0 cload=100p state=38
.include design/viogap.spice
.include benches/dut.inc

Vdd vdd 0 {vdd}
Brange range_drive 0 v={range}*v(vdd)
Rrange range_drive range 1k

* The state was saved at 38 and 78 C, so the run must be at the temperature of the one it picks.
Vstate state_temp 0 {state}
Btemp run_temp 0 v=temper

* FALSE STATE
* A tt sweep from -37 C stopped at 33 C. Restarted there from a fresh operating
* point with leak guessed at 0.3 V, it took the transient-op fallback and then
* followed a state 22 to 60 mV low up to 123 C, with leak near 0.55 V and Qgain
* saturated. These are its core, loop and bias nodes at 38 and 78 C. The .ic
* holds them for the initial point only, and the other nodes solve around them.
.ic v(vref)={state == 38 ? 1.1563 : 1.1811}
+ v(xdut.vcore)={state == 38 ? 1.1563 : 1.1811}
+ v(xdut.xchip.nodec)={state == 38 ? 1.8626 : 1.8270}
+ v(xdut.xchip.core_c1)={state == 38 ? 1.2990 : 1.1828}
+ v(xdut.xchip.core_c2)={state == 38 ? 1.3014 : 1.1844}
+ v(xdut.xchip.core_r0)={state == 38 ? 0.1957 : 0.2424}
+ v(xdut.xchip.core_r0_a)={state == 38 ? 0.0979 : 0.1213}
+ v(xdut.xchip.core_r0_b)={state == 38 ? 0.0978 : 0.1211}
+ v(xdut.xchip.core_r1_a)={state == 38 ? 0.2832 : 0.3580}
+ v(xdut.xchip.core_r1_b)={state == 38 ? 0.2449 : 0.3075}
+ v(xdut.xchip.core_r1_c)={state == 38 ? 0.2448 : 0.3073}
+ v(xdut.xchip.core_r1_d)={state == 38 ? 0.2448 : 0.3073}
+ v(xdut.xchip.core_r1_e)={state == 38 ? 0.2448 : 0.3073}
+ v(xdut.xchip.core_r1_f)={state == 38 ? 0.2448 : 0.3072}
+ v(xdut.xchip.core_r1_g)={state == 38 ? 0.2447 : 0.3070}
+ v(xdut.xchip.xcore.e)={state == 38 ? 0.3662 : 0.4675}
+ v(xdut.xchip.xcore.e2)={state == 38 ? 0.4189 : 0.5321}
+ v(xdut.xchip.xcore.vb)={state == 38 ? 0.9545 : 1.0040}
+ v(xdut.xchip.xcore.leak)={state == 38 ? 0.5272 : 0.5711}
+ v(xdut.xchip.xcore.gain_c)={state == 38 ? 0.3677 : 0.2828}
+ v(xdut.xchip.xcore.fold_p)={state == 38 ? 2.7259 : 2.4493}
+ v(xdut.xchip.xcore.fold_n)={state == 38 ? 0.3762 : 0.4948}
+ v(xdut.xchip.kick)={state == 38 ? 0.7941 : 0.7827}
+ v(xdut.xchip.ib_loop)={state == 38 ? 2.0916 : 2.0672}
+ v(xdut.xchip.ib_buf)={state == 38 ? 2.4868 : 2.5128}
+ v(xdut.xchip.ib_trim)={state == 38 ? 2.0028 : 2.0162}

.control
set num_threads=1
save v(vref) v(target) v(xdut.xchip.xcore.leak) v(state_temp) v(run_temp)

* DC value of the normal state
* The node guesses of dut.inc lead this operating point to the normal state. The
* transient's initial point takes the .ic values over them.
op
* lt, because a < in a let line is taken as a file redirection
let known = (abs(v(state_temp) - 38) lt 0.01) + (abs(v(state_temp) - 78) lt 0.01)
if known > 0.5
  echo "state saved at this temperature"
else
  echo "no state was saved at this temperature"
  quit 1
end
if abs(v(run_temp) - v(state_temp)) < 0.01
  echo "run at the state's temperature"
else
  echo "run at another temperature than the saved state"
  quit 1
end
if abs(v(vref)/v(target) - 1) < 0.01
  echo "operating point near its target"
else
  echo "vref at the operating point is not near its target"
  quit 1
end
print v(vref) > dc.txt

* from the false state
tran 0.5u 1m
let normal = op1.vref
let first = vref[0]
let last = vref[length(vref) - 1]
let leak_first = v(xdut.xchip.xcore.leak)[0]
let leak_last = v(xdut.xchip.xcore.leak)[length(vref) - 1]
if first < 0.99*normal
  echo "state_vref_v = $&first"
  echo "end_vref_v = $&last"
  echo "state_leak_v = $&leak_first"
  echo "end_leak_v = $&leak_last"
else
  echo "the transient did not start from the false state"
  quit 1
end
set wr_singlescale
wrdata wave.dat v(vref)
.endc
.end
