v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -970 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -940 0 0 {name=p3 lab=ib_trim}
C {iopin.sym} -400 -910 0 0 {name=p4 lab=trim_r1_4}
C {iopin.sym} -400 -880 0 0 {name=p5 lab=trim_r1_3}
C {iopin.sym} -400 -850 0 0 {name=p6 lab=trim_r1_2}
C {iopin.sym} -400 -820 0 0 {name=p7 lab=trim_r1_1}
C {iopin.sym} -400 -790 0 0 {name=p8 lab=trim_r1_0}
C {iopin.sym} -400 -760 0 0 {name=p9 lab=trim_r0_1}
C {iopin.sym} -400 -730 0 0 {name=p10 lab=trim_r0_0}
C {iopin.sym} -400 -700 0 0 {name=p11 lab=r1_a}
C {iopin.sym} -400 -670 0 0 {name=p12 lab=r1_b}
C {iopin.sym} -400 -640 0 0 {name=p13 lab=r1_c}
C {iopin.sym} -400 -610 0 0 {name=p14 lab=r1_d}
C {iopin.sym} -400 -580 0 0 {name=p15 lab=r1_e}
C {iopin.sym} -400 -550 0 0 {name=p16 lab=r1_f}
C {iopin.sym} -400 -520 0 0 {name=p17 lab=r1_g}
C {iopin.sym} -400 -490 0 0 {name=p18 lab=r0}
C {iopin.sym} -400 -460 0 0 {name=p19 lab=r0_a}
C {iopin.sym} -400 -430 0 0 {name=p20 lab=r0_b}
T {typed out by design/gen_trim.py, do not edit by hand} -400 -1100 0 0 0.2 0.2 {}
T {switch widths hold Ron under 1% of the shorted segment at ff_hot (rhigh bcs at 125 C is 0.6 times typical, gate on the 2.0 V rail with its source at 0.55 V), 22 um fingers} 0 -200 0 0 0.2 0.2 {}
T {pulls draw 0.29 uA (down) and 0.21 uA (up) when driven against at tt, 3.3 V and 27 C, and up to 0.51 uA at ff, 3.6 V and -40 C} 0 -170 0 0 0.2 0.2 {}
T {GATE RAIL} -400 -600 0 0 0.2 0.2 {}
T {the inverters run from ib_trim, 2 uA from the bias into a PMOS and an NMOS diode, so the switch gates do not follow vdd ripple} -400 -570 0 0 0.2 0.2 {}
T {3u/5u diodes put the rail at 2.0 to 2.1 V at every corner, which leaves the bias PMOS 0.57 V at 3.0 V and 125 C} -400 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -450 0 0 {name=MRP l=5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -420 0 0 {name=l1 lab=rail_mid}
C {lab_pin.sym} -420 -450 0 0 {name=l2 lab=rail_mid}
C {lab_pin.sym} -380 -480 0 0 {name=l3 lab=ib_trim}
C {lab_pin.sym} -380 -450 0 0 {name=l4 lab=ib_trim}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -300 0 0 {name=MRN l=5u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=l5 lab=rail_mid}
C {lab_pin.sym} -420 -300 0 0 {name=l6 lab=rail_mid}
C {lab_pin.sym} -380 -270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -380 -300 0 0 {name=l8 lab=vss}
T {1 pF beside about 8 pF of switch gates holds the rail against pin edges, more would hold back the switches at power-up} -200 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -400 0 0 {name=CRAIL model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -430 0 0 {name=l9 lab=ib_trim}
C {lab_pin.sym} -200 -370 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 -400 0 0 {name=CW_ib_trim model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -100 -430 0 0 {name=l11 lab=ib_trim}
C {lab_pin.sym} -100 -370 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MIP_r1_4 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l13 lab=on_r1_4}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=trim_r1_4}
C {lab_pin.sym} 20 -30 0 0 {name=l15 lab=ib_trim}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=ib_trim}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MIN_r1_4 l=40u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l17 lab=on_r1_4}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=trim_r1_4}
C {lab_pin.sym} 220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MSW_r1_4 l=0.45u w=242u ng=11 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l21 lab=r1_a}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=on_r1_4}
C {lab_pin.sym} 420 30 0 0 {name=l23 lab=r1_b}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MPU_r1_4_0 l=100u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l25 lab=pu_r1_4}
C {lab_pin.sym} 680 0 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 720 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 720 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MPU_r1_4_1 l=100u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l29 lab=trim_r1_4}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 920 -30 0 0 {name=l31 lab=pu_r1_4}
C {lab_pin.sym} 920 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MIP_r1_3 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l33 lab=on_r1_3}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=trim_r1_3}
C {lab_pin.sym} 20 370 0 0 {name=l35 lab=ib_trim}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=ib_trim}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MIN_r1_3 l=40u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l37 lab=on_r1_3}
C {lab_pin.sym} 180 400 0 0 {name=l38 lab=trim_r1_3}
C {lab_pin.sym} 220 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MSW_r1_3 l=0.45u w=484u ng=22 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l41 lab=r1_b}
C {lab_pin.sym} 380 400 0 0 {name=l42 lab=on_r1_3}
C {lab_pin.sym} 420 430 0 0 {name=l43 lab=r1_c}
C {lab_pin.sym} 420 400 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=MPD_r1_3_0 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l45 lab=trim_r1_3}
C {lab_pin.sym} 680 400 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 720 430 0 0 {name=l47 lab=pd_r1_3_1}
C {lab_pin.sym} 720 400 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MPD_r1_3_1 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l49 lab=pd_r1_3_1}
C {lab_pin.sym} 880 400 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 920 430 0 0 {name=l51 lab=pd_r1_3_2}
C {lab_pin.sym} 920 400 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 400 0 0 {name=MPD_r1_3_2 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l53 lab=pd_r1_3_2}
C {lab_pin.sym} 1080 400 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1120 430 0 0 {name=l55 lab=pd_r1_3_3}
C {lab_pin.sym} 1120 400 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 400 0 0 {name=MPD_r1_3_3 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l57 lab=pd_r1_3_3}
C {lab_pin.sym} 1280 400 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1320 430 0 0 {name=l59 lab=pd_r1_3_4}
C {lab_pin.sym} 1320 400 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=MPD_r1_3_4 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l61 lab=pd_r1_3_4}
C {lab_pin.sym} 1480 400 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1520 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MIP_r1_2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l65 lab=on_r1_2}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=trim_r1_2}
C {lab_pin.sym} 20 770 0 0 {name=l67 lab=ib_trim}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=ib_trim}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MIN_r1_2 l=40u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l69 lab=on_r1_2}
C {lab_pin.sym} 180 800 0 0 {name=l70 lab=trim_r1_2}
C {lab_pin.sym} 220 830 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=MSW_r1_2 l=0.45u w=968u ng=44 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l73 lab=r1_c}
C {lab_pin.sym} 380 800 0 0 {name=l74 lab=on_r1_2}
C {lab_pin.sym} 420 830 0 0 {name=l75 lab=r1_d}
C {lab_pin.sym} 420 800 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 800 0 0 {name=MPD_r1_2_0 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l77 lab=trim_r1_2}
C {lab_pin.sym} 680 800 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 720 830 0 0 {name=l79 lab=pd_r1_2_1}
C {lab_pin.sym} 720 800 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 800 0 0 {name=MPD_r1_2_1 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l81 lab=pd_r1_2_1}
C {lab_pin.sym} 880 800 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 920 830 0 0 {name=l83 lab=pd_r1_2_2}
C {lab_pin.sym} 920 800 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 800 0 0 {name=MPD_r1_2_2 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l85 lab=pd_r1_2_2}
C {lab_pin.sym} 1080 800 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 1120 830 0 0 {name=l87 lab=pd_r1_2_3}
C {lab_pin.sym} 1120 800 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 800 0 0 {name=MPD_r1_2_3 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l89 lab=pd_r1_2_3}
C {lab_pin.sym} 1280 800 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1320 830 0 0 {name=l91 lab=pd_r1_2_4}
C {lab_pin.sym} 1320 800 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 800 0 0 {name=MPD_r1_2_4 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l93 lab=pd_r1_2_4}
C {lab_pin.sym} 1480 800 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1520 830 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MIP_r1_1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l97 lab=on_r1_1}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=trim_r1_1}
C {lab_pin.sym} 20 1170 0 0 {name=l99 lab=ib_trim}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=ib_trim}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=MIN_r1_1 l=40u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l101 lab=on_r1_1}
C {lab_pin.sym} 180 1200 0 0 {name=l102 lab=trim_r1_1}
C {lab_pin.sym} 220 1230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MSW_r1_1 l=0.45u w=1936u ng=88 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l105 lab=r1_d}
C {lab_pin.sym} 380 1200 0 0 {name=l106 lab=on_r1_1}
C {lab_pin.sym} 420 1230 0 0 {name=l107 lab=r1_e}
C {lab_pin.sym} 420 1200 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1200 0 0 {name=MPD_r1_1_0 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l109 lab=trim_r1_1}
C {lab_pin.sym} 680 1200 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 720 1230 0 0 {name=l111 lab=pd_r1_1_1}
C {lab_pin.sym} 720 1200 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1200 0 0 {name=MPD_r1_1_1 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l113 lab=pd_r1_1_1}
C {lab_pin.sym} 880 1200 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 920 1230 0 0 {name=l115 lab=pd_r1_1_2}
C {lab_pin.sym} 920 1200 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1200 0 0 {name=MPD_r1_1_2 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 0 {name=l117 lab=pd_r1_1_2}
C {lab_pin.sym} 1080 1200 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1120 1230 0 0 {name=l119 lab=pd_r1_1_3}
C {lab_pin.sym} 1120 1200 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1200 0 0 {name=MPD_r1_1_3 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l121 lab=pd_r1_1_3}
C {lab_pin.sym} 1280 1200 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1320 1230 0 0 {name=l123 lab=pd_r1_1_4}
C {lab_pin.sym} 1320 1200 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1200 0 0 {name=MPD_r1_1_4 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l125 lab=pd_r1_1_4}
C {lab_pin.sym} 1480 1200 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 1520 1230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MIP_r1_0 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l129 lab=on_r1_0}
C {lab_pin.sym} -20 1600 0 0 {name=l130 lab=trim_r1_0}
C {lab_pin.sym} 20 1570 0 0 {name=l131 lab=ib_trim}
C {lab_pin.sym} 20 1600 0 0 {name=l132 lab=ib_trim}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1600 0 0 {name=MIN_r1_0 l=40u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l133 lab=on_r1_0}
C {lab_pin.sym} 180 1600 0 0 {name=l134 lab=trim_r1_0}
C {lab_pin.sym} 220 1630 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 220 1600 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1600 0 0 {name=MSW_r1_0 l=0.45u w=3872u ng=176 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l137 lab=r1_e}
C {lab_pin.sym} 380 1600 0 0 {name=l138 lab=on_r1_0}
C {lab_pin.sym} 420 1630 0 0 {name=l139 lab=r1_f}
C {lab_pin.sym} 420 1600 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1600 0 0 {name=MPD_r1_0_0 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1570 0 0 {name=l141 lab=trim_r1_0}
C {lab_pin.sym} 680 1600 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 720 1630 0 0 {name=l143 lab=pd_r1_0_1}
C {lab_pin.sym} 720 1600 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1600 0 0 {name=MPD_r1_0_1 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l145 lab=pd_r1_0_1}
C {lab_pin.sym} 880 1600 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 920 1630 0 0 {name=l147 lab=pd_r1_0_2}
C {lab_pin.sym} 920 1600 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1600 0 0 {name=MPD_r1_0_2 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1570 0 0 {name=l149 lab=pd_r1_0_2}
C {lab_pin.sym} 1080 1600 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 1120 1630 0 0 {name=l151 lab=pd_r1_0_3}
C {lab_pin.sym} 1120 1600 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1600 0 0 {name=MPD_r1_0_3 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 0 {name=l153 lab=pd_r1_0_3}
C {lab_pin.sym} 1280 1600 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 1320 1630 0 0 {name=l155 lab=pd_r1_0_4}
C {lab_pin.sym} 1320 1600 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1600 0 0 {name=MPD_r1_0_4 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l157 lab=pd_r1_0_4}
C {lab_pin.sym} 1480 1600 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 1520 1630 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1520 1600 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MIP_r0_1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l161 lab=on_r0_1}
C {lab_pin.sym} -20 2000 0 0 {name=l162 lab=trim_r0_1}
C {lab_pin.sym} 20 1970 0 0 {name=l163 lab=ib_trim}
C {lab_pin.sym} 20 2000 0 0 {name=l164 lab=ib_trim}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2000 0 0 {name=MIN_r0_1 l=40u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 0 {name=l165 lab=on_r0_1}
C {lab_pin.sym} 180 2000 0 0 {name=l166 lab=trim_r0_1}
C {lab_pin.sym} 220 2030 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 220 2000 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2000 0 0 {name=MSW_r0_1 l=0.45u w=132u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l169 lab=r0}
C {lab_pin.sym} 380 2000 0 0 {name=l170 lab=on_r0_1}
C {lab_pin.sym} 420 2030 0 0 {name=l171 lab=r0_a}
C {lab_pin.sym} 420 2000 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 2000 0 0 {name=MPU_r0_1_0 l=100u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2030 0 0 {name=l173 lab=pu_r0_1}
C {lab_pin.sym} 680 2000 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 720 1970 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 720 2000 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2000 0 0 {name=MPU_r0_1_1 l=100u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2030 0 0 {name=l177 lab=trim_r0_1}
C {lab_pin.sym} 880 2000 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 920 1970 0 0 {name=l179 lab=pu_r0_1}
C {lab_pin.sym} 920 2000 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MIP_r0_0 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l181 lab=on_r0_0}
C {lab_pin.sym} -20 2400 0 0 {name=l182 lab=trim_r0_0}
C {lab_pin.sym} 20 2370 0 0 {name=l183 lab=ib_trim}
C {lab_pin.sym} 20 2400 0 0 {name=l184 lab=ib_trim}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2400 0 0 {name=MIN_r0_0 l=40u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l185 lab=on_r0_0}
C {lab_pin.sym} 180 2400 0 0 {name=l186 lab=trim_r0_0}
C {lab_pin.sym} 220 2430 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 220 2400 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2400 0 0 {name=MSW_r0_0 l=0.45u w=264u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l189 lab=r0_a}
C {lab_pin.sym} 380 2400 0 0 {name=l190 lab=on_r0_0}
C {lab_pin.sym} 420 2430 0 0 {name=l191 lab=r0_b}
C {lab_pin.sym} 420 2400 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2400 0 0 {name=MPD_r0_0_0 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2370 0 0 {name=l193 lab=trim_r0_0}
C {lab_pin.sym} 680 2400 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 720 2430 0 0 {name=l195 lab=pd_r0_0_1}
C {lab_pin.sym} 720 2400 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2400 0 0 {name=MPD_r0_0_1 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2370 0 0 {name=l197 lab=pd_r0_0_1}
C {lab_pin.sym} 880 2400 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 920 2430 0 0 {name=l199 lab=pd_r0_0_2}
C {lab_pin.sym} 920 2400 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2400 0 0 {name=MPD_r0_0_2 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2370 0 0 {name=l201 lab=pd_r0_0_2}
C {lab_pin.sym} 1080 2400 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 1120 2430 0 0 {name=l203 lab=pd_r0_0_3}
C {lab_pin.sym} 1120 2400 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2400 0 0 {name=MPD_r0_0_3 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2370 0 0 {name=l205 lab=pd_r0_0_3}
C {lab_pin.sym} 1280 2400 0 0 {name=l206 lab=vdd}
C {lab_pin.sym} 1320 2430 0 0 {name=l207 lab=pd_r0_0_4}
C {lab_pin.sym} 1320 2400 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2400 0 0 {name=MPD_r0_0_4 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 0 {name=l209 lab=pd_r0_0_4}
C {lab_pin.sym} 1480 2400 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 1520 2430 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1520 2400 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2800 0 0 {name=MMP_r0_1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l213 lab=off_r0_1}
C {lab_pin.sym} -20 2800 0 0 {name=l214 lab=on_r0_1}
C {lab_pin.sym} 20 2770 0 0 {name=l215 lab=ib_trim}
C {lab_pin.sym} 20 2800 0 0 {name=l216 lab=ib_trim}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2800 0 0 {name=MMN_r0_1 l=40u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2770 0 0 {name=l217 lab=off_r0_1}
C {lab_pin.sym} 180 2800 0 0 {name=l218 lab=on_r0_1}
C {lab_pin.sym} 220 2830 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 220 2800 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2800 0 0 {name=MSWM_r0_1 l=0.45u w=198u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2770 0 0 {name=l221 lab=r1_f}
C {lab_pin.sym} 380 2800 0 0 {name=l222 lab=off_r0_1}
C {lab_pin.sym} 420 2830 0 0 {name=l223 lab=r1_g}
C {lab_pin.sym} 420 2800 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3200 0 0 {name=MMP_r0_0 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3230 0 0 {name=l225 lab=off_r0_0}
C {lab_pin.sym} -20 3200 0 0 {name=l226 lab=on_r0_0}
C {lab_pin.sym} 20 3170 0 0 {name=l227 lab=ib_trim}
C {lab_pin.sym} 20 3200 0 0 {name=l228 lab=ib_trim}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3200 0 0 {name=MMN_r0_0 l=40u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3170 0 0 {name=l229 lab=off_r0_0}
C {lab_pin.sym} 180 3200 0 0 {name=l230 lab=on_r0_0}
C {lab_pin.sym} 220 3230 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 220 3200 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3200 0 0 {name=MSWM_r0_0 l=0.45u w=396u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3170 0 0 {name=l233 lab=r1_g}
C {lab_pin.sym} 380 3200 0 0 {name=l234 lab=off_r0_0}
C {lab_pin.sym} 420 3230 0 0 {name=l235 lab=r0}
C {lab_pin.sym} 420 3200 0 0 {name=l236 lab=vss}
T {matched R1 switches: a second inverter drives them the other way from the R0 switch of the same bit, and the sources sit up to 0.6 V above vss, so they are 1.5 times wider for the same Ron share} 0 2700 0 0 0.2 0.2 {}
T {pin wires to the pad ring} 2000 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=CW_trim_r1_4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l237 lab=trim_r1_4}
C {lab_pin.sym} 2000 30 0 0 {name=l238 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2150 0 0 0 {name=CW_trim_r1_3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2150 -30 0 0 {name=l239 lab=trim_r1_3}
C {lab_pin.sym} 2150 30 0 0 {name=l240 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 0 0 0 {name=CW_trim_r1_2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 0 {name=l241 lab=trim_r1_2}
C {lab_pin.sym} 2300 30 0 0 {name=l242 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2450 0 0 0 {name=CW_trim_r1_1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2450 -30 0 0 {name=l243 lab=trim_r1_1}
C {lab_pin.sym} 2450 30 0 0 {name=l244 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 0 0 0 {name=CW_trim_r1_0 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l245 lab=trim_r1_0}
C {lab_pin.sym} 2600 30 0 0 {name=l246 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2750 0 0 0 {name=CW_trim_r0_1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2750 -30 0 0 {name=l247 lab=trim_r0_1}
C {lab_pin.sym} 2750 30 0 0 {name=l248 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2900 0 0 0 {name=CW_trim_r0_0 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 0 {name=l249 lab=trim_r0_0}
C {lab_pin.sym} 2900 30 0 0 {name=l250 lab=vss}
