viogap core characterisation: Brokaw base voltage against temperature with and without Icomp

* standalone runs only, signoff supplies its own corner header
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ

.option reltol=1e-4 gmin=1e-15

* BROKAW PAIR, 40 TILES OF ONE Q1 AND EIGHT Q2
.subckt pair_tile c1 c2 b e e2 bn
XQ1 c1 b e bn npn13G2 Nx=1
XQ2a c2 b e2 bn npn13G2 Nx=1
XQ2b c2 b e2 bn npn13G2 Nx=1
XQ2c c2 b e2 bn npn13G2 Nx=1
XQ2d c2 b e2 bn npn13G2 Nx=1
XQ2e c2 b e2 bn npn13G2 Nx=1
XQ2f c2 b e2 bn npn13G2 Nx=1
XQ2g c2 b e2 bn npn13G2 Nx=1
XQ2h c2 b e2 bn npn13G2 Nx=1
.ends
Xtile0 vb c2 vbase e e2 0 pair_tile
Xtile1 vb c2 vbase e e2 0 pair_tile
Xtile2 vb c2 vbase e e2 0 pair_tile
Xtile3 vb c2 vbase e e2 0 pair_tile
Xtile4 vb c2 vbase e e2 0 pair_tile
Xtile5 vb c2 vbase e e2 0 pair_tile
Xtile6 vb c2 vbase e e2 0 pair_tile
Xtile7 vb c2 vbase e e2 0 pair_tile
Xtile8 vb c2 vbase e e2 0 pair_tile
Xtile9 vb c2 vbase e e2 0 pair_tile
Xtile10 vb c2 vbase e e2 0 pair_tile
Xtile11 vb c2 vbase e e2 0 pair_tile
Xtile12 vb c2 vbase e e2 0 pair_tile
Xtile13 vb c2 vbase e e2 0 pair_tile
Xtile14 vb c2 vbase e e2 0 pair_tile
Xtile15 vb c2 vbase e e2 0 pair_tile
Xtile16 vb c2 vbase e e2 0 pair_tile
Xtile17 vb c2 vbase e e2 0 pair_tile
Xtile18 vb c2 vbase e e2 0 pair_tile
Xtile19 vb c2 vbase e e2 0 pair_tile
Xtile20 vb c2 vbase e e2 0 pair_tile
Xtile21 vb c2 vbase e e2 0 pair_tile
Xtile22 vb c2 vbase e e2 0 pair_tile
Xtile23 vb c2 vbase e e2 0 pair_tile
Xtile24 vb c2 vbase e e2 0 pair_tile
Xtile25 vb c2 vbase e e2 0 pair_tile
Xtile26 vb c2 vbase e e2 0 pair_tile
Xtile27 vb c2 vbase e e2 0 pair_tile
Xtile28 vb c2 vbase e e2 0 pair_tile
Xtile29 vb c2 vbase e e2 0 pair_tile
Xtile30 vb c2 vbase e e2 0 pair_tile
Xtile31 vb c2 vbase e e2 0 pair_tile
Xtile32 vb c2 vbase e e2 0 pair_tile
Xtile33 vb c2 vbase e e2 0 pair_tile
Xtile34 vb c2 vbase e e2 0 pair_tile
Xtile35 vb c2 vbase e e2 0 pair_tile
Xtile36 vb c2 vbase e e2 0 pair_tile
Xtile37 vb c2 vbase e e2 0 pair_tile
Xtile38 vb c2 vbase e e2 0 pair_tile
Xtile39 vb c2 vbase e e2 0 pair_tile

* RATIO RESISTORS AT CODE 16 AND R0 CODE 2
XR2_0 e2 r2_1 0 rhigh w=4.5e-6 l=8.66e-6 b=0
XR2_1 r2_1 r2_2 0 rhigh w=4.5e-6 l=8.66e-6 b=0
XR2_2 r2_2 r2_3 0 rhigh w=4.5e-6 l=8.66e-6 b=0
XR2_3 r2_3 e 0 rhigh w=4.5e-6 l=8.66e-6 b=0
XR1_0 e r1f_1 0 rhigh w=4.5e-6 l=8.66e-6 b=0
XR1_1 r1f_1 r1f_2 0 rhigh w=4.5e-6 l=8.66e-6 b=0
XR1_2 r1f_2 r1f_3 0 rhigh w=4.5e-6 l=8.66e-6 b=0
XR1_3 r1f_3 r1f_4 0 rhigh w=4.5e-6 l=8.66e-6 b=0
XR1_4 r1f_4 r1f_5 0 rhigh w=4.5e-6 l=8.66e-6 b=0
XR1_5 r1f_5 r1f_6 0 rhigh w=4.5e-6 l=8.66e-6 b=0
XR1_6 r1f_6 r1f_7 0 rhigh w=4.5e-6 l=8.66e-6 b=0
XR1_7 r1f_7 r1f_8 0 rhigh w=4.5e-6 l=8.66e-6 b=0
XR1_8 r1f_8 r1f_9 0 rhigh w=4.5e-6 l=8.66e-6 b=0
XR1_9 r1f_9 r1f_10 0 rhigh w=4.5e-6 l=8.66e-6 b=0
XR1_10 r1f_10 r1f 0 rhigh w=4.5e-6 l=8.66e-6 b=0
XR1T_0 r1f r1t_1 0 rhigh w=4.5e-6 l=1.6e-6 b=0
XR1T_1 r1t_1 r1t_2 0 rhigh w=4.5e-6 l=1.6e-6 b=0
XR1T_2 r1t_2 r1t_3 0 rhigh w=4.5e-6 l=1.6e-6 b=0
XR1T_3 r1t_3 r1t_4 0 rhigh w=4.5e-6 l=1.6e-6 b=0
XR1T_4 r1t_4 r1t_5 0 rhigh w=4.5e-6 l=1.6e-6 b=0
XR1T_5 r1t_5 r1t_6 0 rhigh w=4.5e-6 l=1.6e-6 b=0
XR1T_6 r1t_6 r1t_7 0 rhigh w=4.5e-6 l=1.6e-6 b=0
XR1T_7 r1t_7 r1t_8 0 rhigh w=4.5e-6 l=1.6e-6 b=0
XR1T_8 r1t_8 r1t_9 0 rhigh w=4.5e-6 l=1.6e-6 b=0
XR1T_9 r1t_9 r1t_10 0 rhigh w=4.5e-6 l=1.6e-6 b=0
XR1T_10 r1t_10 r1t_11 0 rhigh w=4.5e-6 l=1.6e-6 b=0
XR1T_11 r1t_11 r0 0 rhigh w=4.5e-6 l=1.6e-6 b=0
XR0_0 r0 r0_1 0 rhigh w=4.5e-6 l=1.6e-6 b=0
XR0_1 r0_1 r0_2 0 rhigh w=4.5e-6 l=1.6e-6 b=0
XR0_2 r0_2 r0_3 0 rhigh w=4.5e-6 l=1.6e-6 b=0
XR0_3 r0_3 r0_4 0 rhigh w=4.5e-6 l=1.6e-6 b=0
XR0_4 r0_4 r0_5 0 rhigh w=4.5e-6 l=1.6e-6 b=0
XR0_5 r0_5 r0_6 0 rhigh w=4.5e-6 l=1.6e-6 b=0
XR0_6 r0_6 r0_7 0 rhigh w=4.5e-6 l=1.6e-6 b=0
XR0_7 r0_7 r0_bottom 0 rhigh w=4.5e-6 l=1.6e-6 b=0

Vr0 r0_bottom 0 0

* IDEAL MIRROR
* Q1 collects on vb, the mirror returns the Q2 collector current there, and a second copy supplies every base
* current, so the node balances exactly at equal collector currents without a high-gain loop.
Vbase vb vbase 0
Bc2 c2_drive 0 V=v(vb)+0.2
Vc2 c2_drive c2 0
F1 0 vb Vc2 1
F2 0 vb Vbase 1
.nodeset v(vb)=1.0 v(e)=0.35 v(e2)=0.4

* CURVATURE COMPENSATION
* Qleak collectors sit at a fixed 1.2 V (vcore) to keep this node off the ideal loop.
Vleak_bias leak_bias 0 1.2
Xql0 leak_bias leak leak 0 npn13G2 Nx=1
Xql1 leak_bias leak leak 0 npn13G2 Nx=1
Xql2 leak_bias leak leak 0 npn13G2 Nx=1
Xql3 leak_bias leak leak 0 npn13G2 Nx=1
Xql4 leak_bias leak leak 0 npn13G2 Nx=1
Xql5 leak_bias leak leak 0 npn13G2 Nx=1
Xql6 leak_bias leak leak 0 npn13G2 Nx=1
Xql7 leak_bias leak leak 0 npn13G2 Nx=1
Xql8 leak_bias leak leak 0 npn13G2 Nx=1
Xql9 leak_bias leak leak 0 npn13G2 Nx=1
Xql10 leak_bias leak leak 0 npn13G2 Nx=1
Xql11 leak_bias leak leak 0 npn13G2 Nx=1
Xql12 leak_bias leak leak 0 npn13G2 Nx=1
Xql13 leak_bias leak leak 0 npn13G2 Nx=1
Xql14 leak_bias leak leak 0 npn13G2 Nx=1
Xql15 leak_bias leak leak 0 npn13G2 Nx=1
Xql16 leak_bias leak leak 0 npn13G2 Nx=1
Xql17 leak_bias leak leak 0 npn13G2 Nx=1
Xql18 leak_bias leak leak 0 npn13G2 Nx=1
Xql19 leak_bias leak leak 0 npn13G2 Nx=1
Xql20 leak_bias leak leak 0 npn13G2 Nx=1
Xql21 leak_bias leak leak 0 npn13G2 Nx=1
Xql22 leak_bias leak leak 0 npn13G2 Nx=1
Xql23 leak_bias leak leak 0 npn13G2 Nx=1
Xql24 leak_bias leak leak 0 npn13G2 Nx=1
Xql25 leak_bias leak leak 0 npn13G2 Nx=1
Xql26 leak_bias leak leak 0 npn13G2 Nx=1
Xql27 leak_bias leak leak 0 npn13G2 Nx=1
Xql28 leak_bias leak leak 0 npn13G2 Nx=1
Xql29 leak_bias leak leak 0 npn13G2 Nx=1
Xql30 leak_bias leak leak 0 npn13G2 Nx=1
Xql31 leak_bias leak leak 0 npn13G2 Nx=1
* Qgain sits at its core collector voltage, and the 1:1 fold into r0 is ideal here .
Vqg_c qg_c 0 0.56
Xqg qg_c leak 0 0 npn13G2 Nx=1
Ffold r0 0 Vqg_c -1

.control
set num_threads=1
* BASE VOLTAGE AGAINST TEMPERATURE
* The curve without Icomp adds Icomp R0 back, which is exact here because the ideal mirror holds both
* collector currents at VT ln 8 / R2 whatever is drawn from r0.
* The sweep only converges from a freshly loaded circuit, hence the reset.
reset
dc temp -40 125 5
let t = 5 * vector(34) - 40
let n = length(t) - 1
let icomp = -i(vqg_c)
let vb_on = v(vb)
let vb_off = v(vb) + icomp * v(r0) / i(vr0)
let icomp_125 = 1e9 * icomp[n]
let icomp_r0_125 = 1e3 * (vb_off[n] - vb_on[n])
echo "icomp_125_na = $&icomp_125"
echo "icomp_r0_125_mv = $&icomp_r0_125"
foreach case off on
  let vb_sweep = vb_$case
  let slope = (mean(t * vb_sweep) - mean(t) * mean(vb_sweep)) / (mean(t * t) - mean(t) * mean(t))
  let residual = 1e3 * (vb_sweep - mean(vb_sweep) - slope * (t - mean(t)))
  let vb25 = vb_sweep[13]
  let slope_uv = 1e6 * slope
  let residual_m40 = residual[0]
  let residual_25 = residual[13]
  let residual_125 = residual[n]
  echo "vbg_25_v_icomp_$case = $&vb25"
  echo "vbg_slope_uv_per_k_icomp_$case = $&slope_uv"
  echo "vbg_residual_m40_mv_icomp_$case = $&residual_m40"
  echo "vbg_residual_25_mv_icomp_$case = $&residual_25"
  echo "vbg_residual_125_mv_icomp_$case = $&residual_125"
end
.endc
.end
