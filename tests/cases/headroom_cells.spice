* cells for headroom_deck.sp
.subckt pair c b vss
XQ1 c b e vss npn13G2 Nx=1
XQG c2 b
+ vss vss npn13G2 Nx=1
XR1 e vss vss rhigh w=1e-6 l=10e-6
.ends pair
.subckt block vdd vss out
Xleft vdd out vss pair
Xright out out vss pair
.ends block
