** small core for the layout planner: two tiles, a child cell and a MIM capacitor
.subckt fold vdd vss in out
XMP1 mid in vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMN2 out mid vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1
.ends
.subckt viogap_core vdd vss vcore c1 c2 r0
XQ1_0 c1 vb e vss npn13G2 Nx=1 selft=0
XQ1_1 c1 vb e vss npn13G2 Nx=1 selft=0
XQ2_0 c2 vb e2 vss npn13G2 Nx=1 selft=0
XQ2_1 c2 vb e2 vss npn13G2 Nx=1 selft=0
XQ2_2 c2 vb e2 vss npn13G2 Nx=1 selft=0
XQ2_3 c2 vb e2 vss npn13G2 Nx=1 selft=0
XQ2_4 c2 vb e2 vss npn13G2 Nx=1 selft=0
XQ2_5 c2 vb e2 vss npn13G2 Nx=1 selft=0
XQ2_6 c2 vb e2 vss npn13G2 Nx=1 selft=0
XQ2_7 c2 vb e2 vss npn13G2 Nx=1 selft=0
XQ2_8 c2 vb e2 vss npn13G2 Nx=1 selft=0
XQ2_9 c2 vb e2 vss npn13G2 Nx=1 selft=0
XQ2_10 c2 vb e2 vss npn13G2 Nx=1 selft=0
XQ2_11 c2 vb e2 vss npn13G2 Nx=1 selft=0
XQ2_12 c2 vb e2 vss npn13G2 Nx=1 selft=0
XQ2_13 c2 vb e2 vss npn13G2 Nx=1 selft=0
XQ2_14 c2 vb e2 vss npn13G2 Nx=1 selft=0
XQ2_15 c2 vb e2 vss npn13G2 Nx=1 selft=0
XR2_0 e2 r2_1 vss rhigh w=4.5e-6 l=8.66e-6 m=1 b=0
XR2_1 r2_1 e vss rhigh w=4.5e-6 l=8.66e-6 m=1 b=0
XR1_0 e r1_1 vss rhigh w=4.5e-6 l=8.66e-6 m=1 b=0
XR1_1 r1_1 r1_2 vss rhigh w=4.5e-6 l=8.66e-6 m=1 b=0
XR1_2 r1_2 r1_3 vss rhigh w=4.5e-6 l=8.66e-6 m=1 b=0
XR1_3 r1_3 r1_4 vss rhigh w=4.5e-6 l=8.66e-6 m=1 b=0
XR1_4 r1_4 r1_5 vss rhigh w=4.5e-6 l=8.66e-6 m=1 b=0
XR1_5 r1_5 r0 vss rhigh w=4.5e-6 l=8.66e-6 m=1 b=0
XQL_0 vcore leak leak vss npn13G2 Nx=10 selft=0
XQL_1 vcore leak leak vss npn13G2 Nx=10 selft=0
XQG gain_c leak vss vss npn13G2
+ Nx=10 selft=0
Xfold vdd vss gain_c r0 fold
XCT vdd start cap_cmim w=58e-6 l=58e-6 m=1
.ends
