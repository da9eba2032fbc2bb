viogap model fit: buffer gain and offset against temperature
* The bench runner puts the corner header and the cell netlists after this title.
.param range=0 vin=1.2
* BLOCK WITH AN IDEAL BIAS
* The bias cell sinks 2 uA from ib_buf; a source stands in for it here.
Vdd vdd 0 {vdd}
Vin vin 0 {vin}
Ibuf ib_buf 0 2u
Brange range 0 v={range}*v(vdd)
Xbuffer vdd 0 vin ib_buf range vref vref viogap_buffer
Cload vref 0 100p

.control
set num_threads=1
set wr_singlescale
save v(vref)

* TWO INPUTS ON EACH RANGE
alterparam range = 0
alterparam vin = 1.15
reset
dc temp -40 125 5
if vecmax(abs(v(vref)/1.15 - 1)) < 0.05
  echo "buffer output near 1.15 V"
else
  echo "buffer output is not near 1.15 V"
  quit 1
end
wrdata buffer_0_1.15.dat v(vref)

alterparam range = 0
alterparam vin = 1.25
reset
dc temp -40 125 5
if vecmax(abs(v(vref)/1.25 - 1)) < 0.05
  echo "buffer output near 1.25 V"
else
  echo "buffer output is not near 1.25 V"
  quit 1
end
wrdata buffer_0_1.25.dat v(vref)

alterparam range = 1
alterparam vin = 1.15
reset
dc temp -40 125 5
if vecmax(abs(v(vref)/2.3 - 1)) < 0.05
  echo "buffer output near 2.3 V"
else
  echo "buffer output is not near 2.3 V"
  quit 1
end
wrdata buffer_1_1.15.dat v(vref)

alterparam range = 1
alterparam vin = 1.25
reset
dc temp -40 125 5
if vecmax(abs(v(vref)/2.5 - 1)) < 0.05
  echo "buffer output near 2.5 V"
else
  echo "buffer output is not near 2.5 V"
  quit 1
end
wrdata buffer_1_1.25.dat v(vref)
.endc
.end
