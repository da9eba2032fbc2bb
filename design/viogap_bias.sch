v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=kick}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=ib_loop}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=ib_buf}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=ib_trim}
T {PMOS MIRROR} -40 -520 0 0 0.3 0.3 {}
T {self-cascode, 2u/8u under 4u/2u, keeps both branches matched across 1.3 V of Vds difference} 360 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MPA1 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=ptap_mirror}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPA2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=ptap_mirror}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=kick}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MPB1 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 320 -370 0 0 {name=l11 lab=ptap_diode}
C {lab_pin.sym} 320 -400 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MPB2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l13 lab=ptap_diode}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 320 -170 0 0 {name=l15 lab=pgate}
C {lab_pin.sym} 320 -200 0 0 {name=l16 lab=vdd}
T {TRIM RAIL SOURCE} 560 -520 0 0 0.3 0.3 {}
T {two copies of the mirror's self-cascode, repeated so each draws its own mismatch, source 2 uA into the trim cell's diode stack whatever vdd does} 560 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MPT1 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l102 lab=pgate}
C {lab_pin.sym} 620 -370 0 0 {name=l103 lab=ptap_trim}
C {lab_pin.sym} 620 -400 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MPT2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l105 lab=ptap_trim}
C {lab_pin.sym} 580 -200 0 0 {name=l106 lab=pgate}
C {lab_pin.sym} 620 -170 0 0 {name=l107 lab=ib_trim}
C {lab_pin.sym} 620 -200 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=MPT3 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 880 -400 0 0 {name=l114 lab=pgate}
C {lab_pin.sym} 920 -370 0 0 {name=l115 lab=ptap_trim2}
C {lab_pin.sym} 920 -400 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=MPT4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l117 lab=ptap_trim2}
C {lab_pin.sym} 880 -200 0 0 {name=l118 lab=pgate}
C {lab_pin.sym} 920 -170 0 0 {name=l119 lab=ib_trim}
C {lab_pin.sym} 920 -200 0 0 {name=l120 lab=vdd}
T {NMOS UNITS} -40 20 0 0 0.3 0.3 {}
T {unit is 32u/4u over 2u/4u, the upper half holds the lower one near 0.17 V, so Rout stays above 100 MOhm up to 2.7 V} -40 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN1T l=4u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l17 lab=kick}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=kick}
C {lab_pin.sym} 20 130 0 0 {name=l19 lab=ntap_diode}
C {lab_pin.sym} 20 100 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN1B l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=ntap_diode}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=kick}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=vss}
T {ratio side, four repeated units for K = 4} 280 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MN2T1 l=4u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l25 lab=pgate}
C {lab_pin.sym} 280 100 0 0 {name=l26 lab=kick}
C {lab_pin.sym} 320 130 0 0 {name=l27 lab=ntap_ratio1}
C {lab_pin.sym} 320 100 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MN2B1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l29 lab=ntap_ratio1}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=kick}
C {lab_pin.sym} 320 330 0 0 {name=l31 lab=degen}
C {lab_pin.sym} 320 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MN2T2 l=4u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l33 lab=pgate}
C {lab_pin.sym} 580 100 0 0 {name=l34 lab=kick}
C {lab_pin.sym} 620 130 0 0 {name=l35 lab=ntap_ratio2}
C {lab_pin.sym} 620 100 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MN2B2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l37 lab=ntap_ratio2}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=kick}
C {lab_pin.sym} 620 330 0 0 {name=l39 lab=degen}
C {lab_pin.sym} 620 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MN2T3 l=4u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l41 lab=pgate}
C {lab_pin.sym} 880 100 0 0 {name=l42 lab=kick}
C {lab_pin.sym} 920 130 0 0 {name=l43 lab=ntap_ratio3}
C {lab_pin.sym} 920 100 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=MN2B3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l45 lab=ntap_ratio3}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=kick}
C {lab_pin.sym} 920 330 0 0 {name=l47 lab=degen}
C {lab_pin.sym} 920 300 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MN2T4 l=4u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l49 lab=pgate}
C {lab_pin.sym} 1180 100 0 0 {name=l50 lab=kick}
C {lab_pin.sym} 1220 130 0 0 {name=l51 lab=ntap_ratio4}
C {lab_pin.sym} 1220 100 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MN2B4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l53 lab=ntap_ratio4}
C {lab_pin.sym} 1180 300 0 0 {name=l54 lab=kick}
C {lab_pin.sym} 1220 330 0 0 {name=l55 lab=degen}
C {lab_pin.sym} 1220 300 0 0 {name=l56 lab=vss}
T {OUTPUTS} 1480 20 0 0 0.3 0.3 {}
T {two units per pin for 2 uA, repeated so each draws its own mismatch} 1480 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=MLT1 l=4u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l57 lab=ib_loop}
C {lab_pin.sym} 1480 100 0 0 {name=l58 lab=kick_f}
C {lab_pin.sym} 1520 130 0 0 {name=l59 lab=ntap_loop1}
C {lab_pin.sym} 1520 100 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=MLB1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l61 lab=ntap_loop1}
C {lab_pin.sym} 1480 300 0 0 {name=l62 lab=kick_f}
C {lab_pin.sym} 1520 330 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=MLT2 l=4u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l65 lab=ib_loop}
C {lab_pin.sym} 1780 100 0 0 {name=l66 lab=kick_f}
C {lab_pin.sym} 1820 130 0 0 {name=l67 lab=ntap_loop2}
C {lab_pin.sym} 1820 100 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=MLB2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l69 lab=ntap_loop2}
C {lab_pin.sym} 1780 300 0 0 {name=l70 lab=kick_f}
C {lab_pin.sym} 1820 330 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 100 0 0 {name=MBT1 l=4u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l73 lab=ib_buf}
C {lab_pin.sym} 2080 100 0 0 {name=l74 lab=kick}
C {lab_pin.sym} 2120 130 0 0 {name=l75 lab=ntap_buf1}
C {lab_pin.sym} 2120 100 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=MBB1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l77 lab=ntap_buf1}
C {lab_pin.sym} 2080 300 0 0 {name=l78 lab=kick}
C {lab_pin.sym} 2120 330 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2120 300 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 100 0 0 {name=MBT2 l=4u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l81 lab=ib_buf}
C {lab_pin.sym} 2380 100 0 0 {name=l82 lab=kick}
C {lab_pin.sym} 2420 130 0 0 {name=l83 lab=ntap_buf2}
C {lab_pin.sym} 2420 100 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=MBB2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l85 lab=ntap_buf2}
C {lab_pin.sym} 2380 300 0 0 {name=l86 lab=kick}
C {lab_pin.sym} 2420 330 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2420 300 0 0 {name=l88 lab=vss}
T {DEGENERATION AND FILTER} -40 520 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 620 0 0 {name=R1 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 590 0 0 {name=l89 lab=degen}
C {lab_pin.sym} 0 650 0 0 {name=l90 lab=vss}
T {rppd for its small TC, 400 squares give 1 uA per branch} 30 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 620 0 0 {name=RK w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=2 m=1}
C {lab_pin.sym} 300 590 0 0 {name=l111 lab=kick}
C {lab_pin.sym} 300 650 0 0 {name=l112 lab=kick_f}
C {sg13g2_pr/cap_cmim.sym} 420 620 0 0 {name=CKF model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 590 0 0 {name=l121 lab=kick_f}
C {lab_pin.sym} 420 650 0 0 {name=l122 lab=vss}
T {ib_loop units take kick through 0.9 MOhm (three 100 um rhigh
folds) and 5 pF to vss, a 35 kHz pole. pgate lags vdd near 100 kHz
and kick carries that ripple into the loop bias. No DC flows in RK.
ib_buf stays on kick, so the buffer is biased before vcore climbs,
and the buffer filters its own gate line} 280 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 620 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 590 0 0 {name=l91 lab=kick}
C {lab_pin.sym} 600 650 0 0 {name=l92 lab=vss}
T {0.5 pF holds the gates against supply steps, outside the core loop} 630 680 0 0 0.2 0.2 {}
T {WIRE LOADS} 1180 520 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1200 620 0 0 {name=C2 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1200 590 0 0 {name=l93 lab=kick}
C {lab_pin.sym} 1200 650 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 620 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 590 0 0 {name=l95 lab=pgate}
C {lab_pin.sym} 1500 650 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 620 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1800 590 0 0 {name=l97 lab=ib_loop}
C {lab_pin.sym} 1800 650 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 620 0 0 {name=C5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2100 590 0 0 {name=l99 lab=ib_buf}
C {lab_pin.sym} 2100 650 0 0 {name=l100 lab=vss}
T {kick spans the diodes, the buffer units and the start-up leg, kick_f the loop units} 1180 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 620 0 0 {name=C8 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2700 590 0 0 {name=l125 lab=kick_f}
C {lab_pin.sym} 2700 650 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 620 0 0 {name=C6 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2400 590 0 0 {name=l109 lab=ib_trim}
C {lab_pin.sym} 2400 650 0 0 {name=l110 lab=vss}
