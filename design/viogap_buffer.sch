v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=vcore}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=ib_buf}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=range}
C {opin.sym} -400 -150 0 0 {name=p6 lab=vref}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=vsense}
T {BIAS AND CURRENT SOURCES} -20 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_buf}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ib_buf}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 uA diode, two unit fingers} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MPT l=2u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ib_buf}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
T {tail 5 uA, 5 units} 180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPO l=2u w=120u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=source_gate}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vref}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {output source 30 uA, 30 units,
Vov 0.2 V leaves 0.4 V margin at 2.4 V out, 3.0 V} 380 50 0 0 0.2 0.2 {}
T {INPUT PAIR} 180 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MP1 l=4u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=fb}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=mir}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MP2 l=4u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=vcore}
C {lab_pin.sym} 420 230 0 0 {name=l19 lab=x}
C {lab_pin.sym} 420 200 0 0 {name=l20 lab=tail}
T {320 um2 each for offset and flicker noise,
bulk on tail to drop the body effect} 180 250 0 0 0.2 0.2 {}
T {FIRST STAGE LOAD AND OUTPUT STAGE} 180 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MN1 l=12u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l21 lab=mir}
C {lab_pin.sym} 180 400 0 0 {name=l22 lab=mir}
C {lab_pin.sym} 220 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MN2 l=12u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l25 lab=x}
C {lab_pin.sym} 380 400 0 0 {name=l26 lab=mir}
C {lab_pin.sym} 420 430 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l28 lab=vss}
T {same W/L as the MNO fingers, so x sits at the
mirror voltage. Long and large for low gm, offset
and flicker noise.} 180 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MNO l=6u w=72u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l29 lab=vref}
C {lab_pin.sym} 580 400 0 0 {name=l30 lab=x}
C {lab_pin.sym} 620 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l32 lab=vss}
T {12 fingers of the mirror W/L for 30 uA,
shorter L to keep the x node light} 580 450 0 0 0.2 0.2 {}
T {COMPENSATION} 580 530 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RZ w=1e-6 l=70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l33 lab=x}
C {lab_pin.sym} 600 630 0 0 {name=l34 lab=zc}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=CC model=cap_cmim w=125e-6 l=125e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l35 lab=zc}
C {lab_pin.sym} 800 630 0 0 {name=l36 lab=vref}
T {about 18 kOhm puts the zero in the left
half plane near the 100 pF crossing. gm1 Rz
stays under 1 so the gain has no plateau at 0 dB.} 560 650 0 0 0.2 0.2 {}
T {23 pF (125 um). 18 pF gave 6% overshoot when
the range pin slews the output into 100 pF} 780 650 0 0 0.2 0.2 {}
T {RANGE INPUT, SCHMITT TRIGGER} 980 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MPS1 l=4u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=lr1 lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=lr2 lab=range}
C {lab_pin.sym} 1020 -170 0 0 {name=lr3 lab=range_p}
C {lab_pin.sym} 1020 -200 0 0 {name=lr4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MPS2 l=4u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=lr5 lab=range_p}
C {lab_pin.sym} 980 0 0 0 {name=lr6 lab=range}
C {lab_pin.sym} 1020 30 0 0 {name=lr7 lab=range_n}
C {lab_pin.sym} 1020 0 0 0 {name=lr8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MNS2 l=4u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=lr9 lab=range_n}
C {lab_pin.sym} 980 200 0 0 {name=lr10 lab=range}
C {lab_pin.sym} 1020 230 0 0 {name=lr11 lab=range_s}
C {lab_pin.sym} 1020 200 0 0 {name=lr12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MNS1 l=4u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=lr13 lab=range_s}
C {lab_pin.sym} 980 400 0 0 {name=lr14 lab=range}
C {lab_pin.sym} 1020 430 0 0 {name=lr15 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=lr16 lab=vss}
T {long stack: a pin held at mid-rail draws
a few uA through the side that the feedback holds} 960 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 -200 0 0 {name=MPF l=2u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -230 0 0 {name=lr17 lab=range_p}
C {lab_pin.sym} 1130 -200 0 0 {name=lr18 lab=range_n}
C {lab_pin.sym} 1170 -170 0 0 {name=lr19 lab=vss}
C {lab_pin.sym} 1170 -200 0 0 {name=lr20 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 400 0 0 {name=MNF l=2u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 370 0 0 {name=lr21 lab=vdd}
C {lab_pin.sym} 1130 400 0 0 {name=lr22 lab=range_n}
C {lab_pin.sym} 1170 430 0 0 {name=lr23 lab=range_s}
C {lab_pin.sym} 1170 400 0 0 {name=lr24 lab=vss}
T {feedback pair: regenerative at any input
level, so range_n is always at a rail} 1110 460 0 0 0.2 0.2 {}
T {SWITCH DRIVERS} 1280 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -200 0 0 {name=MPD_SEL l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=lr25 lab=vdd}
C {lab_pin.sym} 1280 -200 0 0 {name=lr26 lab=range_n}
C {lab_pin.sym} 1320 -170 0 0 {name=lr27 lab=sel_high}
C {lab_pin.sym} 1320 -200 0 0 {name=lr28 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MND_SEL l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=lr29 lab=sel_high}
C {lab_pin.sym} 1280 0 0 0 {name=lr30 lab=range_n}
C {lab_pin.sym} 1320 30 0 0 {name=lr31 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=lr32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 -200 0 0 {name=MPD_LOW l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 -230 0 0 {name=lr33 lab=vdd}
C {lab_pin.sym} 1430 -200 0 0 {name=lr34 lab=sel_high}
C {lab_pin.sym} 1470 -170 0 0 {name=lr35 lab=sel_low}
C {lab_pin.sym} 1470 -200 0 0 {name=lr36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 0 0 0 {name=MND_LOW l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 -30 0 0 {name=lr37 lab=sel_low}
C {lab_pin.sym} 1430 0 0 0 {name=lr38 lab=sel_high}
C {lab_pin.sym} 1470 30 0 0 {name=lr39 lab=vss}
C {lab_pin.sym} 1470 0 0 0 {name=lr40 lab=vss}
T {full-swing complementary gates:
exactly one tap is closed at every pin level} 1260 60 0 0 0.2 0.2 {}
T {RANGE SWITCHES} 1280 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 250 0 0 {name=MSW1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 220 0 0 {name=lr41 lab=vsense}
C {lab_pin.sym} 1280 250 0 0 {name=lr42 lab=sel_low}
C {lab_pin.sym} 1320 280 0 0 {name=lr43 lab=fb}
C {lab_pin.sym} 1320 250 0 0 {name=lr44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 250 0 0 {name=MSW2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 220 0 0 {name=lr45 lab=mid}
C {lab_pin.sym} 1430 250 0 0 {name=lr46 lab=sel_high}
C {lab_pin.sym} 1470 280 0 0 {name=lr47 lab=fb}
C {lab_pin.sym} 1470 250 0 0 {name=lr48 lab=vss}
T {fb stays at 1.2 V on both ranges, so an
NMOS alone conducts. No DC flows through it.} 1260 310 0 0 0.2 0.2 {}
T {WEAK PULL-DOWN} 1680 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=MPD1 l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l53 lab=range}
C {lab_pin.sym} 1680 0 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1720 30 0 0 {name=l55 lab=pull1}
C {lab_pin.sym} 1720 0 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 200 0 0 {name=MPD2 l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l57 lab=pull1}
C {lab_pin.sym} 1680 200 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1720 230 0 0 {name=l59 lab=pull2}
C {lab_pin.sym} 1720 200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 400 0 0 {name=MPD3 l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 0 {name=l61 lab=pull2}
C {lab_pin.sym} 1680 400 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1720 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1720 400 0 0 {name=l64 lab=vss}
T {three 100 um devices in series keep the
current under 0.35 uA at 3.6 V, ff and ss} 1380 450 0 0 0.2 0.2 {}
T {FEEDBACK LADDER} 980 730 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=RL1 w=1e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 770 0 0 {name=l65 lab=vsense}
C {lab_pin.sym} 1000 830 0 0 {name=l66 lab=lad1}
C {sg13g2_pr/rppd.sym} 1100 800 0 0 {name=RL2 w=1e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 770 0 0 {name=l67 lab=lad1}
C {lab_pin.sym} 1100 830 0 0 {name=l68 lab=lad2}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=RL3 w=1e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l69 lab=lad2}
C {lab_pin.sym} 1200 830 0 0 {name=l70 lab=lad3}
C {sg13g2_pr/rppd.sym} 1300 800 0 0 {name=RL4 w=1e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 770 0 0 {name=l71 lab=lad3}
C {lab_pin.sym} 1300 830 0 0 {name=l72 lab=mid}
C {sg13g2_pr/rppd.sym} 1400 800 0 0 {name=RL5 w=1e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 770 0 0 {name=l73 lab=mid}
C {lab_pin.sym} 1400 830 0 0 {name=l74 lab=lad5}
C {sg13g2_pr/rppd.sym} 1500 800 0 0 {name=RL6 w=1e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 770 0 0 {name=l75 lab=lad5}
C {lab_pin.sym} 1500 830 0 0 {name=l76 lab=lad6}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=RL7 w=1e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 770 0 0 {name=l77 lab=lad6}
C {lab_pin.sym} 1600 830 0 0 {name=l78 lab=lad7}
C {sg13g2_pr/rppd.sym} 1700 800 0 0 {name=RL8 w=1e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 770 0 0 {name=l79 lab=lad7}
C {lab_pin.sym} 1700 830 0 0 {name=l80 lab=vss}
T {eight 50 kOhm units, 400 kOhm in all,
6 uA at 2.4 V. Equal halves set gain 2.} 980 860 0 0 0.2 0.2 {}
T {WIRE LOADS} -20 730 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l81 lab=vref}
C {lab_pin.sym} 0 830 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 800 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 100 770 0 0 {name=l83 lab=vsense}
C {lab_pin.sym} 100 830 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 800 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l85 lab=fb}
C {lab_pin.sym} 200 830 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 800 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l87 lab=x}
C {lab_pin.sym} 300 830 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 800 0 0 {name=CW5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l89 lab=ib_buf}
C {lab_pin.sym} 400 830 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 800 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l91 lab=mid}
C {lab_pin.sym} 500 830 0 0 {name=l92 lab=vss}
T {vref and vsense run to the pin, fb and mid
cross the ladder, ib_buf comes from the bias} -20 860 0 0 0.2 0.2 {}
T {OUTPUT SOURCE GATE} -20 960 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 1050 0 0 {name=RF w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 0 1020 0 0 {name=l93 lab=ib_buf}
C {lab_pin.sym} 0 1080 0 0 {name=l94 lab=source_gate}
C {sg13g2_pr/cap_cmim.sym} 200 1050 0 0 {name=CF model=cap_cmim w=116e-6 l=116e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1020 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 200 1080 0 0 {name=l96 lab=source_gate}
T {MPO's gate is filtered from the diode, so supply ripple near 100 kHz
keeps MPO's VSG and does not reach vref as output current. 1.5 MOhm (five
100 um rhigh folds) and 20 pF (116 um) to vdd put the pole near 5 kHz.
CF must stay large against MPO's gate-drain capacitance to vref (about
60 fF): 5 pF left the gate as noisy as the diode. No DC flows in RF.} -20 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1050 0 0 {name=MPY l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1020 0 0 {name=l97 lab=ib_buf}
C {lab_pin.sym} 480 1050 0 0 {name=l98 lab=ready}
C {lab_pin.sym} 520 1080 0 0 {name=l99 lab=source_gate}
C {lab_pin.sym} 520 1050 0 1 {name=l100 lab=vdd}
T {bypass while vcore is below about 0.9 V: CF pulls MPO's gate to vdd
during the supply ramp, and a buffer that starts after vcore slews and
overshoots by 8 to 15%} 460 1120 0 0 0.2 0.2 {}
T {CORE DETECTOR} 980 960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1050 0 0 {name=MVP l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1020 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 980 1050 0 0 {name=l102 lab=vcore}
C {lab_pin.sym} 1020 1080 0 0 {name=l103 lab=core_low}
C {lab_pin.sym} 1020 1050 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1200 0 0 {name=MVN l=16u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l105 lab=core_low}
C {lab_pin.sym} 980 1200 0 0 {name=l106 lab=vcore}
C {lab_pin.sym} 1020 1230 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1020 1200 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1050 0 0 {name=MRP l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1020 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1180 1050 0 0 {name=l110 lab=core_low}
C {lab_pin.sym} 1220 1080 0 0 {name=l111 lab=ready}
C {lab_pin.sym} 1220 1050 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MRN l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l113 lab=ready}
C {lab_pin.sym} 1180 1200 0 0 {name=l114 lab=core_low}
C {lab_pin.sym} 1220 1230 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l116 lab=vss}
T {0.5u/100u against 0.5u/16u trips at vcore = 0.88 to 1.01 V over the
four corners, above the start-up detector's 0.54 to 0.84 V, so the bias
has come up before the filter takes over. About 0.15 uA with vcore up. MRP, MRN:
inverter, ready at vdd in operation} 960 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l117 lab=source_gate}
C {lab_pin.sym} 600 830 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 800 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 770 0 0 {name=l119 lab=ready}
C {lab_pin.sym} 700 830 0 0 {name=l120 lab=vss}
