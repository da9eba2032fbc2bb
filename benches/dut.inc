* DEVICE UNDER TEST
* Whole circuit with trim pins at the nominal codes and the load on vref.
.include benches/pins.inc
Xdut vdd 0 vref range trim_r1_4 trim_r1_3 trim_r1_2 trim_r1_1 trim_r1_0 trim_r0_1 trim_r0_0 viogap
Cload vref 0 {cload}
Vtarget target 0 {1.2*(1+range)}

* Operating-point guesses near the live state. Without them a mismatch sample
* can spend many minutes in source stepping; the op still solves the circuit.
* start and leak are guessed at their values at 27 C, because without them the
* operating point at 27 C stalled at the Qleak units once the clamp had two taps.
.nodeset v(xdut.vcore)=1.2 v(xdut.xchip.nodec)=2.1 v(xdut.xchip.kick)=0.8
+ v(xdut.xchip.ib_loop)=2.1 v(xdut.xchip.ib_buf)=2.5 v(xdut.xchip.core_c1)=1.3 v(xdut.xchip.core_c2)=1.3
+ v(xdut.xchip.xcore.start)=0 v(xdut.xchip.xcore.leak)=0.18
