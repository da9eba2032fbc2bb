v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=ib_loop}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=vcore}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=nodec}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=c1}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=c2}
T {BIAS} -20 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB0 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
N -20 0 -20 30 {lab=ib_loop}
N -20 30 20 30 {lab=ib_loop}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ib_loop}
T {2 uA diode from the bias,
long L for matching} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MB1 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ib_loop}
N 220 30 220 90 {lab=vbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 120 0 0 {name=MB2 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 180 120 180 90 {lab=vbn}
N 180 90 220 90 {lab=vbn}
C {lab_pin.sym} 220 120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 150 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 220 60 0 1 {name=l9 lab=vbn}
T {1 uA into the NMOS
sink diode} 160 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MB3 l=13u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l11 lab=vdd}
N 380 0 380 30 {lab=vpc}
N 380 30 420 30 {lab=vpc}
N 420 30 420 90 {lab=vpc}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 120 0 0 {name=MB4 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=l12 lab=vbn}
C {lab_pin.sym} 420 120 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 420 150 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l15 lab=vpc}
T {mirror cascode gate, 1 uA; the weak 1u/13u
diode sits 0.35 V above the mirror VSG} 360 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 0 0 0 {name=MB7 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 780 0 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l75 lab=ib_loop}
N 780 30 780 90 {lab=vcf2}
C {lab_pin.sym} 780 90 0 1 {name=l76 lab=vcf2}
C {sg13g2_pr/rhigh.sym} 780 150 0 0 {name=RX w=0.5e-6 l=80e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 120 0 0 {name=l92 lab=vcf2}
C {lab_pin.sym} 780 180 0 0 {name=l93 lab=fcp}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 300 0 0 {name=MPF l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 270 0 0 {name=l94 lab=fcp}
C {lab_pin.sym} 740 300 0 0 {name=l95 lab=vcore}
C {lab_pin.sym} 780 330 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 780 300 0 1 {name=l97 lab=fcp}
T {vcf2, the QF1 cascode gate, is vcore plus the VSG of
MPF and 0.5 V across RX, so f1c sits 0.5 V above vcore
and QF1 keeps VCB between -0.3 and 0 V at every corner.
It stays below vdd - 0.2 V at 3.0 V, where a stack from
vss of 4 VBE + VGS left MB7 starved and f1c followed
the supply. MPF 4u/4u sits in a well on its own source,
and its gate draws nothing from vcore. RX 0.5u/80u rhigh,
222 kOhm at the 2.4 uA of MB7.} 820 180 0 0 0.2 0.2 {}
T {CORE MIRROR} 840 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MM2 l=32u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l27 lab=vdd}
N 920 30 920 90 {lab=m2s}
C {lab_pin.sym} 920 90 0 1 {name=l70 lab=m2s}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 120 0 0 {name=MK2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 120 0 0 {name=l28 lab=vpc}
C {lab_pin.sym} 920 120 0 1 {name=l29 lab=vdd}
N 920 150 920 180 {lab=m1}
N 920 180 920 210 {lab=m1}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 240 0 0 {name=MC2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 240 0 0 {name=l30 lab=vcn}
C {lab_pin.sym} 920 240 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 270 0 0 {name=l32 lab=c2}
N 880 0 860 0 {lab=m1}
N 860 0 860 180 {lab=m1}
N 860 180 920 180 {lab=m1}
C {lab_pin.sym} 860 180 0 0 {name=l69 lab=m1}
N 860 0 860 -60 {lab=m1}
N 860 -60 1160 -60 {lab=m1}
N 1160 -60 1160 0 {lab=m1}
N 1160 0 1180 0 {lab=m1}
T {diode side on Q2, so that a low nodec means a low vcore
and the loop starts from below} 780 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MM1 l=32u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l34 lab=vdd}
N 1220 30 1220 90 {lab=m1s}
C {lab_pin.sym} 1220 90 0 1 {name=l71 lab=m1s}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 120 0 0 {name=MK1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 120 0 0 {name=l35 lab=vpc}
C {lab_pin.sym} 1220 120 0 1 {name=l36 lab=vdd}
N 1220 150 1220 180 {lab=nodec}
N 1220 180 1220 210 {lab=nodec}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 240 0 0 {name=MC1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 240 0 0 {name=l37 lab=vcn}
C {lab_pin.sym} 1220 240 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1220 270 0 0 {name=l39 lab=c1}
T {MM1, MM2: 5 uA a side at Vov near 0.45 V,
1280 um2 each at the old W/L, so the same gm with half
the flicker, which led the noise at vref.
MK1, MK2: cascodes. MC1, MC2: hold Q1 and Q2
collectors near 2 VBE, under 1.2 V VCE} 1080 300 0 0 0.2 0.2 {}
T {FOLLOWER AND DOMINANT POLE} 1380 -120 0 0 0.3 0.3 {}
N 1220 180 1400 180 {lab=nodec}
N 1400 180 1400 210 {lab=nodec}
C {lab_pin.sym} 1400 180 0 1 {name=l40 lab=nodec}
C {sg13g2_pr/cap_cmim.sym} 1400 240 0 0 {name=CC model=cap_cmim w=164e-6 l=164e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l41 lab=vss}
T {40 pF (164 um) puts the crossing at 39 kHz at tt. Ripple that
reaches node C through the mirror and the bias lines is divided
by this capacitor above the crossing, which psrr_100k needs
without C7. settle_supply at ss_cold is 89.5 us} 1320 300 0 0 0.2 0.2 {}
N 1400 180 1540 180 {lab=nodec}
N 1540 180 1540 120 {lab=nodec}
N 1540 120 1580 120 {lab=nodec}
C {sg13g2_pr/npn13G2.sym} 1600 120 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1620 120 0 1 {name=l42 lab=vss}
N 1620 30 1620 90 {lab=f1c}
C {lab_pin.sym} 1620 90 0 1 {name=l72 lab=f1c}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MF1C l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l44 lab=vcf2}
C {lab_pin.sym} 1620 0 0 1 {name=l45 lab=vss}
N 1620 150 1620 200 {lab=vcore}
C {lab_pin.sym} 1620 200 0 0 {name=l46 lab=vcore}
T {QF1: emitter follower drives the divider (5 to 9 uA),
Nx=10 because its base flicker falls as one over root Nx;
it replaces an inverting driver whose pull-up took vcore
to the rail while nodec charged. MF1C: collector cascode, wide
against its body effect, keeps VCE under 1.2 V at 3.6 V} 1660 40 0 0 0.2 0.2 {}
T {COLLECTOR CASCODE GATE} 560 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 900 0 0 {name=MB5 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 620 900 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 580 900 0 0 {name=l18 lab=ib_loop}
C {lab_pin.sym} 620 930 0 1 {name=l79 lab=vcn}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MB6 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l80 lab=vcn}
C {lab_pin.sym} 580 1000 0 0 {name=l81 lab=vcn}
C {lab_pin.sym} 620 1000 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 620 1030 0 1 {name=l83 lab=st2}
C {sg13g2_pr/npn13G2.sym} 600 1100 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 620 1070 0 1 {name=l84 lab=st2}
C {lab_pin.sym} 580 1100 0 0 {name=l85 lab=st2}
C {lab_pin.sym} 620 1100 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 620 1130 0 1 {name=l87 lab=st1}
C {sg13g2_pr/npn13G2.sym} 600 1200 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 620 1170 0 1 {name=l88 lab=st1}
C {lab_pin.sym} 580 1200 0 0 {name=l89 lab=st1}
C {lab_pin.sym} 620 1200 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 620 1230 0 1 {name=l91 lab=vss}
T {vcn is 2 VBE + VGS at 2 uA, fed by MB5 alone. MB5 keeps
about 0.5 V at 3.0 V and -40 C, so vcn stays off the supply;
fed through QS1 it followed vdd there, and c1 and c2 with it} 660 1000 0 0 0.2 0.2 {}
T {FILTER CAPACITORS} -20 560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=CF_vbp model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 0 690 0 0 {name=l48 lab=ib_loop}
C {sg13g2_pr/cap_cmim.sym} 200 660 0 0 {name=CF_vpc model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 630 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 200 690 0 0 {name=l50 lab=vpc}
C {sg13g2_pr/cap_cmim.sym} 400 660 0 0 {name=CF_vcn model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 630 0 0 {name=l51 lab=vcn}
C {lab_pin.sym} 400 690 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 660 0 0 {name=CF_vbn model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 630 0 0 {name=l55 lab=vbn}
C {lab_pin.sym} 800 690 0 0 {name=l56 lab=vss}
T {about 2 pF (36 um) and 1 pF (26 um); supply-referred gates
to vdd, ground-referred gates to vss, all outside the core loop} -20 720 0 0 0.2 0.2 {}
T {WIRE LOADS} 1080 560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1100 660 0 0 {name=CW_nodec model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 630 0 0 {name=l57 lab=nodec}
C {lab_pin.sym} 1100 690 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 660 0 0 {name=CW_vcore model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 630 0 0 {name=l59 lab=vcore}
C {lab_pin.sym} 1300 690 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 660 0 0 {name=CW_m1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 630 0 0 {name=l61 lab=m1}
C {lab_pin.sym} 1500 690 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 660 0 0 {name=CW_c1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1700 630 0 0 {name=l63 lab=c1}
C {lab_pin.sym} 1700 690 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 660 0 0 {name=CW_c2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1900 630 0 0 {name=l65 lab=c2}
C {lab_pin.sym} 1900 690 0 0 {name=l66 lab=vss}
T {estimated 20 fF a net} 1080 720 0 0 0.2 0.2 {}
