Core loop
=========

The loop cell ``viogap_loop`` closes the Brokaw core. A wide-swing PMOS mirror forces equal collector currents in Q1
and Q2, NMOS cascodes hold both collectors near two VBE, and an npn emitter follower from node C (``nodec``) drives
``vcore``, which feeds the divider and with it the bases. The cell also holds the bias branches for the cascode gates
and the filter capacitors on those gates.

The mirror's diode side is on Q2 and its output on Q1, so node C is the Q1 collector node. Above the regulated
point Q1 carries more current than Q2 and pulls node C down, which lowers ``vcore`` through the follower. Below it
Q2 carries more, the mirror wins and node C rises. The follower is non-inverting, so a low node C always means a low
``vcore``.

Start-up
--------

This arrangement is what keeps ``vcore`` from overshooting at power-up. The first circuit had an inverting driver
with a 10 uA pull-up on ``vcore``, and node C sat on a 100 pF capacitor at 0 V when the supply came up. The pull-up
took ``vcore`` and the buffer output towards the rail for 5 to 45 us until node C had charged (review finding FC3).
Now node C starts at 0 V, which is the safe end, and ``vcore`` can only climb as fast as node C is charged.

- While ``vcore`` is below the core detector's trip point (0.54 to 0.84 V over the four corners), ``dead`` is high
  and a PMOS kick (MKP) sources 1.0 to 3.1 uA into node C at any supply. The bias has a detector and kick of its
  own.
- Once ``vcore`` passes the trip point the kick turns off and the core itself charges node C, with the difference
  of the Q2 and Q1 currents, until the loop settles. The loop approaches its point from below.
- After a supply dip node C is held by its capacitor at or below its old level, so the recovery also comes from
  below.

Node C capacitor
----------------

Node C is the dominant pole. The follower puts only its base current on node C, so the DC loop gain is about 65 dB,
and with 40 pF the loop crosses at 39 kHz at tt (24 kHz at ss_cold, 79 kHz at ff_hot) with a margin above 90 deg
(``core_loop``, 94.9 deg at ss_hot). The mirror pole and the ``vcore`` pole (the
follower's output resistance against the buffer's input pair) are far above.

We first chose 20 pF as a compromise between two rows. The supply ripple that reaches the R1 string through the trim
switch gates is a disturbance of the reference itself, which the loop passes up to its crossing. A slower loop
filters it at 100 kHz, but it also settles more slowly after a supply ramp:

========== ============ =========================== ==============================
CC         Crossing, tt ``vcore`` rejection 100 kHz settle_supply, tt / ss_cold
========== ============ =========================== ==============================
10 pF      152 kHz      35.9 dB                     24 / not run
20 pF      75 kHz       38.7 dB                     see results
40 pF      38 kHz       43.3 dB                     46 / 80 us
========== ============ =========================== ==============================

Node C is now at 40 pF. Once C7 left the bias, the ripple that reaches node C through the mirror and the bias lines
had to be divided above the crossing (see the bias notes). On the present circuit settle_supply is 64.7 us at tt and
89.5 us at ss_cold (``startup``), so the margin at ss_cold is about 10 us.

Devices
-------

================= ======================= ===============================================================
Device            Size                    Reason
================= ======================= ===============================================================
MB0               4u/8u                   2 uA diode of the bias output, long L for matching
MB1, MB2          2u/8u                   1 uA into the NMOS sink diode ``vbn``
MB3, MB4          1u/13u, 2u/8u           mirror cascode gate ``vpc``, 0.35 V above the mirror VSG
MB5, MB6,         4u/8u, 2u/1u,           collector cascode gate ``vcn`` at 2 uA from MB5 alone:
QS2, QS3          npn, npn                2 VBE + VGS
MB7, RX, MPF      4u/8u, rhigh 0.5u/80u,  QF1 cascode gate ``vcf2``: ``vcore`` plus the VSG of MPF (well
                  4u/4u                   on its own source) plus 0.5 V across RX at 2.4 uA
MM1, MM2          40u/32u                 5 uA a side at an overdrive near 0.45 V. 1280 um2 each, four
                                          times the first 20u/16u at the same W/L, halves their flicker
                                          at vref
MK1, MK2          10u/2u                  mirror cascodes
MC1, MC2          10u/1u                  hold Q1 and Q2 collectors near 2 VBE, VCE under 1.2 V
QF1               npn13G2, Nx=10          emitter follower onto ``vcore``, carries the divider current
                                          (5 uA at tt, 9 uA at ff_hot); Nx=10 for its base flicker
MF1C              20u/1u, 2 fingers       QF1 collector cascode from ``vcf2``, wide against its body
                                          effect, VCE under 1.2 V at 3.6 V
CC                cap_cmim 164 um         40 pF dominant pole on node C, divides the ripple that reaches it
                                          above the crossing
CF_vbp, CF_vpc    cap_cmim 36 um          2 pF each, PMOS gate lines to vdd
CF_vcn            cap_cmim 36 um          2 pF, NMOS cascode gate to vss
CF_vbn            cap_cmim 26 um          1 pF, to vss
================= ======================= ===============================================================

Estimated wire loads of 20 fF are placed on ``nodec``, ``vcore``, ``m1``, ``c1`` and ``c2``.

Supply rejection at 100 kHz
---------------------------

The 0.6 V supply step with 1 us edges that moved vref by 120 to 350 mV in the first circuit (review finding FC7)
moves it by at most 13.5 mV (range 0) and 17.9 mV (range 1) at tt, 14.2 and 19.0 mV at ss_cold and 13.0 and 17.4 mV
at ff_hot, with no ringing (``supply_step`` with ``--at vdd=3.0 --at step=0.6``).
The first circuit's path was ``vcore`` itself: a high-impedance node between a cascoded pull-up, fed from the bias
line ``ib_loop``, and a cascoded driver. Ripple on the bias current went straight onto it. The follower now holds
``vcore`` at a few kilohms.

We traced the rest of the 100 kHz path with AC runs in which one block at a time was fed from a quiet copy of the
supply (scratch copies of the ``psrr`` bench at tt). Two paths remained, and both are now closed:

- The trim switch gates. They swung to vdd, so supply ripple changed the on-resistance in the R1 string, which the
  loop treats as a change of the reference. With the trim cell on a quiet supply ``vcore`` improved from 36.3 to
  46.8 dB at 100 kHz. The inverters now run from a rail of their own (see the trim switch drive in the core notes).
- The buffer's output source. The bias generator's ``pgate`` fell behind vdd near 100 kHz, every output current
  carried that ripple, and the 30 uA source MPO turned it into output current. A small capacitor from vdd to the
  bias degeneration now cancels it (see the bias notes). An RC filter on the buffer's gate line had given 46.5 dB for
  the buffer alone, but it delayed the buffer's bias at power-up by about 40 us at ss_cold and vref overshot to 1.26
  times its value, so it was not kept.

With both in (C7 in place, before the split cascode gate stacks), ``psrr`` gave the following on the 2.4 V range
(dB). The core and buffer parts are ``vcore`` and ``vref`` less twice ``vcore``, so they add in phase only roughly.

===================== ========= ========= =========
psrr, 100 kHz         tt        ss_cold   ff_hot
===================== ========= ========= =========
psrr_100k (vref)      43.2      42.3      42.0
core (vcore)          49.4      40.0      53.2
buffer                49.5      35.8      47.7
===================== ========= ========= =========

At ss_cold the core and buffer parts partly cancel, and the core part is the one left to improve there.

Cascode gate stacks
-------------------

The collector cascode gate ``vcn`` has a stack of its own, fed by MB5 alone at 2 uA. It was once joined to the
follower's cascode gate: MB7 fed the top of one stack, its current ran through two more npn diodes into the ``vcn``
stack, and at 3.0 V and -40 C both sources sat in triode, so ``vcn`` carried the supply ripple onto ``c1`` and
``c2``. AC runs with the loop's PMOS sources on a separate copy of the supply (scratch copies of ``psrr`` at ss_cold)
put MB5 first, at 61 dB at 1 kHz and 35 dB at 100 kHz. Splitting the stacks took psrr at 1 kHz at ss_cold from 60.3
to 77.1 dB.

The follower's cascode gate ``vcf2`` then sat on a replica stack of 4 VBE + VGS. That stack needs 3.1 V at 27 C and
more below, so MB7 was starved at 3.0 V and ``vcf2`` followed the supply at every corner but ff_hot. The QF1
collector went from 2.0 V at 3.0 V to 2.4 V at 3.6 V, and above about 2.2 V (QF1 VCE 1.0 V) ``vcore`` starts to rise
with it. Line regulation was 0.44 mV/V on the 2.4 V range with ff MOS devices, wcs passives and bcs bipolars at 27 C,
and 0.28 mV/V at tt.

``vcf2`` is now referred to ``vcore``. MB7's current (2.4 uA) runs through RX (0.5u/80u rhigh, 222 kOhm) into the
source of the PMOS follower MPF, whose gate sits on ``vcore`` and whose well is on its own source, so ``vcf2`` is
``vcore`` plus one VSG plus 0.5 V, and no current reaches ``vcore``. The VSG of MPF and the VGS of MF1C, which carries
its body effect at 1.7 V, move together over the process and temperature corners, so the QF1 collector stays 0.43 to
0.55 V above ``vcore``. ``vcf2`` is 2.61 to 2.79 V at 3.0 V, which leaves MB7 at least 0.2 V.

Operating points of the whole circuit (scratch copies of the ``line`` deck at one supply, extracted core, R1 code 16,
2.4 V range):

=========================================== ====== ====== ======= ======= ======= =========
Corner                                      vdd    vcf2   node C  f1c     QF1 VCB QF1 VCE
=========================================== ====== ====== ======= ======= ======= =========
tt, 27 C                                    3.0 V  2.709  1.847   1.689   -0.158  0.489
tt, 27 C                                    3.6 V  2.755  1.847   1.732   -0.115  0.532
ss_cold                                     3.0 V  2.788  1.943   1.693   -0.250  0.492
ss, -40 C, wcs                              3.6 V  2.852  1.943   1.752   -0.191  0.551
ff, -40 C, bcs                              3.0 V  2.646  1.944   1.654   -0.290  0.451
ff, 27 C, wcs passives, bcs hbt             3.0 V  2.665  1.820   1.712   -0.108  0.526
ff, 27 C, wcs passives, bcs hbt             3.6 V  2.677  1.820   1.727   -0.093  0.542
ss, 27 C, bcs passives, wcs hbt             3.0 V  2.732  1.883   1.646   -0.237  0.426
ss_hot                                      3.0 V  2.710  1.713   1.691   -0.022  0.488
ff_hot                                      3.6 V  2.670  1.712   1.732   +0.020  0.528
=========================================== ====== ====== ======= ======= ======= =========

The base-collector junction is never more than 0.29 V forward, and only at -40 C, where it passes nothing: with the
collector forced from 1.4 to 1.9 V at ss_cold ``vcore`` moves by 0.01 mV, and at 125 C it moves by 0.13 mV only
once the collector is 0.31 V under node C.

Line regulation on the 2.4 V range, ``signoff sim`` of the ``line`` bench (mV/V; the last column is
``signoff/viogap_crossings.toml``, the others ``signoff/viogap.toml``):

===================== ======= ======= ======= ======= =====================================
Line regulation       tt      ss_cold ff_hot  ss_hot  ff, wcs passives, bcs hbt, 27 C
===================== ======= ======= ======= ======= =====================================
``vcf2`` on the stack 0.284   0.124   0.293   0.098   0.442
``vcf2`` on ``vcore`` 0.031   0.026   0.256   0.048   0.026
===================== ======= ======= ======= ======= =====================================

The first line is the CI run of commit 73c1285 for the four corners and ``signoff sim`` of the old stack at the
crossing, and the second is ``signoff sim`` on this circuit, which the CI run of commit 7e8049a repeats. What is left at ff_hot has another cause, which this change does not touch. psrr_100k at the crossing of
LR2 (ss MOS, bcs passives, wcs bipolars, 3.0 V, 125 C) is 38.5 dB against 38.4 dB before (``signoff sim
benches/crossings/crossings.toml psrr --corner ss_resbcs_hot --at range=1``).

Operating point
---------------

At 3.6 V and 125 C (ff models, R0 code 2) node C sits at 1.71 V, ``vcore`` at 1.204 V, the QF1 collector at 1.73 V
and ``vcn`` at 2.03 V. With QF1 at Nx=10 node C is about 90 mV lower than with the Nx=1 follower (1.80 V). The
largest npn VCE at 3.6 V and 125 C is 0.75 to 0.78 V over the four model corners (``headroom``), 0.92 to 0.94 V while
``vcf2`` sat on its stack.

Results
-------

Whole-circuit benches through ``signoff sim`` at the four corners, with the drawn core extracted and the other
blocks as schematics with estimated wire loads, on the quieter core (mirror 40u/32u, QF1 Nx=10, R2 in 16 units) with
the 0.977 D divider top, the 0.191% R1 step and the 6.4:1 fold. Where a row runs at several settings the worst value is given. Each
line is ``signoff sim signoff/viogap.toml BENCH --corner tt,ss_cold,ff_hot,ss_hot``. The README holds the figures
of the present circuit.

===================== ====================== ========= ========= ========= ========= ==============
Row or figure         Limit                  tt        ss_cold   ff_hot    ss_hot    Bench
===================== ====================== ========= ========= ========= ========= ==============
function              -3 to 3 %              0.026     0.094     0.310     0.318     function
settle_supply         at most 100 us         39.5      77.4      52.3      40.8      startup
startup_peak          at most 1.05           1.001     1.000     1.009     1.001     startup
startup_slow          at most 100 us         0         51.3      0         0         startup_slow
startup_slow_peak     at most 1.05           1.020     1.000     1.000     1.017     startup_slow
pm_core               at least 50 deg        98.8      98.2      101.2     97.8      core_loop
core crossing         none                   81 kHz    51 kHz    169 kHz   76 kHz    core_loop
psrr                  at least 55 dB         72.2      60.0      82.9      72.1      psrr
psrr_100k             at least 40 dB         43.0      41.4      40.7      42.6      psrr
core rejection 100k   none                   47.3      39.8      51.3      45.6      psrr
noise                 at most 300 nV/rtHz    205.6     211.2     213.8     246.8     noise
idd                   at most 120 uA         61.9      43.7      102.7     71.1      supply
tc                    at most 40 ppm/C       2.57      7.54      9.68      7.54      tc
vce_max               at most 1.2 V          0.915     0.928     0.902     0.928     headroom
qgain_vce             at least 0.3 V         0.415     0.405     0.427     0.405     headroom
===================== ====================== ========= ========= ========= ========= ==============

The idd row is a tt row, and the other corners are printed for the budget. sigma is 4.14 mV over CI's 50 fixed-seed
samples at tt (``mismatch``, row at most 6 mV). Against the circuit before the quieter core (CI run of 2d05a91, three
corners), settle_supply at ss_cold rose from 51.6 to 77.4 us, because of the larger mirror (see the trim switch drive
in the core notes), and startup_slow at ss_cold from 12.7 to 51.3 us. The rows not listed here (dip, supply_step,
range_edge, range_step, buffer_loop, line) were not run on this circuit.

Not run
-------

- The 200-sample ``make mismatch`` on the quieter core. Only CI's 50 samples were run.
- The crossings of process, supply and temperature (``make crossings``) on the quieter core.
