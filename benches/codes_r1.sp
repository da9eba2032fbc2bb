viogap output against the R1 trim code at 27 C, R0 code 2, from power-up
.param vdd=3.3 range=0 cload=100p r1code=16 r0code=2
.include design/viogap.spice
.include benches/codes.inc

* A power-up in place of an operating point, because at tt the operating point
* failed at some trim codes whichever way it was started.
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

.control
set num_threads=1
set wr_singlescale
save v(vref)

* R1 CODES
* reset restores the corner's .temp, so the temperature is set after it. The
* settled value must match the last sample, since a failed meas keeps its old value.
setplot const
let r1out = vector(32)
foreach r1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam r1code = $r1
  reset
  option temp = 27
  tran 0.2u 300u
  meas tran vout avg v(vref) from=280u to=300u
  let last = v(vref)[length(v(vref)) - 1]
  if abs(vout/1.2 - 1) < 0.1
    if abs(vout - last) < 1e-3
      let r1out[$r1] = vout
    else
      echo "vref at R1 code $r1 did not settle"
      quit 1
    end
  else
    echo "vref at R1 code $r1 is not near 1.2 V"
    quit 1
  end
end
let r1_step_mv = 1000*(r1out[31] - r1out[0])/31
print r1_step_mv

setplot new
let r1_code = vector(32)
setscale r1_code
let output = r1out
wrdata codes_r1.dat output
.endc
.end
