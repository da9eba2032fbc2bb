viogap curvature with and without Icomp, and Icomp against the R0 code
.param vdd=3.3 range=0 cload=100p r1code=16 r0code=2
.include design/viogap.spice

* The leakage and fold nodes carry femtoamperes below 0 C, under the default
* abstol of 1 pA, so the cold sweep left them unresolved and stalled.
.option abstol=1e-15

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
.nodeset v(xdut.vcore)=1.2 v(xdut.xchip.nodec)=2.1 v(xdut.xchip.kick)=0.8
+ v(xdut.xchip.ib_loop)=2.1 v(xdut.xchip.ib_buf)=2.5 v(xdut.xchip.core_c1)=1.3 v(xdut.xchip.core_c2)=1.3
+ v(xdut.xchip.xcore.leak)=0.3

.control
set num_threads=1
* Where gmin and source stepping fail, the operating point comes from a 50 us supply ramp held to 300 us
* (as in the tc bench).
optran 1 1 1 1u 300u 50u
set wr_singlescale
save v(vref) v(xdut.xchip.core_r0) v(xdut.xchip.xcore.leak) @n.xdut.xchip.xcore.xmfn2.nsg13_hv_nmos[ids]

* R1 SEARCH AT 27 C
* Successive approximation for the last code at or below 1.2 V, then the closer
* of it and the next code. reset restores the corner's .temp, so the search
* temperature is set after it.
let scan = 0*vector(32)
let seen = 0*vector(32)
let code = 0
let step = 0
repeat 7
  if step < 5
    let trial = code + 2^(4 - step)
  else
    let trial = code + step - 5
  end
  if trial < 32
    if seen[trial] eq 0
      alterparam r1code = $&trial
      reset
      option temp = 27
      op
      if abs(v(vref)/1.2 - 1) < 0.1
        let scan[trial] = v(vref)
      else
        echo "vref at R1 code $&trial is not near 1.2 V"
        quit 1
      end
      let seen[trial] = 1
    end
    if step < 5
      if scan[trial] <= 1.2
        let code = trial
      end
    end
  end
  let step = step + 1
end
let best = code
if code < 31
  if abs(scan[code + 1] - 1.2) < abs(scan[code] - 1.2)
    let best = code + 1
  end
end
echo "$&best" > r1code.txt
set r1best = "$&best"

* ICOMP AND OUTPUT AGAINST THE R0 CODE
* Icomp is the drain current of the sink at r0, at 125 C; the output is taken at 27 C.
alterparam r1code = $r1best
setplot const
let icomp = vector(4)
let vout27 = vector(4)
let r0node = vector(4)
foreach r0 0 1 2 3
  alterparam r0code = $r0
  reset
  option temp = 125
  op
  if abs(v(vref)/1.2 - 1) < 0.1
    let icomp[$r0] = @n.xdut.xchip.xcore.xmfn2.nsg13_hv_nmos[ids]
    let r0node[$r0] = v(xdut.xchip.core_r0)
  else
    echo "vref at 125 C and R0 code $r0 is not near 1.2 V"
    quit 1
  end
  reset
  option temp = 27
  op
  if abs(v(vref)/1.2 - 1) < 0.1
    let vout27[$r0] = v(vref)
  else
    echo "vref at 27 C and R0 code $r0 is not near 1.2 V"
    quit 1
  end
end
setplot new
let r0_code = vector(4)
setscale r0_code
let current = icomp
let output = vout27
let node = r0node
wrdata r0codes.dat current output node
setplot const

* CURVE WITH ICOMP
* The sweeps start at 25 C and walk out to each end, so every point starts from
* its neighbour; both land exactly on -40 and 125 C.
alterparam r0code = 2
reset
dc temp 25 125 5
if vecmax(abs(v(vref)/1.2 - 1)) < 0.1
  wrdata on_hot.dat v(vref)
else
  echo "vref left 1.2 V between 25 and 125 C"
  quit 1
end
dc temp 25 -40 -5
if vecmax(abs(v(vref)/1.2 - 1)) < 0.1
  wrdata on_cold.dat v(vref)
else
  echo "vref left 1.2 V between 25 and -40 C"
  quit 1
end

* CURVE WITHOUT ICOMP
* A copy of this run's netlist with the sink at r0 (MFN2) 1000 times narrower is
* loaded as a second circuit, so Icomp falls to 0.1%; the product itself keeps no
* switch for it. The copy keeps every node of the circuit, because copies without
* the sink or with its gate on vss failed to converge in the cold sweep.
* The shell lines hold no quotes, commas, redirections or dollars, which ngspice
* would take for its own; the post checks that only the sink width changed.
shell cp cells.spice cells_off.spice
shell sed -i /^xmfn2./Is/w=[^[:space:]]*/w=40n/ cells_off.spice
shell cp run.sp off.sp
shell sed -i -e /^.include/s/cells.spice/cells_off.spice/ -e /^.control/i.end -e /^.control/Q off.sp
source off.sp
alterparam r1code = $r1best
alterparam r0code = 2
reset
dc temp 25 125 5
if vecmax(abs(v(vref)/1.2 - 1)) < 0.1
  wrdata off_hot.dat v(vref)
else
  echo "vref without Icomp left 1.2 V between 25 and 125 C"
  quit 1
end
dc temp 25 -40 -5
if vecmax(abs(v(vref)/1.2 - 1)) < 0.1
  wrdata off_cold.dat v(vref)
else
  echo "vref without Icomp left 1.2 V between 25 and -40 C"
  quit 1
end
.endc
.end
