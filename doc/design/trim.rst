Production trim
===============

The production trim sets the two trim codes of a die from what a tester sees, the output at a few test
temperatures. R1 sets the level and, because it scales the PTAT term, the slope. R0 scales Icomp R0 and with it the
hot-end curvature, and leaves the PTAT term alone because each R0 bit switches a matched R1 segment the other way
(review finding CR4). The trim is run on the real-number model by the testbench ``model/trim_tb.sv`` in Icarus, and
``model/trim.py`` compiles and runs it for one corner's parameter file.

Range and step
--------------

The R1 range must cover what a die can bring to the tester and no more, because every extra step of range costs
resolution, and the resolution is what the trimmed TC is left with. We take the spread from two runs:

- ``make mismatch`` gives an output sigma of 4.76 mV over 200 samples at tt, so plus and minus three sigma is
  14.3 mV, 1.19% of 1.2 V.
- The crossing runs of ``make crossings`` (default codes, the sweep notes) put the output between -0.97% and +1.87%
  of its target, with passives against transistors.

Together the untrimmed output lies between -2.16% and +3.06%, so the trim must lower it by up to 3.06% and raise it
by up to 2.16%. R1's least step is 0.191% of ``vref`` (two trim units T in parallel), and the 16 codes below the
nominal code 16 lower the output by 16 x 0.191% = 3.06%. The 15 codes above it raise it by 2.87%, 0.7% more than
needed, because an offset-binary code puts the nominal value in the middle of its range. The step measured
by the ``tc`` bench's code search at tt is 2.29 mV (codes 8 to 16), 0.191% of 1.2 V.

The crossings were rerun on the repaired circuit (commit 26e0eb8, the sweep notes) and give -1.22% and +1.67%. With
three sigma the untrimmed output then lies between -2.41% and +2.86%, inside the 2.87% and 3.06% that the codes
reach.

The divider (three top units of 0.977 D over 17 D) is set so that R1 code 16 with R0 code 2 gives both 1.200 V at
27 C and the flattest output at tt. The trim that holds 1.200 V then also removes the slope, and the trimmed TC is
set by the curvature and by half a step of slope at most.

Flow
----

Every die starts at the nominal codes, R1 16 and R0 2, on the 1.2 V range at 3.3 V. A pass has two steps:

- R1 is walked one code at a time from its present value towards the target, the mean of ``vref`` at 27 C and 85 C
  equal to 1.200 V, and stops at the first step that does not bring the mean closer. It then lies within half a step
  of the target.
- R0 is tried at all four codes with R1 held. At each code ``vref`` is measured at -40, 27, 85 and 125 C, the
  least-squares straight line through the four points is removed, and the peak-to-peak residual is the curvature.
  The code with the least curvature is kept.

Passes repeat until one leaves both codes as they were. Icomp R0 adds a little level at 27 C and 85 C, so a new R0
code can move R1 by a step. A die whose codes move in the first pass takes at least two.

We choose R0 by the curvature and not by the level or the box TC of the four points. R0 barely moves the level
(0.2 mV over its four codes at 27 C), and a slope that R0 leaves is R1's to remove, so a choice by level never moves
R0 and a choice by box TC picks the code with the least tilt instead of the flattest curve.

=========================== ======================== =============================================
Setting                     Value                    Reason
=========================== ======================== =============================================
R1 temperatures             27 C, 85 C               room and hot insertion, mean to 1.200 V
R0 temperatures             -40, 27, 85, 125 C       both ends of the range and the two R1 points
Supply, range               3.3 V, 1.2 V             tester conditions
Pass limit                  6                        a die that settles takes two or three
Wait per point              one time step            the model is static
Fine sweep                  -40 to 125 C in 1 C      box TC of the trimmed die
=========================== ======================== =============================================

The testbench fails (``$fatal``, non-zero exit) on any of these:

- an unknown trim code, before it is driven or at the model's input;
- ``vref`` NaN or infinite at any point;
- a code outside 0 to 31 or 0 to 3;
- a die whose settled R1 walk still wants a step beyond either end of the range;
- an R1 walk that stops more than half a step from the target, which means R1 is not monotonic;
- codes still moving after six passes;
- a case that misses its expected outcome (below).

A walk that reaches the end of the R1 range in an early pass is held there, because the next R0 code can bring the
die back in range. Only the settled codes count.

Cases
-----

Each case is a die made from the corner's parameter file with the model's own die parameters (``DIE_PTAT_PCT`` and
``DIE_ICOMP_PCT``). Because R1 scales the PTAT term, a low PTAT gain moves R1 further than a high one of the same
size. A gain 7% high takes about 14 codes off R1 and one 6% low adds about 13, with R1's step at 0.475% of R0 + R1.
Icomp three times or a third of its value sends R0 to its ends at every corner, since the kit's bipolar corners
scale Icomp by 0.55 to 1.86 only.

=========== ================================ ========================================================
Case        Die                              Expected outcome
=========== ================================ ========================================================
nominal     the corner's own die             box TC at most 40 ppm/C, printed as ``tc_trimmed_ppm``
bcs         the nominal die at ff_hot        R0 leaves code 2 and is the flattest code by the sweep
r1_low      PTAT +7%, Icomp x3               R1 0 to 4, R0 0
r1_high     PTAT -6%, Icomp x1/3             R1 27 to 31, R0 3
=========== ================================ ========================================================

The bcs case runs only with the ff_hot parameter file, where the hbt corner is bcs and Icomp is 1.86 times its
typical value, so the best R0 code is below 2. The flattest code by the fine sweep is worked out after the trim
for this check only. The trim itself never reads it.

The bench prints the nominal die's ``tc_trimmed_ppm``, ``r1_code``, ``r0_code`` and ``passes``, and the codes and
passes of the end dice, as ``name = number`` lines, with one line per case and one per pass beside them.

Running it
----------

::

    python3 model/trim.py --params build/.../viogap_params.svh --corner tt [--out DIR]

The corner defaults to ``SIGNOFF_CORNER``, so the model bench needs only ``--params``. The script copies the parameter
file into the run folder as ``viogap_params.svh``, compiles ``model/viogap.sv`` and the testbench with
``iverilog -g2012 -Wall``, runs ``vvp`` and prints the figures again. It fails on a compile error or warning, a
non-zero exit of ``vvp``, a missing or repeated figure and any output line that is neither a figure nor a pass or
passed case line. ``--model`` and ``--bench`` take other files in place of the two sources, for the tests.

Neither the testbench nor the model declares a time unit. Icarus warns when only some files declare one, and that
warning fails the run, so a time unit added to one file must be added to the other as well.

Results
-------

The model bench runs the trim at the end of each corner. The figures below are from
``signoff sim signoff/viogap.toml model --corner CORNER -j 1``, one corner at a time, with the model fitted on the
extracted core of the present divider, R1 step and fold (agree_mv 0.265, 0.361, 0.158 and 0.361 mV at tt, ss_cold,
ff_hot and ss_hot). The trim itself takes under a second. The last column is the least box TC found by a fine sweep of the
same fitted model (-40 to 125 C in 1 C) over R1 codes 10 to 21 and every R0 code, a scratch testbench run for
comparison only.

=========== ===== ===== ====== ============= ========== ========== ======================================
Corner      R1    R0    Passes tc_trimmed    r1_low     r1_high    Least box TC of any codes
                               (ppm/C)
=========== ===== ===== ====== ============= ========== ========== ======================================
tt          16    2     1      2.31          2, R0 0    29, R0 3   2.31 ppm/C, the trimmed codes (1.2003 V)
ss_cold     15    3     2      4.04          1, R0 0    29, R0 3   4.04 ppm/C, the trimmed codes
ff_hot      14    0     2      1.00          1, R0 0    27, R0 3   1.00 ppm/C, the trimmed codes
ss_hot      15    3     2      4.04          1, R0 0    29, R0 3   4.04 ppm/C, the trimmed codes
=========== ===== ===== ====== ============= ========== ========== ======================================

Every case passes at every corner, and at ff_hot the bcs die leaves R0 code 2 for code 0, the flattest by the
sweep. The model sweeps temperature itself, so ss_hot repeats ss_cold. At tt the trim lands on the nominal codes in
one pass, because the divider puts the flattest output on 1.200 V there: R1 codes 15 and 17 give 4.56 and
8.85 ppm/C with R0 code 2 in the same sweep. The stretch row tc_trimmed (at most 10 ppm/C at tt) is met with
2.31 ppm/C, against 11.35 ppm/C with the coarser step of 0.65% of R0 + R1 and the previous divider, where the flattest
output lay one step above 1.200 V.

Both end dice stay inside the range at every corner. At ff_hot the high die lands on code 27, the lowest its case
accepts, because the output at R1 code 16 is already 1.2040 V there (same sweep), so every die at that corner lands
about two codes lower than at tt.

Stand-in models
---------------

The tests run the trim on two stand-in models, both in ``tests/cases``. The first is a parabola in temperature whose
flattest R0 code and R1 target are set by its parameter file. The second follows the core equation, VBE1 with its
VT ln T bow, a PTAT term scaled by R1 and an Icomp R0 that grows 2 times every 10 C, with Icomp R0 at 125 C set so
that code 2 is the flattest at tt (3.5 mV) or 1.86 times that as a bcs die. It is flattest one R1 step above the
target, as the model was with the previous divider, so the tests keep a die whose level and flatness disagree. ``make test`` runs every row below through ``trim.py``:

=================================== ========== ========== ======== ==========================================
Stand-in die                        R1         R0         Passes   Outcome
=================================== ========== ========== ======== ==========================================
parabola, known codes R1 15, R0 1   15         1          3        box TC 0.000 ppm/C, exact codes
parabola, R0 1 flattest but tilted  16         1          3        box TC 33.29 ppm/C, code 3 would tilt less
parabola, known codes at ff_hot     15         1          3        bcs case passes, R0 left code 2
parabola on 16 and 2 at ff_hot      16         2          1        bcs case fails, as it must
core equation, tt                   15         2          2        box TC 12.37 ppm/C, end dice at 1 and 28
core equation, bcs die at ff_hot    15         0          2        bcs case passes
codes that flip on every pass       10 / 20    3 / 0      6        fails on the pass limit
die that needs R1 code 36           31         2          2        fails, R1 code 32 outside 0 to 31
NaN below -20 C                     16                             fails at the first R0 point at -40 C
R0 code never set (planted bug)                                    fails, unknown trim code
missing or garbled parameter file                                  fails before the bench runs
=================================== ========== ========== ======== ==========================================
