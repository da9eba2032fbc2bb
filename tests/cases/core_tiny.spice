** tiny core for naming the extracted netlist: a clamp ahead of the pair, a two-finger fold device and a resistor
.subckt viogap_core vdd vss vcore r0
XMCL rb start leak vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XQ1_0 c1 vb e vss npn13G2 Nx=1 selft=0
XQG gain_c leak vss vss npn13G2 Nx=10 selft=0
XMFN2 r0 fold_n vss vss sg13_hv_nmos w=20u l=4u ng=2 m=1
XR2_0 e2 r2_1 vss rhigh w=4.5e-6 l=8.66e-6 m=1 b=0
.ends
