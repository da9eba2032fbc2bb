viogap datasheet
================

viogap is a curvature-compensated bandgap reference for IHP SG13G2. It runs from one 3.0 to 3.6 V supply and drives
a buffered 1.2 V or 2.4 V on ``vref`` into 10 to 100 pF, for the ADC and the sensor bias of a sensor-interface chip.
The core is an op-amp-free Brokaw cell (40 Q1 and 320 Q2 npn13G2 units in a common centroid) whose hot-end curvature
is cancelled by a beta-multiplied collector-base leakage (Icomp). R1 and R0 are trimmed from static pins, and a
two-stage Miller buffer with an rppd ladder sets gain 1 or 2 from the range pin. There is no clock and no digital
logic.

Block diagram
-------------

::

     vdd ──┬───────────────┬──────────────────────────────┬───────────────────┐
           │               │                              │                   │
      ┌────┴─────┐   ┌─────┴──────────────┐   ┌───────────┴─────────┐  ┌──────┴───────┐
      │ bias     │──>│ loop               │   │ core (drawn)        │  │ buffer       │
      │ self-    │   │ PMOS mirror, NMOS  │<─>│ Q1 40, Q2 320       │  │ 2-stage      │──> vref
      │ cascode  │   │ cascodes, npn      │   │ Qleak 96, Qgain,    │  │ Miller,      │    10-100 pF
      └──┬────┬──┘   │ follower, filter   │   │ fold, leak clamp,   │  │ rppd ladder  │
      ┌──┴──┐ │      │ capacitors         │   │ R2, R1, R0, divider │  └──────┬───────┘
      │start│─┼─────>│        nodec       │   └──────────┬──────────┘         │
      │ -up │ │      └─────────┬──────────┘       ┌──────┴──────┐             │
      └─────┘ │                └──── vcore 1.2 V ─┤ trim        ├─────────────┘
              └── ib_trim (gate rail) ───────────>│ R1 5 bits,  │        range ──> buffer
              trim_r1[4:0], trim_r0[1:0] ────────>│ R0 2 bits   │
                                                  └─────────────┘

The base voltage of the pair is VBE1 + 2 (R0 + R1) / R2 VT ln 8 - Icomp R0, and the follower output ``vcore``
carries it to 1.200 V through the divider on the bases. The buffer repeats ``vcore`` at gain 1 or 2.

Pins
----

======================== ========= ============= ====================================================================
Pin                      Direction Level         Function
======================== ========= ============= ====================================================================
vdd                      supply    3.0 to 3.6 V  only supply
vss                      ground    0 V           ground and substrate
vref                     output    1.2 or 2.4 V  buffered reference, 10 to 100 pF, no DC load
range                    input     CMOS to vdd   0 selects 1.2 V, 1 selects 2.4 V
trim_r1_4 .. trim_r1_0   input     CMOS to vdd   R1 code, offset binary, nominal 16 (linear term)
trim_r0_1, trim_r0_0     input     CMOS to vdd   R0 code, nominal 2 (curvature term)
======================== ========= ============= ====================================================================

The inputs are static and should be driven. Weak pulls (about 0.3 uA against a driver at tt, 3.3 V and 27 C, up to
0.58 uA at ff, 3.6 V and -40 C) make an open pin read its nominal code and the 1.2 V range, and a pin held at vdd/2
reads as 1. In SPICE the subcircuit is ``viogap vdd vss vref range trim_r1_4 trim_r1_3 trim_r1_2 trim_r1_1 trim_r1_0
trim_r0_1 trim_r0_0``.

Operating conditions
--------------------

==================================== ============================================================================
Condition                            Range
==================================== ============================================================================
Supply vdd                           3.0 to 3.6 V
Junction temperature                 -40 to 125 C
Load on vref                         10 to 100 pF, no DC load
Input drive                          through 1 kOhm or less, 100 ns edges
==================================== ============================================================================

Every figure in the tables is simulated at four corners:

- tt: typical models, 3.3 V, 27 C.
- ss_cold: ss MOS, resistors, capacitors and bipolars wcs, 3.0 V, -40 C.
- ff_hot: ff MOS, resistors, capacitors and bipolars bcs, 3.6 V, 125 C.
- ss_hot: ss MOS, resistors, capacitors and bipolars wcs, 3.0 V, 125 C.

A row's conditions may set temperature or supply inside the row (the headroom rows run at 3.6 V and 125 C with each
corner's models, and the tc row sweeps -40 to 125 C).

Electrical characteristics
--------------------------

The tables are generated from the ``spec/values.csv`` and ``report.json`` of one whole sign-off run (``signoff run
signoff/viogap.toml`` in a clean clone). Min and max are taken over the corners and the row's settings, and typ is
the value at tt that lies nearest the limit. Where a row runs at tt alone, all three are that corner's figures. The
source of every figure is the whole circuit with the drawn core simulated from its Magic extraction (capacitance
only) and the other blocks from their schematics, which the source column calls "extracted core". The two rows of
the ``model`` bench (model_agreement and tc_trimmed) come from the real-number model, fitted at each corner on that
same netlist, and say so.

.. include:: datasheet_table.inc

Typical curves
--------------

Every curve is drawn by ``doc/plots.py`` from the runs that ``make datasheet`` makes with ``signoff sim`` under
``build/datasheet``. The footer of each picture names its run and commit, the extracted core with the other blocks as
schematics. The curves below were drawn at tt, ss_cold and ff_hot on the circuit of the first sign-off, before the
quieter core, the new divider and R1 step, the new start-up and the filtered bias lines, and have not been redrawn
for this circuit. Where a curve and the tables differ, the tables hold.

.. figure:: plots/vref_temperature.png

   ``vref`` on the 1.2 V range against temperature at each corner, with R1 trimmed for 1.200 V at 27 C and R0 code 2,
   with Icomp (solid) and with the Icomp sink cut to 0.1% in a copy of the netlist (dashed). Compensation bench,
   ``signoff sim signoff/viogap.toml compensation --corner tt,ss_cold,ff_hot``.

Icomp is sized for the typical corner. It removes most of the hot-end rise at tt and over-corrects at ff_hot, where
the bipolar corner raises Qgain's gain about 1.9 times and the curve without Icomp is already the flattest.

.. figure:: plots/psrr.png

   Supply rejection at ``vref`` against frequency on both ranges at each corner, from a 1 V AC source on vdd at the
   operating point. PSRR bench, ``signoff sim signoff/viogap.toml psrr noise --corner tt,ss_cold,ff_hot --at
   range=0,1``.

.. figure:: plots/noise.png

   Output noise density at ``vref`` against frequency on both ranges at each corner, from ``.noise``. Noise bench, same
   run as the supply rejection.

.. figure:: plots/startup.png

   ``vref`` after a 10 us supply ramp from 0 V at each corner, 1.2 V range (left) and 2.4 V range (right), 100 pF.
   Start-up bench, ``signoff sim signoff/viogap.toml startup --corner tt,ss_cold,ff_hot --at range=0,1``.

.. figure:: plots/range_step.png

   ``vref`` as the range pin rises at 50 us and falls at 150 us (1 kOhm, 100 ns edges) into 10 pF and 100 pF at tt.
   Range-step bench, ``signoff sim signoff/viogap.toml range_step --corner tt --at cload=10p,100p``.

Trim
----

R1 has five binary segments and sets the level and the linear term, and R0 has two that scale Icomp R0, the
curvature term. Each R0 bit switches a matched R1 segment the other way, so the R0 pins leave the level at 27 C almost
unchanged. Production trim sets R1 at two temperatures for the target output and then R0 by the curvature left after
the best straight line at four temperatures, repeating until the codes stop changing.
On the real-number model (``model`` bench, CI run of commit 7e8049a) the trim settles in one pass at R1 16 and R0 2
at tt, with a box TC of 2.37 ppm/C after trim. At ss_cold, ff_hot and ss_hot it gives 4.14, 1.32 and 4.14 ppm/C. The
R1 step is 0.191% of ``vref`` (2.29 mV at tt), and the codes reach 3.06% down and 2.87% up from code 16. The model
agrees with the transistors within 0.36 mV at every corner (``doc/design/model.rst``).

.. figure:: plots/codes.png

   ``vref`` at 27 C and tt on the 1.2 V range against the R1 code at R0 code 2 (left) and against the R0 code at R1
   code 16 (right), each the mean of the last 20 us of a 300 us power-up. Codes benches, ``signoff sim
   signoff/viogap.toml codes_r1 codes_r0 --corner tt``.

In that run (extracted core, commit 0a12b78) the R1 codes span 1.1528 to 1.2503 V, -3.9% to +4.2% of 1.2 V, with a
mean step of 3.15 mV (``r1_step_mv``), and the four R0 codes move the 27 C output by 0.12 mV in all (``r0_span_mv``). That run predates the finer
R1 step of this circuit, which is 2.29 mV at tt.

.. figure:: plots/mismatch.png

   Untrimmed ``vref`` on the 1.2 V range at tt after power-up, 200 fixed-seed mismatch samples of every kit device.
   ``make mismatch`` (``signoff sim signoff/viogap.toml mismatch --samples 200``). The sign-off row takes its sigma from
   50 samples.

Layout
------

The core (pair array with its dummy ring, Qleak units, Qgain, the fold and the clamp, R2, R1, R0 and the divider) is
drawn in Magic by ``layout/core_plan.py`` and simulated from its extraction in every run above. The other blocks are
simulated from their schematics.

.. figure:: ../layout/viogap_core.png

   The drawn core, from ``make layout-picture``.
