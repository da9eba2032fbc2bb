v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=vcore}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=kick_bias}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=kick_core}
T {BIAS DETECTOR AND KICK} -40 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MBP l=200u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=dead_bias}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {0.5u/200u pull-up, gate on vss as in the core detector} 60 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MBN l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=dead_bias}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=vcore}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {W/L of 2 against the pull-up trips at vcore = 0.38 to 0.68 V,
so the bias kick stops as soon as the bias runs} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=MKB l=100u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=dead_bias}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=kick_bias}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=vss}
T {follower, 0.5u/100u injects about 0.5 uA so the bias leaves its zero state without a large overdrive} 460 -260 0 0 0.2 0.2 {}
T {CORE DETECTOR} 760 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MDP l=200u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l14 lab=vss}
T {0.5u/200u pull-up with its gate on vss. With this gate on vcore,
vdd coupled into vcore and psrr_100k lost 0.4 to 0.7 dB. Both
pull-ups off vcore gave 40.5 dB at ss_hot, against 39.8 dB.} 860 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -170 0 0 {name=l15 lab=dead}
C {lab_pin.sym} 820 -200 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MDN l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=dead}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=vcore}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
T {1.5u/10u in strong inversion trips at vcore = 0.54 to 0.84 V,
where the pair already lifts node C. The bias detector's
0.39 to 0.68 V let the kick go before the pair conducted
at ss, -40 C.} 860 40 0 0 0.2 0.2 {}
T {CORE KICK} 1160 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MIN l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=kick_n}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=dead}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=vss}
T {sets the kick from dead, off once dead falls} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MIP l=5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l26 lab=kick_n}
C {lab_pin.sym} 1220 -170 0 0 {name=l27 lab=kick_n}
C {lab_pin.sym} 1220 -200 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=MKP l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1480 -200 0 0 {name=l30 lab=kick_n}
C {lab_pin.sym} 1520 -170 0 0 {name=l31 lab=kick_core}
C {lab_pin.sym} 1520 -200 0 0 {name=l32 lab=vdd}
T {half of MIP, 1.0 to 3.1 uA into node C. A PMOS reaches node C at
any supply; the NMOS follower stopped at dead less one VGS, 1.4 V at
ss, 2.5 V and -40 C, where the pair is still off. Slow on purpose: at
6.5u/10u (about 20 uA) vcore rose faster than the buffer slews, and
vref peaked at 1.08 times on the 2.4 V range after a 10 us ramp.} 1560 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 150 0 0 {name=MOFF l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 120 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1480 150 0 0 {name=l44 lab=dead}
C {lab_pin.sym} 1520 180 0 0 {name=l45 lab=kick_n}
C {lab_pin.sym} 1520 150 0 0 {name=l46 lab=vdd}
T {holds kick_n at vdd once dead falls. Left to MIP alone, kick_n
hung on femtoamperes, and the compensation sweep at tt lost its
operating point at 30 C.} 1560 190 0 0 0.2 0.2 {}
T {WIRE LOADS} 1960 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2000 -200 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2000 -230 0 0 {name=l33 lab=dead}
C {lab_pin.sym} 2000 -170 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 -200 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2200 -230 0 0 {name=l35 lab=kick_core}
C {lab_pin.sym} 2200 -170 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 -200 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2400 -230 0 0 {name=l37 lab=vcore}
C {lab_pin.sym} 2400 -170 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 -200 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2600 -230 0 0 {name=l39 lab=kick_n}
C {lab_pin.sym} 2600 -170 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 -200 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2800 -230 0 0 {name=l41 lab=dead_bias}
C {lab_pin.sym} 2800 -170 0 0 {name=l42 lab=vss}
T {kick_core and vcore run to the core} 1980 -120 0 0 0.2 0.2 {}
