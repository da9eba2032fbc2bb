viogap model fit: start-up, noise and supply rejection of the whole circuit
* The bench runner puts the corner header and the cell netlists after this title.
.param range=0 cload=100p
.include pins.inc

* SUPPLY, RANGE AND LOAD
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd}) ac 1
Brange range_drive 0 v={range}*v(vdd)
Rrange range_drive range 1k
Xdut vdd 0 vref range trim_r1_4 trim_r1_3 trim_r1_2 trim_r1_1 trim_r1_0 trim_r0_1 trim_r0_0 viogap
Cload vref 0 {cload}
.nodeset v(xdut.vcore)=1.2 v(xdut.xchip.nodec)=2.1 v(xdut.xchip.kick)=0.8
+ v(xdut.xchip.ib_loop)=2.1 v(xdut.xchip.ib_buf)=2.5 v(xdut.xchip.core_c1)=1.3 v(xdut.xchip.core_c2)=1.3

.control
set num_threads=1
set wr_singlescale

* 1.2 V RANGE: OPERATING POINT, NOISE, SUPPLY RAMP
op
if abs(v(vref)/1.2 - 1) < 0.1
  echo "1.2 V range operating point near its target"
else
  echo "1.2 V range operating point is not near its target"
  quit 1
end
print v(vref) > dc.txt
noise v(vref) vdd dec 1 1k 1k 1
setplot noise1
wrdata noise.dat onoise_spectrum

* The noise analysis needs every node saved, so the record is cut only from here.
save v(vref)
tran 0.2u 150u
wrdata wave.dat v(vref)

* 2.4 V RANGE: SUPPLY REJECTION
alterparam range = 1
reset
op
if abs(v(vref)/2.4 - 1) < 0.1
  echo "2.4 V range operating point near its target"
else
  echo "2.4 V range operating point is not near its target"
  quit 1
end
ac lin 1 1k 1k
wrdata psrr.dat v(vref)
.endc
.end
