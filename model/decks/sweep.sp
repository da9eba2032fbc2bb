viogap model fit and comparison: whole circuit against temperature on the 1.2 V range
* The bench runner puts the corner header and the cell netlists after this title.
.param range=0 cload=100p

* The leakage and fold nodes carry femtoamperes below 0 C, under the default
* abstol of 1 pA, so a cold sweep without it stalls.
.option abstol=1e-15

* TRIM PINS
* The runner writes pins.inc for the codes: each pin through 1 kOhm to vdd or
* to ground. Pins driven from sources of their own left the operating point
* without a solution at tt.
.include pins.inc

* SUPPLY, RANGE AND LOAD
Vdd vdd 0 {vdd}
Brange range_drive 0 v={range}*v(vdd)
Rrange range_drive range 1k
Xdut vdd 0 vref range trim_r1_4 trim_r1_3 trim_r1_2 trim_r1_1 trim_r1_0 trim_r0_1 trim_r0_0 viogap
Cload vref 0 {cload}
.nodeset v(xdut.vcore)=1.2 v(xdut.xchip.nodec)=2.1 v(xdut.xchip.kick)=0.8
+ v(xdut.xchip.ib_loop)=2.1 v(xdut.xchip.ib_buf)=2.5 v(xdut.xchip.core_c1)=1.3 v(xdut.xchip.core_c2)=1.3

.control
set num_threads=1
save v(vref) v(xdut.vcore) v(xdut.xchip.xcore.vb) v(xdut.xchip.xcore.e) v(xdut.xchip.xcore.e2)
+ v(xdut.xchip.core_r1_a) v(xdut.xchip.core_r1_b) v(xdut.xchip.core_r1_f) v(xdut.xchip.core_r1_g)
+ v(xdut.xchip.core_r0) v(xdut.xchip.core_r0_a) v(xdut.xchip.core_r0_b)

* TEMPERATURE SWEEPS
* One sweep from -40 C upward, each point starting from its neighbour. Where a
* point fails from its neighbour (near 30 C at some codes and corners), the sweep
* starts again there from a fresh operating point, since a failed analysis leaves
* its NaN state to the next one. A point that fails fresh too leaves a gap, and
* the fit refuses the sweep.
set wr_singlescale
let start = -40
let part = 0
repeat 8
  if start < 126
    reset
    dc temp $&start 125 5
    let points = length(v(vref))
    if points > 0
      if vecmax(abs(v(vref)/1.2 - 1)) < 0.1
        wrdata sweep_part$&part v(vref) v(xdut.vcore) v(xdut.xchip.xcore.vb) v(xdut.xchip.xcore.e) v(xdut.xchip.xcore.e2)
+ v(xdut.xchip.core_r1_a) v(xdut.xchip.core_r1_b) v(xdut.xchip.core_r1_f) v(xdut.xchip.core_r1_g)
+ v(xdut.xchip.core_r0) v(xdut.xchip.core_r0_a) v(xdut.xchip.core_r0_b)
      end
    end
    let start = start + 5*points
    if points = 0
      let start = start + 5
    end
    let part = part + 1
  end
end
quit 0
.endc
.end
