Longer sweeps
=============

These runs are make targets outside CI. Each section names the commit it was run on, with the core simulated from
its extraction unless a run says otherwise. Failures are kept as they came out.

Crossings
---------

``make crossings`` runs each block's shortest bench, the psrr bench and the noise bench once at the crossing corners
of ``benches/crossings/crossings.toml``. The resistor, capacitor and bipolar corners follow the MOS corner except in
the last two columns, where the passives go against the transistors (res and cap wcs with mos ff and hbt bcs, res and
cap bcs with mos ss and hbt wcs, both at 3.3 V and 27 C). The whole table was run on commit 26e0eb8 (quieter core,
split cascode gate stacks, new start-up, C7 still in the bias), the bias rows again on 14f3bfa, whose bench loads
``ib_trim`` with the trim cell's rail diodes, and the three psrr rows again on 73c1285, the commit of the CI run, on
which C7 is gone.

=============================== ========== ========== ========== ========== ========== ==========
Figure                          ss 3.0 V   ss 3.0 V   ff 3.0 V   ss 3.6 V   mos ff,    mos ss,
                                -40 C      125 C      125 C      -40 C      res wcs    res bcs
=============================== ========== ========== ========== ========== ========== ==========
function, vout error (%)        0.089      0.318      0.303      0.092      -1.224     1.667
core_loop, pm_core (deg)        98.18      97.80      101.30     98.19      97.88      100.30
buffer_loop, pm_buffer (deg)    77.88      78.82      72.95      78.02      79.02      72.57
buffer step, up / down (us)     9.5 / 8.5  10.7 / 8.8 11.5 / 8.6 9.4 / 8.5  8.3 / 8.8  10.6 / 7.9
bias, ib_loop (uA)              1.54       2.23       2.91       1.54       1.69       2.44
bias, trim rail (V)             2.06       2.08       1.99       2.06       1.82       2.19
start-up, R0 code 3 (us)        49.5       56.5       61.3       45.2       41.0       38.7
psrr at 1 kHz (dB)              74.9       80.3       65.0       66.4       68.8       78.3
psrr at 100 kHz (dB)            40.4       41.1       40.1       41.1       41.4       40.3
psrr_100k, 3.0 V 125 C (dB)     41.1       41.1       40.1       41.1       41.6       38.2
noise at 1 kHz (nV/rtHz)        211.2      246.8      213.6      211.1      226.0      183.8
=============================== ========== ========== ========== ========== ========== ==========

- Every block works at every crossing. psrr and noise are on the 2.4 V and 1.2 V range, as their rows are.
- psrr_100k_low_hot, the 100 kHz rejection at 3.0 V and 125 C, misses at mos ss with res bcs: 38.2 dB against 40
  (39.1 dB with C7). The psrr_100k row holds there at 27 C (40.3 dB), and both hold at the other crossings by 0.1 to
  1.6 dB. The miss stands in ``signoff/pending`` under LR2.
- With passives against transistors the untrimmed output moves by -1.22% and +1.67%. The function row (3%) holds;
  the make target also prints function_tt, which is a typical-corner row (1%), as missed in both columns. With
  three sigma of mismatch the trim must reach -2.41% to +2.86%, inside what its codes reach (trim notes).
- The start-up with R0 code 3 (``block_core_startup_code3``, 1.2 V range) is slowest at ff, 3.0 V, 125 C (61.3 us).
- The trim rail stands at 1.82 to 2.19 V, and ``ib_trim`` keeps its value at 3.0 V and 125 C (2.22 uA at ss, against
  1.88 uA with the rail of the first sign-off).

Mismatch
--------

``make mismatch`` runs the mismatch bench (untrimmed output after power-up, tt, 1.2 V range) with 200 fixed-seed
samples, then 200 samples with mismatch switched off (``mm_ok=0``) on every kit device but the 360 Q1 and Q2 units
(``benches/mismatch/pair_only.py``, schematic core).

================================ ========== ========== ========== ==========
Run                              mean (mV)  sigma (mV) min (mV)   max (mV)
================================ ========== ========== ========== ==========
Every device, 200 samples        1203.30    4.76       1193.32    1215.67
Q1 and Q2 only, 200 samples      1203.88    4.60       1191.84    1217.15
Every device, 200, 7e8049a       1200.73    5.06       1190.42    1217.96
================================ ========== ========== ========== ==========

The every-device run was made on commit ff4325d, before the trim gate rail, the C7 change and the clamp timer change,
none of which touches a matched device; the pair-only run is on 4c4f8c4. The pair alone gives 4.60 mV, against the
3.5 mV of the plan's budget, and dominates the 6 mV limit (DR2). The 200-sample runs were not repeated on the circuit of the
fourth corner, whose mirror, follower and R2 strings changed. Its 50-sample sigma row gives 4.90 mV in the CI run of
commit 73c1285.

The third line is the present circuit (commit 7e8049a, with the clamp replica and the QF1 cascode gate on ``vcore``):
``signoff sim signoff/viogap.toml mismatch --samples 200``, the first half of ``make mismatch``; the pair-only half
was not run. Its first 50 samples are the CI row's, 5.73 mV. The fixed seeds fall on other devices once the core's
device list grows, so the 50-sample figure moved from 4.90 to 5.73 mV. At 27 C none of the added devices carries
current into the divider, the pair or ``vcore`` (read from the netlists; a sweep that mismatches the new devices alone
was not run).

Pins at half supply (DR12)
--------------------------

``make pins`` powers the whole circuit up at tt (3.3 V, 27 C, 100 pF) with pins driven through 1 kOhm and measures
the supply current and ``vref`` over the last 50 us of 400 us.

========================== ========== ========== ==========
Pins                       Idd (uA)   vref (V)   peak (V)
========================== ========== ========== ==========
range at vdd/2             64.9       2.4006     2.4027
trim_r1_4 at vdd/2         63.5       1.2003     1.2014
trim_r1_3 at vdd/2         63.4       1.2187     1.2190
trim_r1_2 at vdd/2         63.3       1.2095     1.2096
trim_r1_1 at vdd/2         63.3       1.2049     1.2049
trim_r1_0 at vdd/2         63.3       1.2026     1.2026
trim_r0_1 at vdd/2         63.5       1.2003     1.2014
trim_r0_0 at vdd/2         63.3       1.2003     1.2015
every pin at vdd/2         65.4       2.4694     2.4694
every pin open             63.3       1.2003     1.2019
========================== ========== ========== ==========

The table is from commit 14f3bfa (the finer R1 step, C7 still in the bias). Every input reads a pin at vdd/2 as 1,
so the output stays defined, and no input draws more than 1.6 uA there. Open
pins read the nominal codes and the 1.2 V range.

tc at R0 codes 0, 1 and 3 (DR3)
-------------------------------

``make tc-codes`` runs the tc bench (R1 trimmed at 27 C for 1.200 V, -40 to 125 C) with the R0 pins at codes 0, 1
and 3. Code 2 is the tc row of the CI run (11.14, 11.27 and 20.96 ppm/C).

========== ========== ========== ==========
R0 code    tt         ss_cold    ff_hot
========== ========== ========== ==========
0          6.75       9.49       9.29
1          8.41       10.25      14.99
3          14.96      4.46       26.92
========== ========== ========== ==========

Figures are box TC in ppm/C. Every code holds the 40 ppm/C row at every corner. The Icomp-off curve at each corner
is printed by the compensation bench in every CI run (curvature_off_mv).

The table above is from the circuit of the first sign-off. On the merged circuit of this work (commit 05379b5),
``make tc-codes`` first found no operating point in 8 of its 12 runs, at tt, ss_cold and ss_hot (design failures,
Simulation). With the ramped operating point of commit 73c1285, the same bench at R0 codes 0 and 3 gives 10.07 and
2.78 ppm/C at tt and 12.53 and 5.27 ppm/C at ss_cold, against 2.71 and 7.69 ppm/C at code 2 (``signoff sim
signoff/viogap.toml tc --corner tt,ss_cold --at r0code=0,3``). Code 1 and the ff_hot and ss_hot corners were not
rerun.

Icomp after power-up at 125 C (DR5, FC4, CR2)
---------------------------------------------

``make icomp-lag`` powers the whole circuit up at 125 C with tt models (10 us ramp, 3 ms, 1.2 V range, R0 code 2)
and times Icomp to within 1% of its DC value. A second run lifts ``vcore`` with a current pulse into it from 15 to
35 us in the bench's own top level (``benches/icomp_lag.sp``).

=============================== ========== ============ ============ ==========
Pulse into vcore                vcore peak lowest       Icomp 99%    vref 0.1%
                                over DC    ``leak``     (us)         (us)
=============================== ========== ============ ============ ==========
none                            1.005      0 V          121          32.3
6.6 uA                          1.036      -0.025 V     219          48.2
6.7 uA                          1.052      -0.182 V     234          51.0
7.0 uA                          1.100      -0.338 V     275          85.2
=============================== ========== ============ ============ ==========

Icomp is 147 nA at 125 C and ``leak`` sits at 0.435 V. Both times count from the start of the ramp, and ``leak``
starts at 0 V. The table is the run with the two-tap leak clamp (extracted core, commit d7a5015). Icomp takes 121 us to come
within 1% even without a pulse, while ``vref`` is inside its 0.1% band after 32.3 us, because the last percent of Icomp is about
30 uV at ``vref``. A pulse that lifts ``vcore`` by 5.2% after the clamp has let go (the case of CR2) drags ``leak``
below ground through the Qleak collector-base capacitance, and ``vref`` then takes 51 us. A 10% overshoot, twice what
the start-up peak rows allow, takes 85 us. The pulse current was chosen from a sweep of ``kick`` (6.2 uA lifted
``vcore`` by 0.5%, 8 uA by 26%). With the first clamp, from the tap ``rb_10`` alone, the same runs gave 41.1 us
without a pulse and 69.9 us with a 3.9% overshoot.

False state of a restarted sweep (LR9)
--------------------------------------

A whole-circuit sweep at tt (range 0, sweep deck options with abstol 1e-15) from -37 C in 5 C steps stops at 33 C
with trouble in ``xql_0``. Restarted at 33 C from a fresh operating point with ``leak`` guessed at 0.3 V, as the
model fit's retry does, the operating point fails gmin and source stepping and ends in ngspice's transient-op
fallback. The sweep then follows a state 22 to 60 mV low up to 123 C (0.948 V at 33 C) with ``leak`` near 0.55 V and
Qgain saturated. This was seen with the start-up of commit 5a71723. With the start-up of commit 6e8c8f4 the same
restart fails outright.

``make other-state`` starts a 1 ms transient at 38 and 78 C from that state. The deck holds 26 of its core, loop and
bias node voltages by ``.ic`` for the initial point and lets the rest solve around them. In scratch runs, a start
from all 1234 node voltages of the saved state gave the same curve (within 0.1% of 1.2031 V after 64.8 us against
64.5 us at 38 C), with either start-up. Settling is to 0.1% of the DC value of the normal state at the same
temperature.

=========== ============ ============ ============ ============ ============
Temperature vref at 0    ``leak`` at  vref DC      vref at 1 ms settling
            (V)          0 (V)        (V)          (V)          (us)
=========== ============ ============ ============ ============ ============
38 C        1.1563       0.527        1.2030       1.2028       47.9
78 C        1.1811       0.571        1.2029       1.2029       115.8
=========== ============ ============ ============ ============ ============

``vref`` leaves the state at once at both temperatures, so it is not an operating point of the circuit but an
artefact of the transient-op fallback on a node that moves on femtoamperes. The tc, compensation and model
measurements now refuse a sweep whose output moves faster than 1000 ppm/C between neighbouring points. The
steepest step of the compensation bench is 153 ppm/C (without Icomp, ss_cold, 120 to 125 C), and the false state's
entry jumps by 1900 ppm/C or more.
