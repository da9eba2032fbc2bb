viogap output against the R0 trim code at 27 C, R1 code 16
.param vdd=3.3 range=0 cload=100p r1code=16 r0code=2
.include design/viogap.spice
.include benches/codes.inc

.control
set num_threads=1
set wr_singlescale
save v(vref)

* R0 CODES
* reset restores the corner's .temp, so the temperature is set after it.
setplot const
let r0out = vector(4)
foreach r0 0 1 2 3
  alterparam r0code = $r0
  reset
  option temp = 27
  op
  if abs(v(vref)/1.2 - 1) < 0.1
    let r0out[$r0] = v(vref)
  else
    echo "vref at R0 code $r0 is not near 1.2 V"
    quit 1
  end
end

setplot new
let r0_code = vector(4)
setscale r0_code
let output = r0out
wrdata codes_r0.dat output
.endc
.end
