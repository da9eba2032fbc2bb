viogap Qgain collector current against its collector-base voltage

* The Qleak units are stood in for by their simulated leakage at 125 C; only
* Qgain's own avalanche and Early effect are under test here.
.param ileak=2.4n
* nx: Qgain's unit count, 10 as built; --at nx=20,40 repeats the sweep on larger units (DR7).
.param nx=10
Ileak 0 leak {ileak}
Vcollector collector 0 0.4
XQG collector leak 0 0 npn13G2 Nx={nx} selft=0

.control
set num_threads=1
dc Vcollector 0.2 1.2 0.005
let vcb = v(collector) - v(leak)
let gain_current = -i(vcollector)
meas dc ic_flat find gain_current when vcb=0
meas dc ic_mid find gain_current when vcb=0.3
meas dc ic_high find gain_current when vcb=0.5
if ic_flat > 0
  let change = 100*(ic_high/ic_flat - 1)
  let change_mid = 100*(ic_mid/ic_flat - 1)
  echo "qgain_ic_change_03_pct = $&change_mid"
  let flat_na = 1e9*ic_flat
  let high_na = 1e9*ic_high
  echo "qgain_ic_vcb0_na = $&flat_na"
  echo "qgain_ic_vcb05_na = $&high_na"
  echo "qgain_ic_change_pct = $&change"
else
  echo "no Qgain current at 0 V collector-base"
  quit 1
end
.endc
.end
