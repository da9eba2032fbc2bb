two-pole loop with loading on both sides of the break
.param gm=1m ra=100k ca=10p r1=10k r2=10k cfb=1n
G1 loop_drive 0 fb 0 {gm}
Ra loop_drive 0 {ra}
Ca loop_drive 0 {ca}
Vbreak loop_load loop_drive dc 0 ac 1
Iinj 0 loop_drive dc 0 ac 0
R1 loop_load fb {r1}
R2 fb 0 {r2}
Cfb fb 0 {cfb}
.include ../../benches/loop_gain.inc
.end
