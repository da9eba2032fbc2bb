viogap box TC on the 1.2 V range with R1 trimmed at 27 C
.param vdd=3.3 range=0 cload=100p r1code=16 r0code=2
.include design/viogap.spice

* The leakage and fold nodes carry femtoamperes below 0 C, under the default
* abstol of 1 pA, so the cold sweep left them unresolved and stalled.
.option abstol=1e-15

* TRIM PINS FROM THE CODE
.param bit4={floor(r1code/16) - 2*floor(r1code/32)}
.param bit3={floor(r1code/8) - 2*floor(r1code/16)}
.param bit2={floor(r1code/4) - 2*floor(r1code/8)}
.param bit1={floor(r1code/2) - 2*floor(r1code/4)}
.param bit0={r1code - 2*floor(r1code/2)}
Vtrim14 trim14_drive 0 {vdd*bit4}
Vtrim13 trim13_drive 0 {vdd*bit3}
Vtrim12 trim12_drive 0 {vdd*bit2}
Vtrim11 trim11_drive 0 {vdd*bit1}
Vtrim10 trim10_drive 0 {vdd*bit0}
Rtrim14 trim14_drive trim_r1_4 1k
Rtrim13 trim13_drive trim_r1_3 1k
Rtrim12 trim12_drive trim_r1_2 1k
Rtrim11 trim11_drive trim_r1_1 1k
Rtrim10 trim10_drive trim_r1_0 1k
* R0 pins from r0code (2 unless make tc-codes sets it)
.param r0bit1={floor(r0code/2)}
.param r0bit0={r0code - 2*floor(r0code/2)}
Vtrim01 trim01_drive 0 {vdd*r0bit1}
Vtrim00 trim00_drive 0 {vdd*r0bit0}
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
* A fresh operating point at some R1 codes runs off to NaN in the pair at ss, whichever node guesses are
* given, so where gmin and source stepping fail the supplies are ramped over 50 us and held to 300 us.
optran 1 1 1 1u 300u 50u
save v(vref)
let scan = vector(32)
let seen = 0*vector(32)
let scan = 0*scan
let code = 0
let step = 0
let best = 0

* R1 search at 27 C
* reset restores the corner's .temp, so the search temperature is set after it.
* A higher code keeps more of R1 and raises vref, so a successive approximation
* finds the last code at or below 1.2 V; it and the next code are compared.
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
        echo "vref at code $&trial is not near 1.2 V"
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
echo "$&best" > chosen.txt

* temperature sweep at the chosen code
* The sweep starts at 25 C and walks out to each end, so every point starts from
* its neighbour; a fresh operating point at -40 C does not converge. Both sweeps
* land exactly on -40 and 125 C, because a sweep stops at its last step inside
* the range.
alterparam r1code = $&best
reset
set wr_singlescale
dc temp 25 125 5
if vecmax(abs(v(vref)/1.2 - 1)) < 0.1
  echo "hot sweep near 1.2 V"
else
  echo "vref left 1.2 V between 25 and 125 C"
  quit 1
end
wrdata tc_hot.dat v(vref)
dc temp 25 -40 -5
if vecmax(abs(v(vref)/1.2 - 1)) < 0.1
  echo "cold sweep near 1.2 V"
else
  echo "vref left 1.2 V between 25 and -40 C"
  quit 1
end
wrdata tc_cold.dat v(vref)

* trim search for the post
setplot new
let trim_code = vector(32)
let output = scan
let visited = seen
setscale trim_code
wrdata codes.dat output visited
.endc
.end
