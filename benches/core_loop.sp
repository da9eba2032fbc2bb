viogap core loop gain, broken between the output driver and the divider
.param vdd=3.3 range=0 cload=100p
.include design/viogap.spice
.include benches/pins.inc

Vdd vdd 0 {vdd}
Brange range_drive 0 v={range}*v(vdd)
Rrange range_drive range 1k
Xdut vdd 0 vref vref loop_drive loop_load range
+ trim_r1_4 trim_r1_3 trim_r1_2 trim_r1_1 trim_r1_0 trim_r0_1 trim_r0_0 viogap_open
Cload vref 0 {cload}
Vbreak loop_load loop_drive dc 0 ac 1
Iinj 0 loop_drive dc 0 ac 0
.nodeset v(loop_drive)=1.2 v(xdut.nodec)=2.1 v(xdut.kick)=0.8
+ v(xdut.ib_loop)=2.1 v(xdut.ib_buf)=2.5 v(xdut.core_c1)=1.3 v(xdut.core_c2)=1.3

.control
set num_threads=1
op
if abs(v(loop_drive)/1.2 - 1) < 0.1
  echo "vcore at the operating point is near 1.2 V"
else
  echo "vcore at the operating point is not near 1.2 V"
  quit 1
end
.endc
.include benches/loop_gain.inc
.end
