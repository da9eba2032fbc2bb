v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -970 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -940 0 0 {name=p3 lab=ib_loop}
C {iopin.sym} -400 -910 0 0 {name=p4 lab=vcore}
C {iopin.sym} -400 -880 0 0 {name=p5 lab=nodec}
C {iopin.sym} -400 -850 0 0 {name=p6 lab=c1}
C {iopin.sym} -400 -820 0 0 {name=p7 lab=c2}
T {typed out by design/gen_loop.py, do not edit by hand} -400 -1100 0 0 0.2 0.2 {}
T {ib_loop diode, 2 uA, long L for matching} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB0 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ib_loop}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_loop}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 uA into the NMOS bias diode} 300 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MB1 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ib_loop}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MB2 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 280 300 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 320 330 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l12 lab=vss}
T {mirror cascode bias, 1 uA, VSG about 0.35 V above the mirror} 600 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MB3 l=13u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=vpc}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=vpc}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MB4 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l17 lab=vpc}
C {lab_pin.sym} 580 300 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 620 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l20 lab=vss}
T {cascode gate stack, 1 uA: vcn = 2 VBE + VGS, vcf = 3 VBE + VGS} 900 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MB5 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l21 lab=vcf}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=ib_loop}
C {lab_pin.sym} 920 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/npn13G2.sym} 900 300 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 920 270 0 0 {name=l25 lab=vcf}
C {lab_pin.sym} 880 300 0 0 {name=l26 lab=vcf}
C {lab_pin.sym} 920 330 0 0 {name=l27 lab=vcn}
C {lab_pin.sym} 920 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=MB6 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l29 lab=vcn}
C {lab_pin.sym} 880 600 0 0 {name=l30 lab=vcn}
C {lab_pin.sym} 920 630 0 0 {name=l31 lab=st2}
C {lab_pin.sym} 920 600 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 900 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 920 870 0 0 {name=l33 lab=st2}
C {lab_pin.sym} 880 900 0 0 {name=l34 lab=st2}
C {lab_pin.sym} 920 930 0 0 {name=l35 lab=st1}
C {lab_pin.sym} 920 900 0 0 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 1200 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 920 1170 0 0 {name=l37 lab=st1}
C {lab_pin.sym} 880 1200 0 0 {name=l38 lab=st1}
C {lab_pin.sym} 920 1230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 1200 0 0 {name=l40 lab=vss}
T {wide-swing PMOS mirror, 5 uA a side, Vov near 0.45 V, 320 um2 a device because its flicker noise leads at vref} 1400 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MM1 l=16u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l41 lab=m1s}
C {lab_pin.sym} 1380 0 0 0 {name=l42 lab=m1}
C {lab_pin.sym} 1420 -30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=MM2 l=16u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 0 {name=l45 lab=m2s}
C {lab_pin.sym} 1680 0 0 0 {name=l46 lab=m1}
C {lab_pin.sym} 1720 -30 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1720 0 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 300 0 0 {name=MK1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 330 0 0 {name=l49 lab=m1}
C {lab_pin.sym} 1380 300 0 0 {name=l50 lab=vpc}
C {lab_pin.sym} 1420 270 0 0 {name=l51 lab=m1s}
C {lab_pin.sym} 1420 300 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 300 0 0 {name=MK2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 330 0 0 {name=l53 lab=nodec}
C {lab_pin.sym} 1680 300 0 0 {name=l54 lab=vpc}
C {lab_pin.sym} 1720 270 0 0 {name=l55 lab=m2s}
C {lab_pin.sym} 1720 300 0 0 {name=l56 lab=vdd}
T {collector cascodes hold Q1 and Q2 near 2 VBE} 1400 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 700 0 0 {name=MC1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l57 lab=m1}
C {lab_pin.sym} 1380 700 0 0 {name=l58 lab=vcn}
C {lab_pin.sym} 1420 730 0 0 {name=l59 lab=c1}
C {lab_pin.sym} 1420 700 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 700 0 0 {name=MC2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 670 0 0 {name=l61 lab=nodec}
C {lab_pin.sym} 1680 700 0 0 {name=l62 lab=vcn}
C {lab_pin.sym} 1720 730 0 0 {name=l63 lab=c2}
C {lab_pin.sym} 1720 700 0 0 {name=l64 lab=vss}
T {CC-CC follower, 1 uA and 2 uA} 2200 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=MF1C l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 2180 0 0 0 {name=l66 lab=vcf}
C {lab_pin.sym} 2220 30 0 0 {name=l67 lab=f1c}
C {lab_pin.sym} 2220 0 0 0 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 300 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2220 270 0 0 {name=l69 lab=f1c}
C {lab_pin.sym} 2180 300 0 0 {name=l70 lab=nodec}
C {lab_pin.sym} 2220 330 0 0 {name=l71 lab=f1e}
C {lab_pin.sym} 2220 300 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 600 0 0 {name=MF1S l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l73 lab=f1e}
C {lab_pin.sym} 2180 600 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 2220 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2220 600 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 0 0 0 {name=MF2C l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 2480 0 0 0 {name=l78 lab=vcn}
C {lab_pin.sym} 2520 30 0 0 {name=l79 lab=f2c}
C {lab_pin.sym} 2520 0 0 0 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2500 300 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2520 270 0 0 {name=l81 lab=f2c}
C {lab_pin.sym} 2480 300 0 0 {name=l82 lab=f1e}
C {lab_pin.sym} 2520 330 0 0 {name=l83 lab=f2e}
C {lab_pin.sym} 2520 300 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 600 0 0 {name=MF2S l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 570 0 0 {name=l85 lab=f2e}
C {lab_pin.sym} 2480 600 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} 2520 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2520 600 0 0 {name=l88 lab=vss}
T {inverting driver, 5 uA at tt; the 10 uA pull-up still covers the divider at ff_hot (8.6 uA)} 2800 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MPU l=8u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l89 lab=pu}
C {lab_pin.sym} 2780 0 0 0 {name=l90 lab=ib_loop}
C {lab_pin.sym} 2820 -30 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2820 0 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 300 0 0 {name=MPUC l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 0 {name=l93 lab=vcore}
C {lab_pin.sym} 2780 300 0 0 {name=l94 lab=vpc}
C {lab_pin.sym} 2820 270 0 0 {name=l95 lab=pu}
C {lab_pin.sym} 2820 300 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 300 0 0 {name=MDC l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 270 0 0 {name=l97 lab=vcore}
C {lab_pin.sym} 3080 300 0 0 {name=l98 lab=vcn}
C {lab_pin.sym} 3120 330 0 0 {name=l99 lab=dc}
C {lab_pin.sym} 3120 300 0 0 {name=l100 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3100 600 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 3120 570 0 0 {name=l101 lab=dc}
C {lab_pin.sym} 3080 600 0 0 {name=l102 lab=f2e}
C {lab_pin.sym} 3120 630 0 0 {name=l103 lab=de}
C {lab_pin.sym} 3120 600 0 0 {name=l104 lab=vss}
C {sg13g2_pr/rhigh.sym} 3100 900 0 0 {name=RD w=1e-6 l=12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 870 0 0 {name=l105 lab=de}
C {lab_pin.sym} 3100 930 0 0 {name=l106 lab=vss}
T {dominant pole at nodec, 100 pF, because the buffer input gate on vcore puts a pole near 600 kHz} 3500 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 0 0 0 {name=CC model=cap_cmim w=260e-6 l=260e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -30 0 0 {name=l107 lab=nodec}
C {lab_pin.sym} 3500 30 0 0 {name=l108 lab=vss}
T {filter capacitors on bias and cascode-gate nodes, outside the core loop} 3800 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3800 0 0 0 {name=CF_vbp model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3800 -30 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 3800 30 0 0 {name=l110 lab=ib_loop}
C {sg13g2_pr/cap_cmim.sym} 4100 0 0 0 {name=CF_vpc model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4100 -30 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 4100 30 0 0 {name=l112 lab=vpc}
C {sg13g2_pr/cap_cmim.sym} 4400 0 0 0 {name=CF_vcn model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4400 -30 0 0 {name=l113 lab=vcn}
C {lab_pin.sym} 4400 30 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4700 0 0 0 {name=CF_vcf model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4700 -30 0 0 {name=l115 lab=vcf}
C {lab_pin.sym} 4700 30 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5000 0 0 0 {name=CF_vbn model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5000 -30 0 0 {name=l117 lab=vbn}
C {lab_pin.sym} 5000 30 0 0 {name=l118 lab=vss}
T {wire loads} 3800 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3800 500 0 0 {name=CW_nodec model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3800 470 0 0 {name=l119 lab=nodec}
C {lab_pin.sym} 3800 530 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4000 500 0 0 {name=CW_vcore model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4000 470 0 0 {name=l121 lab=vcore}
C {lab_pin.sym} 4000 530 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4200 500 0 0 {name=CW_m1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4200 470 0 0 {name=l123 lab=m1}
C {lab_pin.sym} 4200 530 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4400 500 0 0 {name=CW_c1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4400 470 0 0 {name=l125 lab=c1}
C {lab_pin.sym} 4400 530 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4600 500 0 0 {name=CW_c2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4600 470 0 0 {name=l127 lab=c2}
C {lab_pin.sym} 4600 530 0 0 {name=l128 lab=vss}
