* TRIM CODES ON THE PINS
* Shared by the two decks of the codes benches. The high pins follow the supply,
* so they stay legal during a power-up.
.param bit4={floor(r1code/16) - 2*floor(r1code/32)}
.param bit3={floor(r1code/8) - 2*floor(r1code/16)}
.param bit2={floor(r1code/4) - 2*floor(r1code/8)}
.param bit1={floor(r1code/2) - 2*floor(r1code/4)}
.param bit0={r1code - 2*floor(r1code/2)}
.param r0bit1={floor(r0code/2)}
.param r0bit0={r0code - 2*floor(r0code/2)}
Btrim14 trim14_drive 0 v={bit4}*v(vdd)
Btrim13 trim13_drive 0 v={bit3}*v(vdd)
Btrim12 trim12_drive 0 v={bit2}*v(vdd)
Btrim11 trim11_drive 0 v={bit1}*v(vdd)
Btrim10 trim10_drive 0 v={bit0}*v(vdd)
Btrim01 trim01_drive 0 v={r0bit1}*v(vdd)
Btrim00 trim00_drive 0 v={r0bit0}*v(vdd)
Rtrim14 trim14_drive trim_r1_4 1k
Rtrim13 trim13_drive trim_r1_3 1k
Rtrim12 trim12_drive trim_r1_2 1k
Rtrim11 trim11_drive trim_r1_1 1k
Rtrim10 trim10_drive trim_r1_0 1k
Rtrim01 trim01_drive trim_r0_1 1k
Rtrim00 trim00_drive trim_r0_0 1k

Brange range_drive 0 v={range}*v(vdd)
Rrange range_drive range 1k
Xdut vdd 0 vref range trim_r1_4 trim_r1_3 trim_r1_2 trim_r1_1 trim_r1_0 trim_r0_1 trim_r0_0 viogap
Cload vref 0 {cload}
.nodeset v(xdut.vcore)=1.2 v(xdut.xchip.nodec)=2.1 v(xdut.xchip.kick)=0.8
+ v(xdut.xchip.ib_loop)=2.1 v(xdut.xchip.ib_buf)=2.5 v(xdut.xchip.core_c1)=1.3 v(xdut.xchip.core_c2)=1.3
+ v(xdut.xchip.xcore.start)=0 v(xdut.xchip.xcore.leak)=0.18
