viogap range pin with slow edges
.param vdd=3.3 range=0 cload=100p
.include design/viogap.spice
.include benches/dut.inc

* 10 us edges up at 20 us and down at 120 us; vref must stay inside both ranges' bands throughout.
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vrange range_drive 0 dc 0 pwl(0 0 20u 0 30u {vdd} 120u {vdd} 130u 0)
Rrange range_drive range 1k

.control
set num_threads=1
save v(vref) v(high)
op
if abs(v(vref)/1.2 - 1) < 0.1
  echo "operating point near 1.2 V"
else
  echo "vref at the 1.2 V operating point is not near its target"
  quit 1
end
* A 20 ns step limit: with none, and with 50 ns, the run stopped with a time step too
* small at ff_hot with 10 pF as the range input flips.
tran 0.1u 250u 0 20n
if abs(v(vref)[0]/1.2 - 1) < 0.1
  echo "transient starts from the 1.2 V operating point"
else
  echo "the transient did not start from the 1.2 V operating point"
  quit 1
end
set wr_singlescale
wrdata wave.dat v(vref)
.endc
.end
