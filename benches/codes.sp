viogap output against the R1 and R0 trim codes at 27 C
.param vdd=3.3 range=0 cload=100p r1code=16 r0code=2
.include design/viogap.spice

* The leakage and fold nodes carry femtoamperes, under the default abstol of 1 pA.
.option abstol=1e-14

* TRIM PINS FROM THE CODES
.param bit4={floor(r1code/16) - 2*floor(r1code/32)}
.param bit3={floor(r1code/8) - 2*floor(r1code/16)}
.param bit2={floor(r1code/4) - 2*floor(r1code/8)}
.param bit1={floor(r1code/2) - 2*floor(r1code/4)}
.param bit0={r1code - 2*floor(r1code/2)}
.param r0bit1={floor(r0code/2)}
.param r0bit0={r0code - 2*floor(r0code/2)}
Vtrim14 trim14_drive 0 {vdd*bit4}
Vtrim13 trim13_drive 0 {vdd*bit3}
Vtrim12 trim12_drive 0 {vdd*bit2}
Vtrim11 trim11_drive 0 {vdd*bit1}
Vtrim10 trim10_drive 0 {vdd*bit0}
Vtrim01 trim01_drive 0 {vdd*r0bit1}
Vtrim00 trim00_drive 0 {vdd*r0bit0}
Rtrim14 trim14_drive trim_r1_4 1k
Rtrim13 trim13_drive trim_r1_3 1k
Rtrim12 trim12_drive trim_r1_2 1k
Rtrim11 trim11_drive trim_r1_1 1k
Rtrim10 trim10_drive trim_r1_0 1k
Rtrim01 trim01_drive trim_r0_1 1k
Rtrim00 trim00_drive trim_r0_0 1k

Vdd vdd 0 {vdd}
Brange range_drive 0 v={range}*v(vdd)
Rrange range_drive range 1k
Xdut vdd 0 vref range trim_r1_4 trim_r1_3 trim_r1_2 trim_r1_1 trim_r1_0 trim_r0_1 trim_r0_0 viogap
Cload vref 0 {cload}
* start and leak are guessed at their 27 C values, without which the operating
* point of the R1 search stalled at the Qleak units.
.nodeset v(xdut.vcore)=1.2 v(xdut.xchip.nodec)=2.1 v(xdut.xchip.kick)=0.8
+ v(xdut.xchip.ib_loop)=2.1 v(xdut.xchip.ib_buf)=2.5 v(xdut.xchip.core_c1)=1.3 v(xdut.xchip.core_c2)=1.3
+ v(xdut.xchip.xcore.start)=0 v(xdut.xchip.xcore.leak)=0.18

.control
set num_threads=1
set wr_singlescale
save v(vref)

* R0 CODES AT R1 CODE 16
* reset restores the corner's .temp and options, so the temperature is set after
* it. At tt some codes failed their operating point from a Newton run and others
* from gmin stepping alone, so a failed code is tried once more with noopiter.
setplot const
let r0out = vector(4)
alterparam r1code = 16
foreach r0 0 1 2 3
  alterparam r0code = $r0
  reset
  option temp = 27
  op
  if abs(v(vref)/1.2 - 1) < 0.1
    let r0out[$r0] = v(vref)
  else
    reset
    option temp = 27
    option noopiter
    op
    if abs(v(vref)/1.2 - 1) < 0.1
      let r0out[$r0] = v(vref)
    else
      echo "vref at R0 code $r0 is not near 1.2 V"
      quit 1
    end
  end
end

* R1 CODES AT R0 CODE 2
setplot const
let r1out = vector(32)
alterparam r0code = 2
foreach r1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam r1code = $r1
  reset
  option temp = 27
  op
  if abs(v(vref)/1.2 - 1) < 0.1
    let r1out[$r1] = v(vref)
  else
    reset
    option temp = 27
    option noopiter
    op
    if abs(v(vref)/1.2 - 1) < 0.1
      let r1out[$r1] = v(vref)
    else
      echo "vref at R1 code $r1 is not near 1.2 V"
      quit 1
    end
  end
end

setplot new
let r1_code = vector(32)
setscale r1_code
let output = r1out
wrdata codes_r1.dat output
setplot new
let r0_code = vector(4)
setscale r0_code
let output = r0out
wrdata codes_r0.dat output
.endc
.end
