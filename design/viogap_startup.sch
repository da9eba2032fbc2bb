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
T {VCORE DETECTOR} -40 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MDP l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=vcore}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=dead}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {0.5u/100u pull-up, about 0.15 uA once vcore is up and none while it is low} 60 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MDN l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=dead}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=vcore}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {W/L of 2 against the pull-up trips near vcore = 0.6 V} 60 40 0 0 0.2 0.2 {}
T {BIAS KICK} 360 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=MKB l=100u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=dead}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=kick_bias}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=vss}
T {follower, 0.5u/100u injects about 0.5 uA so the bias leaves its zero state without a large overdrive} 460 -260 0 0 0.2 0.2 {}
T {CORE KICK} 760 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=MKS l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l14 lab=dead}
C {lab_pin.sym} 820 -170 0 0 {name=l15 lab=kick_core}
C {lab_pin.sym} 820 -200 0 1 {name=l16 lab=vss}
T {follower from vdd into nodec. It raises nodec, and with it vcore,
until the detector trips near 0.6 V, well below the 1.2 V target, so the
loop always finishes the climb from below. 1u/4u gives 16 to 29 uA into
node C at 1.0 V and nothing once dead falls.} 860 -160 0 0 0.2 0.2 {}
T {WIRE LOADS} 1160 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -200 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 0 {name=l25 lab=dead}
C {lab_pin.sym} 1200 -170 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 -200 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 0 {name=l27 lab=kick_core}
C {lab_pin.sym} 1400 -170 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 -200 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 0 {name=l29 lab=vcore}
C {lab_pin.sym} 1600 -170 0 0 {name=l30 lab=vss}
T {kick_core and vcore run to the core} 1180 -120 0 0 0.2 0.2 {}
