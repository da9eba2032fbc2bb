viogap output noise at 1 kHz
.param vdd=3.3 range=0 cload=100p
.include design/viogap.spice
.include benches/dut.inc

* RESISTOR PROBE
* One ratio unit with 0.1 V across gives rhigh at this corner and temperature,
* for the hand figure of the Icomp noise.
Vunit unit_top 0 0.1
Xunit unit_top 0 0 rhigh w=4.5e-6 l=8.66e-6 b=0

Vdd vdd 0 dc {vdd} ac 1
Brange range_drive 0 v={range}*v(vdd)
Rrange range_drive range 1k

.control
set num_threads=1
op
if abs(v(vref)/v(target) - 1) < 0.1
  echo "vref at the operating point is near its target"
else
  echo "vref at the operating point is not near its target"
  quit 1
end
let ileak = @q.xdut.xchip.xcore.xqg.qnpn13g2[ib]
let icomp = @n.xdut.xchip.xcore.xmfn2.nsg13_hv_nmos[ids]
let runit = -0.1/i(vunit)
let vbase = v(xdut.xchip.xcore.vb)
let vout = v(vref)
print ileak icomp runit vbase vout > comp_op.txt
noise v(vref) vdd dec 1 1k 1k 1
setplot noise1
print all > noise.txt

* SPECTRUM
* The spot analysis above leaves its density in noise1, so this one's is noise2.
noise v(vref) vdd dec 10 10 1meg
setplot noise2
set wr_singlescale
wrdata noise_sweep.dat onoise_spectrum
.endc
.end
