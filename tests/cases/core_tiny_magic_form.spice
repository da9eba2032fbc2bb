* viogap_core test case, hand-written in the form of a Magic extraction (numbered devices, split fingers)
.subckt viogap_core vdd vss vcore r0
X0 vss fold_n r0 vss sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=4u pre_layout=0
X1 c1 vb e vss npn13g2 nx=1
X2 vss vss vss vss npn13g2 nx=1
X3 r0 fold_n vss vss sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=4u pre_layout=0
X4 leak start rb vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X5 net_1 e2 vss rhigh l=8.66u w=4.5u
X6 gain_c leak vss vss npn13g2 nx=10
X7 vss vss vss rhigh l=8.66u w=4.5u
Cw0 c1 vss 1e-15
.ends
