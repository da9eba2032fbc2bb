Core, loop and trim
===================

The reference is an op-amp-free Brokaw cell. Q1 (40 units) and Q2 (320 units) share their bases at the tap ``vb`` of a
divider on ``vcore``. A wide-swing PMOS mirror forces equal collector currents, so R2 carries VT ln 8 and the string
R1 + R0 below the emitters carries twice that current. The Q1 side of the mirror is node C (``nodec``). An npn emitter
follower from node C drives ``vcore``, which closes the loop through the divider. A beta-multiplied leakage
current (Icomp) is drawn from the R1/R0 node and bends the hot end of the curve down, where it cancels about 89% of the
curvature at tt.

The three cells are ``viogap_core`` (pair array, compensation devices, R2, R1, R0 and the divider), ``viogap_loop``
(mirror, cascodes, follower, bias and capacitors) and ``viogap_trim`` (switches, inverters and pulls).
``design/gen_core_array.py`` types out the regular part of the core sheet (pair array, Qleak units and resistor strings)
and copies the hand-written parts (the leak clamp block and everything below its marker) unchanged. Qgain, its fold
and the leak clamp are drawn by hand there, each with its size reason beside it. The trim sheet is typed out by ``design/gen_trim.py``. The loop
schematic is drawn by hand.

Ports
-----

=============== ======================================================== ===============================
Cell            Ports, in order                                          Notes
=============== ======================================================== ===============================
viogap_core     vdd vss vcore c1 c2 r1_a r1_b r1_c r1_d r1_e r1_f r1_g   ``vcore`` is the divider top
                r0 r0_a r0_b
viogap_loop     vdd vss ib_loop vcore nodec c1 c2                        ``vcore`` is the follower output
viogap_trim     vdd vss ib_trim trim_r1_4 trim_r1_3 trim_r1_2 trim_r1_1  switch nodes match the core,
                trim_r1_0 trim_r0_1 trim_r0_0 r1_a r1_b r1_c r1_d r1_e   ``ib_trim`` from the bias
                r1_f r1_g r0 r0_a r0_b
=============== ======================================================== ===============================

The two ``vcore`` pins are joined only at the top level, so the loop testbench can break the loop there.

Loop and bias
-------------

The loop takes its bias from ``ib_loop`` (2 uA) through the diode-connected PMOS MB0. Copies of it feed an NMOS bias
diode (``vbn``), the mirror cascode bias (``vpc``) and the two NMOS cascode gates:

- ``vcn`` is 2 VBE + VGS, from a stack of its own. MC1 and MC2 hold the Q1 and Q2 collectors near 2 VBE from it.
- ``vcf2`` drives the gate of MF1C, the collector cascode of the follower QF1. It is ``vcore`` plus the VSG of the
  PMOS follower MPF and 0.5 V across RX, so the QF1 collector sits about 0.5 V above ``vcore`` at every corner
  and supply (loop notes).

The follower QF1 (npn13G2, Nx=10) is the only device between node C and ``vcore``, and it carries the divider current
(5 uA at tt, 9 uA at ff_hot). Node C therefore sits one VBE above ``vcore``.
The only capacitor inside the loop is CC, a 116 x 116 um cap_cmim (about 20 pF) on node C, which sets the
dominant pole. Its size is a compromise between supply settling and the rejection at 100 kHz (see the core loop notes). The filter
capacitors sit on ``ib_loop``, ``vpc``, ``vcn`` and ``vbn``, and the mirror gate has none (DR8).

The loop testbench breaks the loop between the follower output and the divider top, with the follower, the loop's own
wire load and 150 fF for the buffer input gate left on the loop side.

Curvature compensation
----------------------

With rhigh the base voltage left after its best straight line is concave up. The compensation bench, with Icomp
cut to 0.1% in its own copy of the netlist (MFN2 1000 times narrower), measured 2.12 mV peak to peak at tt (R1 trimmed at 27 C, R0 code 2), with the
residual rising steeply above 85 C. Qgain must therefore lower the base voltage at the hot end, so it sinks Icomp from
the R0 node. R1 carries the whole PTAT current 2I and R0 carries 2I less Icomp, which gives

    VBG = VBE1 + 2 I (R0 + R1) - Icomp R0

A sourced Icomp would add to the bow instead of removing it.

The chain is built as follows:

- 96 Qleak units (npn13G2, Nx=10) with base and emitter tied to ``leak`` and collectors on ``vcore``. Their
  collector-base leakage, 2.3 nA at 125 C, is the base current of Qgain. The collectors are not on ``vb``, because
  each unit also leaks 0.46 nA to the substrate at 125 C and 44 nA into the divider would move ``vb``.
- Qgain (npn13G2, Nx=10) multiplies it by about 370 at tt. Its collector works under an NMOS cascode (MGC) whose
  gate sits on ``vb``, which holds its collector-base voltage near 0 V.
- A PMOS mirror of six 4/4 um diode units (MFP1_0 to MFP1_5) against one 3.75/4 um output (MFP2) and an NMOS
  mirror (MFN1, MFN2) fold 1/6.4 of the Qgain current into the sink MFN2 at ``r0``. The ratio lets the leakage be
  6.4 times larger for the same Icomp, which cuts its relative shot noise by 2.5. The output unit is narrower than
  the diode units to set Icomp (see Icomp across the corners below).
- R0 is 4 U at code 0 and 8 U at code 2 (21.6 kOhm), about two thirds of R0 + R1, so ``r0`` sits at 149 mV at code 0
  and 125 C. MFN2 runs in weak inversion and is saturated above about 4 VT (137 mV at 125 C). Each R0 bit shorts a
  matched R1 segment (R1M0 2 U, R1M1 4 U) the other way, so R0 + R1 and the PTAT term stay constant and the R0 pins move
  only the curvature.

Icomp grows about as fast as the leakage, so it is negligible below 85 C (under 1 nA at 27 C, about 20 uV at
``vref``). At 125 C and tt it is 138 nA and Icomp R0 is about 3 mV at ``vref``. The hbt corners do not scale the
leakage but do scale Qgain's gain, so Icomp is 73 nA at ss_cold and ss_hot and 270 nA at ff_hot.

The table is from ``signoff sim signoff/viogap.toml compensation --corner tt,ss_cold,ff_hot,ss_hot`` on the extracted
core of this divider, R1 step and fold. The bench sweeps temperature itself, so ss_hot repeats ss_cold.

================================================= =========== =========== =========== ===========
Compensation bench                                tt          ss_cold     ff_hot      ss_hot
================================================= =========== =========== =========== ===========
Curvature with Icomp (mV)                         0.229       1.171       1.489       1.171
Curvature without Icomp (mV)                      2.124       2.566       1.700       2.566
Curvature ratio (row at tt, at most 0.4)          0.108       0.456       0.876       0.456
Icomp at 125 C, R0 code 0 / 3 (nA)                136 / 138   72.4 / 73.2 267 / 271   72.4 / 73.2
Icomp spread over R0 codes (row, at most 0.10)    0.013       0.012       0.015       0.012
``r0`` at 125 C, R0 code 0 / 3 (mV)               148 / 368   148 / 369   148 / 367   148 / 369
``vref`` at 27 C, R0 codes 0 to 3 (V)             1.2004 to   1.1993 to   1.1993 to   1.1993 to
                                                  1.2003      1.1992      1.1992      1.1992
================================================= =========== =========== =========== ===========

The 27 C output moves by at most 0.1 mV over the four R0 codes, so R0 does not use up the R1 range (CR4). The ratio
at the other corners is printed by a stretch row that gates nothing. With 0.53 times the typical gain Icomp removes
54% of the curvature at ss_cold, and with 1.96 times it over-corrects at ff_hot, where the curve without Icomp is the
flattest of the corners and the ratio comes out at 0.88.

Box TC
------

The ``tc`` row (R1 set for 1.200 V at 27 C at each corner, R0 code 2, extracted core) before and after the new
divider, the finer R1 step and the 6.4:1 fold, in ppm/C:

=================================== =========== =========== =========== ===========
tc                                  tt          ss_cold     ff_hot      ss_hot
=================================== =========== =========== =========== ===========
Before (CI run of 2d05a91)          11.14       11.27       20.96       11.27
After, core alone (``tc``, 45bbe8f) 2.57        7.54        9.68        7.54
After, merged (CI run of 73c1285)   2.71        7.69        9.58        7.69
Present circuit (CI run of 7e8049a) 2.70        7.68        9.34        7.68
R1 code chosen, after               16          15          14          15
=================================== =========== =========== =========== ===========

The ss_hot entry before is the ss_cold figure, because the bench sweeps temperature itself and the fourth corner did
not exist at 2d05a91. The first after row is ``signoff sim signoff/viogap.toml tc --corner tt,ss_cold,ff_hot,ss_hot``
on the core's own change, the second is the CI run after the split cascode stacks, the new start-up and the
filtered bias lines were merged, and the third adds the clamp replica and the QF1 cascode gate on ``vcore``, with the
same R1 codes.

At tt the output at R1 code 16 is now both on 1.200 V and close to its flattest. At ss_cold and ss_hot Icomp is about
half its tt value, so the hot end is under-corrected, and at ff_hot it is about twice as large and over-corrects. In
both cases what is left is curvature, which R1 cannot remove.

Icomp across the corners
~~~~~~~~~~~~~~~~~~~~~~~~

The kit's hbt corners scale IS by 1.26 and the ideal base current by 0.67, so Qgain's current gain at 2.3 nA rises
1.86 times at bcs and falls to 0.55 times at wcs. Nothing scales the extrinsic collector-base leakage (IBENP) of the
Qleak units. Icomp is the product of the two, so it follows the gain alone. The curvature it must cancel does not:
at ff_hot the curve without Icomp is flatter than at tt (1.70 against 2.12 mV), so that corner wants less Icomp, not
twice as much.

Icomp would track the corners if its gain were set by a ratio and not by one device's current gain. Two ways fit the
architecture:

- Divide the gain back out. A matched npn at a fixed collector current Iref has a base current of Iref over the same
  gain. A translinear loop of four npn that forces Icomp Iref = Ic(Qgain) N Ib(ref) gives Icomp = N Ileak, so the
  gain drops out and Icomp spreads with the leakage alone. N near 60 is a mirror ratio on the reference base
  current, and the reference device's base flicker joins Icomp's noise.
- Let the production trim take it. R0 scales Icomp R0 by 25% a step, and the trim on the model already moves a bcs
  die from code 2 to code 0. That leaves the ``tc`` row, which holds R0 at code 2, with the over-correction.

Neither was tried here. The cheap partial step is a smaller fold ratio, which trades the tt and wcs corners
against ff_hot. Four were run with ``tc`` (ppm/C) on scratch copies of the core sheet, extracted as usual, and the
last line is the circuit as built:

================================= =========== =========== ===========
Fold output against six diode     tt          ss_cold     ff_hot
units of 4/4 um (Icomp)
================================= =========== =========== ===========
one of 4/4 um (1)                 1.95        6.93        11.05
two of 4/4 um, 13 diodes (0.92)   2.78        no value    9.38
one of 4/4 um, 7 diodes (0.86)    3.77        no value    7.90
one of 3.5/4 um (0.875)           3.49        8.15        8.32
one of 3.75/4 um (0.94), built    2.57        7.54        9.68
================================= =========== =========== ===========

The two folds that change the device list lose the operating point of ``tc`` at ss_cold: gmin stepping, source
stepping and the transient operating point all fail at one R1 code of the search (code 12 with the 7:1 fold). The
leakage and fold nodes carry femtoamperes there, and a new device is enough to move Newton off its path (LR7). A
narrower output unit keeps the netlist as it was and converges. The 3.5 um unit put ``tc_trimmed`` on the model at
3.08 ppm/C at tt (``model`` at tt on its copy), and 3.75 um keeps it near 2.3 ppm/C while ``tc`` stays under
10 ppm/C at every corner, so 3.75 um was built.

Characterisation
----------------

Every figure below is from ``benches/blocks/core_char_leak.sp`` at tt (one Qleak unit, Nx=10, at 0.3 V reverse).

============================================ ============ ============ ============
Figure                                       -40 C        27 C         125 C
============================================ ============ ============ ============
Collector-base leakage, gmin 1e-15 (A)       6.6e-16      5.31e-14     2.366e-11
Collector-base leakage, gmin 1e-17 (A)       6.6e-17      5.25e-14     2.366e-11
Qgain current gain, 2.3 nA base, VCE 0.45 V                            387
============================================ ============ ============ ============

The leakage is the current into the tied base and emitter. The two gmin settings agree at 125 C, differ by 1.1% at
27 C and by a factor of 10 at -40 C, where gmin across the junctions (1e-15 S at 0.3 V) is larger than the leakage
itself. This does not matter for any figure. At -40 C the extra 60 fA of all 96 units gives about 10 pA of Icomp and
0.3 uV at ``vref``, against a 0.1% settling band of 1.2 mV and a box TC budget of millivolts. Every bench that holds the
core runs with gmin 1e-15 (DR4).

The leakage and fold nodes carry femtoamperes below 0 C, less than ngspice's default abstol of 1 pA, so Newton
accepts almost any voltage there. A temperature sweep then wanders between points and can stall near -30 C, and the
whole-circuit operating point at ss_cold converged or failed depending on unrelated lines of the deck. The tc and
compensation benches set abstol to 1e-15, and the sign-off options add rshunt 1e13 (0.1 pS from every node to
ground). That shunt pulls ``leak`` towards 0 V at -40 C, where Icomp is negligible anyway, and takes 0.9% of the
leakage at 27 C and 20 ppm at 125 C, inside the 1% that the design review allows for simulator conductances (DR4).
With 1e14 the tc bench still failed an operating point at ss_cold, and with 1e15 the start-up bench did.

Qgain collector-base voltage
----------------------------

The cascode holds Qgain's collector-base voltage at -0.021 V at ff_hot and -0.019 V at tt (``headroom``, 3.6 V, 125 C,
four corners), with VCE 0.427 V and 0.415 V. The largest npn VCE is 0.928 V, with the ss models.
``benches/blocks/core_qgain_vcb.sp`` drives Qgain alone from 2.4 nA at ff_hot and sweeps its collector. The collector
current rises by 0.7%, 1.0% and 1.3% at 0.1, 0.2 and 0.3 V, and by 7.5% at 0.5 V, where avalanche sets in. The design
review asks for under 5% over 0 to 0.5 V (DR7). The circuit meets the 0.3 V bound with 0.32 V to spare, but the
0.5 V figure is a property of the device at 125 C and is not met.

The rise is the Early effect (about 1.2% at 0.5 V) plus avalanche fed back through the base: with a current-source
base drive the avalanche current adds to the base current, so the collector current rises by beta (M - 1). Qgain's
beta at ff_hot and 125 C is 720 at 1.7 uA, so M - 1 at 0.5 V is about 9e-5. Three attempts, each run with
``block_qgain_vcb`` at ff_hot:

- a cascode gated from ``vb`` holds the circuit's VCB at -0.02 V (as built), which leaves the 0.5 V sweep at 7.5%;
- larger Qgain units (``--at nx=20,40``) lower the current density but raise the Early and high-injection part:
  8.2% and 9.8% at 0.5 V (2.2% and 4.0% at 0.3 V);
- a diode-connected npn13G2 Nx=1 across Qgain's base and emitter (a copy of the deck, not kept) takes the change to
  1.25%, because it cuts the current gain from 720 to about 10; Icomp then needs 75 times the leakage, about 7,200
  Qleak units, which CR5 rules out.

Under 5% at 0.5 V needs a gain under about 440 at ff_hot, that is a base-emitter shunt that takes 40% of 2.4 nA
without its own temperature law, and no kit device does that. DR7 stays open with its best figure, 7.5% at 0.5 V.

Noise
-----

The noise row is the output density at 1 kHz on the 1.2 V range from ``.noise`` on the whole circuit. The figures
below are from ``signoff sim signoff/viogap.toml noise --corner tt,ss_cold,ff_hot,ss_hot`` on the extracted core, and
the groups are the device totals of that run's listing added in power. The extraction drops the names of the ratio
resistors, so R2 was found by tracing the two strings from ``e2`` to ``e`` in the extracted netlist.

=============================================== ========= ========= ========= =========
Noise at 1 kHz, 1.2 V range (nV/rtHz)           tt        ss_cold   ff_hot    ss_hot
=============================================== ========= ========= ========= =========
Whole circuit (row, at most 300)                205.6     211.2     213.8     246.8
R2, 16 units                                    129.6     135.3     119.2     149.3
Mirror MM1 and MM2                              98.0      103.1     91.1      117.7
Q1 array, 40 units                              70.7      74.4      63.2      83.1
Q2 array, 320 units                             62.4      65.7      55.8      71.9
Buffer MP1, MP2, MN1 and MN2                    64.4      55.6      75.6      82.2
R1 and R0 strings                               42.5      39.8      47.0      52.5
Divider                                         29.2      30.8      26.4      32.6
Compensation pair (Qgain, Qleak, fold)          0.01      0.01      83.7      38.4
Follower QF1                                    9.4       10.3      7.3       21.3
=============================================== ========= ========= ========= =========

The noise bench also lists the ten largest single devices. At ss_hot these are MM1 and MM2 (83.2 each), the buffer's
MN1, MN2, MP1 and MP2 (39.5 to 42.7) and four R2 units (37.3 each), 161.8 nV/rtHz together. The rest, 186.4 nV/rtHz
added in power and 57% of the total power, is spread over devices too small to be listed one by one: the
other twelve R2 units (129 nV/rtHz together), the shot noise of the 360 pair transistors (110 nV/rtHz together),
the R1 and R0 units, the divider and the compensation pair. The pair's shot noise is the part that no listed
contributor accounts for, since no single one of its 360 instances comes near the tenth place.

The largest share after R2 and the mirror is white noise that follows the PTAT gain at 5 uA a side. Lowering it
further needs more core current, which the supply row allows (idd 61.9 uA at tt), rather than more area.

Icomp carries the shot noise of the leakage, the shot noise of Qgain's own base current and Qgain's base flicker. The
noise bench prints them apart at 1 kHz beside two hand figures, sqrt(2 q Ileak) x (Icomp / Ileak) x R0 x (vref / vb)
and the same with the card's flicker density (kfn 2.4e-9 for Nx=10, afn 1.8) in place of the shot density.

=============================================== ========= =========
Compensation pair, 1 kHz (nV/rtHz)              ff_hot    ss_hot
=============================================== ========= =========
Compensation pair, all devices                  83.7      38.4
Qgain, all terms                                67.6      30.4
Qgain base flicker                              47.1      20.8
Qleak units (leakage shot noise)                48.0      22.0
Fold and cascode                                11.4      8.1
Hand figure, leakage shot                       47.5      22.3
Hand figure, Qgain flicker                      46.3      20.9
=============================================== ========= =========

At tt and ss_cold the pair adds nothing (0.01 nV/rtHz). Below 1 pA of leakage the bench prints no hand figure. The
simulated and hand figures agree within 2%. The 48-unit, 3:1 first cut gave 115.9 nV/rtHz for the pair, above the
100 nV/rtHz share, which is why the leakage was doubled behind a 6:1 fold (now 6.4:1).

Start-up and the leak clamp
---------------------------

The Qleak collector-base capacitance ties ``leak`` to ``vcore``, and with Qgain and the wiring the node holds about
2.6 pF. On the way up it carries ``leak`` close to its operating point, but when ``vcore`` overshoots and falls back
``leak`` is dragged towards 0 V and recharges on 2.4 nA, with a small-signal time constant near 45 us at 125 C.
Without a clamp the R0 code 3 start-up at ff_hot had ``vref`` 5.5 mV high for 250 us
(``benches/blocks/core_startup_code3.sp``).

The operating point of ``leak`` is the base voltage at which Qgain's base current equals the leakage. It follows the
bipolar corner (0.435 V at tt, 0.451 V with bcs and 0.423 V with wcs bipolars, all at 125 C) and moves by only a few
millivolts from 85 to 125 C, because the leakage and Qgain's base current rise together. The clamp holds ``leak`` on a
replica of that voltage:

- QRT (Nx=2) has its base on the divider tap ``rb_11`` (0.36 V), so its collector current (20 nA at 125 C) rises with
  temperature as the leakage does. A 4:1 PMOS mirror feeds a quarter of it into the base of QRG (Nx=10), which sits
  under a cascode gated from ``vb`` as Qgain does and multiplies the current by Qgain's current gain at that corner.
  A 5:1.8 mirror passes 0.36 of QRG's current into the diode QRD (Nx=10). Its voltage ``lrep`` is VT ln(gain) above
  the tap, so it moves with the bipolar corner as ``leak`` does.
- MCL (2/2 um) joins ``leak`` to ``lrep`` while the timer node ``start`` is high. MCT (0.45/100 um) joins ``lrep`` to
  the tap ``rb_10`` (0.42 V). It is the floor for cold start-ups, where the replica carries no current, and at 125 C it
  moves ``rb_10`` by at most 1.6 mV against QRD.
- CT (5 pF) from ``vdd`` lifts ``start`` with the supply ramp, and MTD (0.45/20 um), gated from ``vcore``, bleeds it
  once the core is up. ``start`` falls below 1 V 20 to 24 us after ``vcore`` reaches 99% of its value, by which time
  ``lrep`` has settled. Once ``start`` sits at vss, MCL and MCT are off with their gates at least 0.4 V below both
  ends, so nothing loads ``leak`` in normal operation. A supply dip pushes ``start`` below vss and the next rise lifts
  it again.
- The replica runs all the time. It draws nothing at 27 C and 1.3 uA (ss_hot) to 7.6 uA (ff_hot) at 125 C, and after
  a supply dip ``lrep`` is back as soon as ``vcore`` is.
- Below 0 C nothing discharges the base of QRG, so charge that the supply ramp couples into it would turn QRG on and
  lift ``lrep`` to the cold VBE of a microampere. CRM (0.15 pF from ``vdd`` to the mirror gate) keeps the first mirror
  off while the supply ramps, and CRB (0.2 pF on the base of QRG) takes up what the wiring couples in.

The clamp block is listed ahead of the pair array in the sheet, which made the ss_cold operating point converge before
the shunt option was added (see the design failures).

The earlier clamps took their level from the divider alone, last as MCL and MCL2 splitting the 60 mV between
``rb_10`` and ``rb_9``. That level cannot follow the bipolar corner, and it moves with the untrimmed ``vcore``, which
is 2% low with wcs passives. The table gives the operating point of ``leak`` and the level at which each clamp holds
it, from operating points of the extracted core at 125 C with ``start`` held at vdd (a scratch copy of the ``startup``
deck on each circuit, each corner at its own supply). The corner names are those of
``benches/crossings/crossings.toml``.

======================= ====== ====== ====== ============= ============= ============= =============
``leak`` at 125 C (V)   tt     ff_hot ss_hot ff_reswcs_hot ss_hbtbcs_hot ss_resbcs_hot ff_hbtwcs_hot
======================= ====== ====== ====== ============= ============= ============= =============
Operating point         0.4353 0.4510 0.4234 0.4509        0.4497        0.4235        0.4238
Two-tap clamp (fb8310d) 0.4441 0.4460 0.4445 0.4368        0.4368        0.4536        0.4538
Replica clamp           0.4330 0.4563 0.4131 0.4485        0.4445        0.4208        0.4218
======================= ====== ====== ====== ============= ============= ============= =============

The replica misses by at most 10.4 mV (ss_hot, on the wcs side, where Icomp is smallest), against 30 mV for the taps.
What is left comes from the tap, which moves with the passives, and from the current gain, which moves a little more
over the hbt corners than the base current of Qgain does.

settle_supply on both circuits, from ``signoff sim benches/crossings/crossings.toml startup --corner C --at
range=0,1`` (R0 code 2, extracted core, the worse range), on commit fb8310d before and on this circuit after:

====================== ======================================= =========== ==========
Corner                 Models and supply                       Before (us) After (us)
====================== ======================================= =========== ==========
``tt``                 3.3 V, 27 C                             64.65       64.24
``ss_cold``            3.0 V, -40 C                            89.48       89.05
``ff_hot``             3.6 V, 125 C                            42.99       40.03
``ss_hot``             3.0 V, 125 C                            86.55       74.48
``ff_low_hot``         ff, bcs, 3.0 V, 125 C                   50.69       47.26
``ff_reswcs_hot``      ff, wcs passives, bcs hbt, 3.6 V, 125 C 111.4       55.45
``ff_reswcs_low_hot``  the same at 3.0 V                       95.07       69.05
``ss_resbcs_hot``      ss, bcs passives, wcs hbt, 3.0 V, 125 C 63.54       55.3
``ss_resbcs_high_hot`` the same at 3.6 V                       56.35       46.52
``ss_hbtbcs_hot``      ss, wcs passives, bcs hbt, 3.6 V, 125 C 124.6       57.68
``ss_hbtbcs_low_hot``  the same at 3.0 V                       121.3       82.21
``ff_hbtwcs_hot``      ff, bcs passives, wcs hbt, 3.6 V, 125 C 51.96       43.99
====================== ======================================= =========== ==========

The crossing ``ff_reswcs_hot`` is a row of its own (settle_supply_reswcs_hot) in ``signoff/viogap_crossings.toml``,
which CI runs. The dip bench (supply to 1.5 V for 20 us, 1.2 V range, ``signoff sim signoff/viogap.toml dip``)
settles in 31.9, 55.4, 12.4 and 28.7 us at tt, ss_cold, ff_hot and ss_hot, against 32.0, 55.4, 12.4 and 62.9 us
before.

Sizes
-----

============================== =============================================== =============================================
Device                         Size                                            Reason
============================== =============================================== =============================================
Q1, Q2                         40 and 320 npn13G2, Nx=1                        10% area sigma per instance
Unit U                         rhigh 4.5 x 8.66 um, 2.7 kOhm                   R2, R0, fixed R1 and the matched R1 segments
R2                             two strings of 8 U in parallel (4 U)            5 uA a side at 27 C, 16 units for flicker
Trim unit T                    rhigh 4.5 x 1.135 um, 385 Ohm                   R1 LSB is 2 T in parallel (0.191% of vcore)
R1                             3 U + 6 T fixed, binary 1..16 LSB, 2 U or       code 16 nominal, 16 codes down cover 3 sigma
                               6 U matched to R0                               and the highest crossing
R0                             4 U fixed + 4 U (bit 1) + 2 U (bit 0)           21.6 kOhm at code 2, 25% a step,
                                                                               149 mV on ``r0`` at code 0, 125 C
Divider                        3 x 0.977 D over 17 D, D = rhigh 4.5 x 38.9 um  ratio 0.172, flattest output on 1.200 V at tt
Qleak                          96 npn13G2, Nx=10                               2.3 nA at 125 C into Qgain
Qgain                          npn13G2, Nx=10                                  base flicker (CR1), kit limit Nx 10
MGC                            NMOS 10/1 um, 2 fingers                         VCB of Qgain near 0 V (DR7)
Fold                           PMOS 4/4 um six times, against 3.75/4 um once;  6.4:1, sink in weak inversion
                               NMOS 40/4 um
Leak clamp                     MCL 2/2 um, MCT 0.45/100 um, CT 5 pF,           holds ``leak`` on ``lrep``, releases it 20 us
                               MTD 0.45/20 um                                  after ``vcore`` is up, on any ramp
Clamp replica                  QRT Nx=2, QRG and QRD Nx=10, mirrors 4:1 and    ``lrep`` within 11 mV of ``leak`` at every
                               5:1.8, cascodes 2/1 and 4/1 um, CRM 0.15 pF,    corner at 125 C, nothing drawn at 27 C
                               CRB 0.2 pF
R1 switches                    242 to 3872 um, L 0.45 um, 22 um fingers        Ron under 1% of the segment at ff_hot
R0 switches                    132 and 264 um, L 0.45 um                       same rule
Matched R1 switches            198 and 396 um, L 0.45 um                       same rule, sources up to 0.6 V
Trim inverters                 NMOS 0.45/40 um, PMOS 1/10 um                   nA at mid-rail pins, PMOS follows the rail
Gate rail stack                PMOS and NMOS diodes 3/5 um                     2.0 to 2.1 V, headroom at 3.0 V and 125 C
Gate rail capacitor            cap_cmim 26 x 26 um (1.0 pF)                    beside the switch gates
Pulls                          NMOS and PMOS 0.45/100 um                       0.29 and 0.21 uA driven against at tt, 3.3 V,
                                                                               27 C, 0.51 and 0.34 uA at ff, 3.6 V, -40 C
Mirror                         PMOS 40/32 um, cascodes 10/2 um                 5 uA a side, overdrive near 0.45 V, flicker
Collector cascodes             MC1, MC2 NMOS 10/1 um                           Q1 and Q2 VCE under 1.2 V
Follower                       QF1 npn13G2, Nx=10                              base flicker, drives the divider
Follower cascode               MF1C NMOS 20/1 um, 2 fingers                    QF1 VCE under 1.2 V at 3.6 V
Compensation                   cap_cmim 116 x 116 um on nodec (20 pF)          dominant pole at node C
Filter capacitors              cap_cmim on ib_loop, vpc, vcn, vbn              outside the core loop
============================== =============================================== =============================================

A switch shorts its segment when its bit is 0, so code 16 (``trim_r1_4`` high) leaves only the 16 LSB segment in the
string. Each R0 bit also drives a second inverter, whose output shorts the matched R1 segment while the bit is 1.

Trim switch drive
-----------------

The inverters that drive the switch gates run from a rail of their own, ``ib_trim``, not from vdd. A closed switch's
on-resistance moves with its gate drive, so with the gates on vdd every closed switch turned supply ripple into a
change of the R1 string, and ``vcore`` moved by about 1 mV per volt (``psrr`` 54.3 dB at 1 kHz at tt). The bias
sources 2 uA into ``ib_trim`` through two PMOS self-cascodes, and a PMOS and an NMOS diode (both 3/5 um) with a
1.0 pF capacitor set the rail at 2.0 to 2.1 V. That leaves the rail source its headroom at 3.0 V and 125 C (LR1), and
the switches are sized for the lower gate drive.

The inverters have a 0.45/40 um NMOS and a 1/10 um PMOS, and the PMOS devices sit in a well on the rail. A pin driven
to vdd turns its PMOS off (gate 0.5 to 0.8 V above the rail). A pin at vdd/2 leaves the PMOS near its threshold, so
the inverter output is low, the bit reads 1, and the rail loses nanoamperes. The weak pulls are unchanged, so an open
pin still reads the nominal code.

The rail and the switch gates must be up before the leak clamp lets go (now 57 us after the ramp at ff_hot). A
first cut with 1 uA, a 3.7 pF capacitor and 0.45/40 um PMOS devices closed the largest switch only 40 to 50 us after
the ramp, and ``vcore`` was still falling when the clamp released ``leak``. The bootstrap then dragged ``leak`` low
and settle_supply at ff_hot rose from 72.0 to 83.5 us. With 2 uA, about 1 pF and the 1/10 um PMOS it is back at 72.5 us.

=============================================== =========== =========== =========== ===========
Gate rail                                       tt          ss_cold     ff_hot      ss_hot
=============================================== =========== =========== =========== ===========
``ib_trim`` at the operating point (V)          2.000       2.061       1.995       2.084
Rail at 90%, from the start of the ramp (us)    23.2        28.5        20.0        24.7
Charging, 20% to 80% of the rail (us/V)         8.1         10.0        6.1         7.5
settle_supply, 1.2 V range (us)                 38.8        76.2        51.7        40.1
psrr at 1 kHz, 2.4 V range (dB)                 72.2        60.0        82.9        72.1
=============================================== =========== =========== =========== ===========

The psrr and settle_supply lines are the ``psrr`` and ``startup`` benches at four corners. The others come from a
scratch copy of the ``startup`` deck (10 us ramp, 1.2 V range, 100 pF) with ``ib_trim`` saved, run once a corner on
the netlists before the fold output was narrowed, which leaves the rail as it was. The clamp now lets go later than in
that run: ``start`` falls below 1 V at 71, 94, 57 and 88 us at tt, ss_cold, ff_hot and ss_hot (the same scratch deck
on the replica clamp).
The R1 switches grew with the finer step (242 to 3872 um) and now load the 2 uA rail with their gates, so it charges
at 6 to 10 us per volt and reaches 90% 20 to 29 us after the ramp starts. At every corner that is before ``vref``
first enters its 0.1% band and well before the leak clamp lets go.

The larger mirror costs settling at ss_cold. With MM1 and MM2 put back to 20u/16u in the same scratch deck,
settle_supply at ss_cold is 43.9 us in place of 76.1 us. With the 40u/32u mirror ``vref`` waits near 0.75 V from
13 to 40 us before the loop takes over. The only difference between the two runs is the gate area on ``m1``. The
row (100 us) holds, and the noise row does not allow the smaller mirror (see the noise notes above).

The switch on-resistance also enters the box TC, because its positive TC offsets part of the residual curvature. The
1.75 times wider switches took ``tc`` at tt from 7.6 to 11.2 ppm/C (scratch copies of ``tc`` on the rail, 13.5 ppm/C
at 3.5 times). Icomp was sized with the narrower switches.

Pins open and at half supply
----------------------------

``make pins`` powers the whole circuit up at tt (3.3 V, 27 C, 100 pF) with one pin, every pin or no pin at vdd/2
through 1 kOhm, the others at their nominal level, and reads the supply current and ``vref`` over the last 50 us of a
400 us run. A pin at vdd/2 reads as 1 on every input. With the inverters on vdd this cost about 72 uA a pin and 569 uA
with every pin at mid-rail. The weak inverters on the rail have closed that (DR12).

A pin driven against its pull through 1 kOhm draws the pull's current. The five series 0.45/100 um devices conduct
more when cold and fast (operating points of the whole circuit with ``range`` and ``trim_r1_3`` driven to vdd and
``trim_r1_4`` to vss, a scratch deck on the circuit of this change):

=========================== ================= ================= ================= =================
Pin against its pull (uA)   tt, 3.3 V, 27 C   tt, 3.6 V, -40 C  ss, 3.6 V, -40 C  ff, 3.6 V, -40 C
=========================== ================= ================= ================= =================
``range`` (pull-down)       0.33              0.51              0.45              0.58
trim pin with a pull-down   0.29              0.45              0.39              0.51
trim pin with a pull-up     0.21              0.31              0.29              0.34
=========================== ================= ================= ================= =================

==================== ========= ========= =================================================
Pin at vdd/2         Idd (uA)  vref (V)  Reads
==================== ========= ========= =================================================
none, all driven     61.9      1.2031    nominal codes, 1.2 V range (the same as all open)
range                63.4      2.4061    2.4 V range
trim_r1_4            62.1      1.2031    1, its nominal value
trim_r1_3            62.0      1.2283    1, R1 code 24
trim_r1_2            61.9      1.2157    1, R1 code 20
trim_r1_1            61.9      1.2094    1, R1 code 18
trim_r1_0            61.9      1.2062    1, R1 code 17
trim_r0_1            62.1      1.2031    1, its nominal value
trim_r0_0            61.9      1.2030    1, R0 code 3
every pin            64.0      2.5004    R1 code 31, R0 code 3, 2.4 V range
every pin open       61.9      1.2031    nominal codes, 1.2 V range
==================== ========= ========= =================================================

The first row is ``supply`` at tt (61.9 uA). The highest ``vref`` during the power-up stays close to its final
value in every case (0.34% at most, with every pin open).

Results at tt
-------------

The figures below come from the block benches with an ideal bias sink, before the mirror and the node C capacitor
grew for noise and for the whole-circuit loop margin (see the design failures). The whole-circuit figures at every
corner are in the README table.

================================ ================ ===============================================
Figure                           Value            Run
================================ ================ ===============================================
vcore, 27 C                      1.2022 V         core_dc.sp, tt, 3.3 V, transient from 0 V
vcore at -40, 27 and 125 C       1.2024, 1.2022,  core_dc.sp, tt, 3.3 V
                                 1.2046 V
Box TC, 5 temperatures           11.8 ppm/C       core_dc.sp, tt, untrimmed code 16
Largest npn VCE, 3.6 V, 125 C    0.94 V           core_dc.sp
Supply current, 27 C             28.2 uA          scratch transient, tt, 3.3 V, without the bias
vcore, ss_cold 3.0 V -40 C       1.2038 V         scratch transient, nominal codes
vcore, ff_hot 3.6 V 125 C        1.2086 V         scratch transient, nominal codes
================================ ================ ===============================================

At 3.3 V the node voltages from the same transients are:

================== =========== =========== ===========
Node               -40 C       27 C        125 C
================== =========== =========== ===========
nodec              2.44 V      2.14 V      1.69 V
Q1 collector       1.45 V      1.31 V      1.00 V
Q1 emitter         0.32 V      0.41 V      0.56 V
mirror diode m1    2.18 V      2.09 V      1.89 V
================== =========== =========== ===========

These figures predate the compensation re-sizing. With the matched R1 segments one R0 step moves ``vref`` at 27 C by
about 0.07 mV.

Not run
-------

The benches at the three corners run in CI, the crossings, mismatch, pins, tc codes and Icomp lag as make targets
(``doc/sweeps.rst``). Not run on this core:

- The clamp release time as a printed figure of a committed bench. The times in the trim notes come from a scratch
  copy of the ``startup`` deck, and the code 3 bench prints ``start`` only in its waveform file.
- A supply dip with R0 code 3 at ff_hot. The timer is reset by a dip only in part (to one junction drop above 0 V);
  the dip bench in CI runs R0 code 2 at the three corners and prints the settling and the peak.
- The supply current of core and loop alone. The follower carries the divider current, which is 5 uA at tt and
  rises to 9 uA at ff_hot with the bcs resistors. That is a budget note, not a run.
