viogap output against the R0 trim code at 27 C, R1 code 16, from power-up
.param vdd=3.3 range=0 cload=100p r1code=16 r0code=2
.include design/viogap.spice
.include benches/codes.inc

* A power-up in place of an operating point, because at tt the operating point
* failed at some R0 codes whichever way it was started.
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

.control
set num_threads=1
set wr_singlescale
save v(vref)

* R0 CODES
* reset restores the corner's .temp, so the temperature is set after it. The
* settled value must match the last sample, since a failed meas keeps its old value.
setplot const
let r0out = vector(4)
foreach r0 0 1 2 3
  alterparam r0code = $r0
  reset
  option temp = 27
  tran 0.2u 300u
  meas tran vout avg v(vref) from=280u to=300u
  let last = v(vref)[length(v(vref)) - 1]
  if abs(vout/1.2 - 1) < 0.1
    if abs(vout - last) < 1e-3
      let r0out[$r0] = vout
    else
      echo "vref at R0 code $r0 did not settle"
      quit 1
    end
  else
    echo "vref at R0 code $r0 is not near 1.2 V"
    quit 1
  end
end
let r0_span_mv = 1000*(r0out[3] - r0out[0])
print r0_span_mv

setplot new
let r0_code = vector(4)
setscale r0_code
let output = r0out
wrdata codes_r0.dat output
.endc
.end
