Design review
=============

The plan, the first circuit, the re-planned compensation and the signed-off circuit were each reviewed by readers
who had no part in them, and a reading of the plan added case R1. The tables keep every failing case, how the design
answers it, and the test or run in this repository that covers it. Row figures in the first three tables are from
the clean ``.ci/run`` of commit 2d05a91 (tt, ss_cold and ff_hot, in that order, extracted core) unless another run is
named. Items still open stand in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run, and result
   * - DR1
     - The kit's rising emission coefficient and rhigh's TC put the zero-TC base voltage near 1.025 V, so a divider
       sized for 1.07 to 1.10 V leaves 150 to 250 ppm/C.
     - blocks tc
     - Divider and R0 + R1 sized from a simulated sweep. The divider is 3 over 17 units (0.176).
     - ``benches/blocks/core_char_vbg.sp`` (tt). Row tc (bench ``tc``), see the README.
   * - DR2
     - One Q1 against eight Q2 gives about 23 mV of output sigma from the 10% per-instance area sigma.
     - blocks sigma
     - Q1 is 40 and Q2 320 unit instances, no m, in common-centroid tiles, drawn with a dummy ring. Ratio resistors
       are 4.5 um wide.
     - ``tests/test_design.py`` counts the units. Row sigma (bench ``mismatch``). ``make mismatch``: sigma 4.76 mV over
       200 samples, 4.60 mV with only Q1 and Q2 mismatched, and 5.06 mV over 200 samples on the present circuit
       (``doc/sweeps.rst``).
   * - DR3
     - With rhigh the residual is concave up, so a sourced Icomp makes the hot end worse, and one leakage device
       gives only microvolts.
     - blocks the technique
     - The residual without Icomp rises at the hot end, so Qgain sinks Icomp from the R0 node. 96 Qleak units
       (Nx=10) in parallel, single beta.
     - Bench ``compensation`` prints the curve with and without Icomp at each corner. ``make tc-codes``: tc at R0
       codes 0, 1 and 3 is 4.5 to 26.9 ppm/C over the three corners (``doc/sweeps.rst``).
   * - DR4
     - gmin across every junction passes more than the leakage below 100 C.
     - blocks tc, model
     - Every sign-off run uses gmin 1e-15 and rshunt 1e13.
     - ``block_core_leak`` (tt): gmin 1e-15 and 1e-17 agree at 125 C, differ by 1.1% at 27 C and by a factor of 10
       at -40 C, where gmin is larger than the leakage. That moves ``vref`` by about 0.3 uV at -40 C, where Icomp is
       negligible, so no figure changes. rshunt takes 0.9% of the leakage at 27 C.
   * - DR5
     - The leakage node charges over hundreds of microseconds at 125 C, so a large Icomp R0 spoils the 0.1% band at
       100 us.
     - blocks settle_supply
     - The bound on Icomp R0 is withdrawn (FC1). The start-up clamp on ``leak`` keeps the small-signal time constant.
     - ``block_core_startup_code3`` (R0 code 3, extracted core, replica clamp): 38.8 us on the 1.2 V range and
       39.4 us on the 2.4 V range at ff_hot. Row settle_supply (R0 code 2) at every corner in CI. ``make icomp-lag``
       (3 ms at 125 C): ``vref`` within 0.1% after 32.3 us, 51 us with a forced 5.2% vcore overshoot.
   * - DR6
     - Icomp carries the shot noise of a picoampere leakage.
     - blocks noise
     - 2.3 nA of leakage behind a 6:1 fold.
     - Row noise at every corner; the noise bench prints the pair's share (CR1).
   * - DR7
     - Qgain's VCB of 0.7 to 0.9 V lets avalanche multiply Icomp at 125 C.
     - blocks tc at ff_hot
     - Qgain's collector sits under a cascode gated from ``vb``, so its VCB is -0.02 V.
     - ``headroom`` prints ``qgain_vcb_v``. ``block_qgain_vcb`` (ff_hot): Qgain's current rises 1.3% from 0 to
       0.3 V and 7.5% at 0.5 V, beyond the 5% asked. Open after three attempts (cascode, larger units, a
       base-emitter diode), each in ``doc/design/core.rst``: the 0.5 V figure is avalanche times a gain of 720.
   * - DR8
     - A filter capacitor on the mirror gate adds a right-half-plane zero and leaves under 23 deg.
     - blocks pm_core
     - No capacitor on the mirror gate. Filter capacitors sit on bias and cascode-gate nodes.
     - Row pm_core with every capacitor in place. Row supply_ringing (bench ``supply_step``, 10 mV with a 1 us
       edge, both ranges): at most one swing about the settled value.
   * - DR9
     - The PSRR split adds in phase to 61.7 dB, short of the 65 dB target.
     - loses margin
     - Rejection from cascodes, loop gain and the trim gate rail (FC7).
     - Row psrr prints ``core_psrr_1k_db`` and ``buffer_psrr_1k_db`` beside the total.
   * - DR10
     - The white floor is 165 nV/rtHz, and narrow rhigh adds about 310 nV/rtHz of flicker noise.
     - blocks noise
     - Ratio resistors 4.5 um wide, mirror 20/16 um.
     - Row noise (bench ``noise``), by block.
   * - DR11
     - At 15 uA the buffer slews and settles in 16 us against 12 us.
     - loses margin
     - 30 uA output stage, 23 pF Miller capacitor with an 18 kOhm nulling resistor.
     - Rows settle_range and pm_buffer at every corner, both directions and both gains.
   * - DR12
     - A pin at mid-rail puts its inverter in shoot-through, and plain pull-downs read R1 code 0.
     - minor
     - Weak pulls read the nominal codes and the 1.2 V range. The range input is a Schmitt trigger and the trim
       inverters are long devices on the gate rail.
     - ``make pins`` (bench ``pins_mid``, tt): 64.0 uA with every pin at vdd/2 (569 uA before the trim inverters
       were made long), 61.9 uA with every pin open, output defined in every case (``doc/sweeps.rst``).
   * - R1
     - A sinking Qgain with its emitter on vss sees the R0 node voltage as its VCE, so it saturates.
     - blocks the technique
     - Qgain collects under an NMOS cascode and a fold sinks one sixth of its current at the R0 node.
     - Row qgain_vce (bench ``headroom``, 3.6 V and 125 C, R0 codes 0 to 3).

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and result
   * - FC1
     - Icomp removed only 2 to 6% of the curvature.
     - blocks the technique
     - Icomp sized with the divider to cancel the hot end at tt with R0 code 2: 148 nA at 125 C, 96 Nx=10 Qleak
       units, Nx=10 Qgain, 6:1 fold, sinking at the R0 node because the residual rises at the hot end.
     - Row curvature_ratio (bench ``compensation``, Icomp cut to 0.1% in the bench's own copy of the netlist),
       at most 0.4 at tt. ss_cold and ff_hot are printed by the stretch row curvature_ratio_corners.
   * - FC2
     - The tc sweep stopped at 122 C and -38 C.
     - blocks tc
     - The sweep walks from 25 C to -40 C and to 125 C in 5 C steps. The measurement refuses a sweep that does not
       reach both ends.
     - Row tc. ``tests/test_measure.py`` (SpanAndPeakTest): a short sweep fails.
   * - FC3
     - vref rose towards the rail at every power-up and after every dip.
     - blocks use
     - The mirror output moved to the Q1 side and an npn emitter follower drives ``vcore``, so the loop starts from
       below. The start-up lifts node C.
     - Rows startup_peak, startup_slow_peak and dip_peak (whole waveform, both ranges, every corner), at most 1.05.
   * - FC4
     - ``leak`` was dragged low by the ``vcore`` overshoot and recharged on picoamperes, so Icomp took 0.45 to 0.6 ms.
     - blocks settle_supply
     - A clamp holds ``leak`` between the divider taps ``rb_10`` and ``rb_9`` (0.443 to 0.445 V) during start-up,
       released by a core-local timer.
     - ``block_core_startup_code3`` prints ``leak`` and Icomp (ff_hot, R0 code 3). ``make icomp-lag``: Icomp
       within 1% 121 us after the ramp at 125 C, ``vref`` within 0.1% after 32.3 us. The clamp also holds on a 1 ms
       ramp (startup_slow).
   * - FC5
     - The sink at ``r0`` left saturation, so Icomp grew 1.6 times from R0 code 0 to 3.
     - loses trim accuracy
     - R0 is a third of the string, so ``r0`` sits at 149 mV at code 0 and 125 C. The sink runs in weak inversion.
     - Row icomp_spread (bench ``compensation``, tt and ff_hot), at most 0.10.
   * - FC6
     - A range pin at mid-supply opened both feedback switches.
     - blocks use
     - The range input is a Schmitt trigger with full-swing complementary gates, so one tap is always closed.
     - Rows range_edge_low and range_edge_high (bench ``range_edge``, 10 us edges both ways, 10 and 100 pF).
       Pins at vdd/2: ``make pins`` (DR12).
   * - FC7
     - A 0.6 V supply step moved vref by 120 to 350 mV.
     - loses use beside switching logic
     - Three paths closed: the loop now starts from below (FC3), the trim switch gates run from a rail of their own
       instead of vdd (their on-resistance followed the supply), and the bias current to the buffer output stage is
       cancelled near 100 kHz.
     - Row psrr_100k (2.4 V range, every corner), at least 40 dB. ``supply_step --at step=0.6`` moves vref by
       13 to 19 mV (loop branch run, before the trim rail).
   * - FC8
     - Icomp's shot noise would use up the noise margin at ff_hot.
     - blocks noise at ff_hot
     - 2.3 nA of leakage behind a 6:1 fold, Qgain Nx=10.
     - Bench ``noise`` prints the pair's share beside the hand figures: 91.5 nV/rtHz at ff_hot against 100.
   * - FC9
     - The loop sheet and Qgain's fold were typed out by a script without size reasons.
     - loses reviewability
     - The loop sheet is drawn by hand with wires, Qgain, the fold and the clamp are hand-written in the core sheet,
       and ``design/gen_loop.py`` is gone. Every sheet has size reasons.
     - Reading the sheets. ``tests/test_design.py`` checks that the generated sheets are current.

Review of the revised compensation
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and result
   * - CR1
     - An Nx=1 Qgain's base flicker would put noise near 324 nV/rtHz at ff_hot.
     - blocks noise at ff_hot
     - Qgain Nx=10.
     - Bench ``noise`` prints Qgain's flicker (51.6 nV/rtHz at ff_hot, hand figure 49.7) and the leakage shot
       noise (52.4, hand figure 50.9) apart.
   * - CR2
     - A 5% ``vcore`` overshoot leaves Icomp at a fifth of its value for 90 us.
     - blocks settle_supply
     - Start-up clamp on ``leak`` (FC4).
     - ``make icomp-lag``: a forced 5.2% ``vcore`` overshoot after the clamp lets go takes ``vref`` 51 us to
       settle at 125 C, a 10% one 85 us. The start-up peak rows keep the overshoot under 2.2%.
   * - CR3
     - The R0 node sat at 27 to 67 mV, so no sink saturated.
     - blocks icomp_spread
     - R0 about a third of R0 + R1 at code 0.
     - Row icomp_spread; ``compensation`` prints ``r0`` at each code.
   * - CR4
     - Each R0 step moved the PTAT term by four R1 LSBs.
     - loses trim range
     - Each R0 bit switches a matched R1 segment the other way. The production trim chooses R0 by the curvature
       left after the best straight line through four temperatures.
     - ``compensation`` prints the 27 C output for R0 codes 0 to 3: within 0.2 mV at every corner. The trim
       testbench on the model (``model/trim.py``) has dice at both ends of the R1 range with R0 codes 0 and 3 and,
       at ff_hot, a bcs die that must leave code 2. ``tests/test_trim.py`` has a stand-in die whose flattest code
       tilts, which a choice by box TC would miss. In the CI run of commit 2d05a91 (``model`` bench) every case
       holds at every corner: the end dice land at R1 1 with R0 0 and R1 29 or 30 with R0 3, and the ff_hot die
       leaves code 2 for code 0.
   * - CR5
     - Hundreds of Nx=1 Qleak units would be needed.
     - minor
     - 96 Nx=10 units.
     - ``block_core_leak`` (23.7 pA a unit at 125 C). The CI time is in the README.

Review of the signed-off circuit
--------------------------------

The circuit that first signed off at tt, ss_cold and ff_hot was run by a reviewer at corners that those three do
not reach, and its documents were read against its netlists. The fourth corner ss_hot (ss, 3.0 V, 125 C, wcs
passives and bipolars) comes from this review. Figures are from the clean ``.ci/run`` named in the README, in the
order tt, ss_cold, ff_hot and ss_hot, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and result
   * - LR1
     - psrr 54.3 dB at ss, 3.0 V, 125 C on the 2.4 V range. The trim gate rail's PMOS kept about 60 mV, so
       ``ib_trim`` followed vdd and moved the R1 switches.
     - fails a locked row
     - The rail stands on 3u/5u diodes at 2.0 to 2.1 V, which leaves its PMOS 0.57 V at ss_hot, and the switches are
       1.8 times wider for the lower gate drive. The cascode gate stacks of the loop are split, so that ``vcn``
       no longer follows the supply at 3.0 V and -40 C.
     - Row psrr at four corners: 83.3, 77.0, 83.4 and 78.0 dB (54.3 dB at ss_hot before). ``make crossings`` runs psrr and noise (``doc/sweeps.rst``).
   * - LR2
     - psrr_100k 27.2 to 30.7 dB at 3.0 V and 125 C, and held at the sign-off corners only through C7's
       cancellation of an estimated 20 fF wire load on the bias mirror gate.
     - loses use beside switching logic
     - C7 is removed. The ib_loop units take their gate through 0.9 MOhm with 5 pF to vss, the buffer's output
       source MPO takes its gate through 1.5 MOhm with 20 pF to vdd, bypassed until a vcore detector trips near
       0.9 V, and node C is 40 pF.
     - Own rows psrr_100k (41.6, 41.0, 41.8 and 41.4 dB) and psrr_100k_low_hot at 3.0 V and 125 C under each corner's models
       (41.1, 41.4, 40.4 and 41.4 dB). Both hold without a cancellation, by 0.4 to 1.8 dB. The 46 dB of the reference
       paper is not reached, and the four attempts are in the bias notes. At the crossing with mos ss and res bcs the
       figure at 3.0 V and 125 C is 38.5 dB (``signoff sim`` of the crossing ``ss_resbcs_hot``, 38.2 dB in
       ``doc/sweeps.rst`` on an earlier circuit), which stays open in ``signoff/pending``.
   * - LR3
     - noise 296 nV/rtHz at ss_hot against 300.
     - loses the noise row
     - Mirror MM1 and MM2 at 40u/32u (four times the area at the same W/L), QF1 Nx=10, R2 as two strings of eight
       units, fold output unit 3.75/4 um.
     - Row noise at four corners: 205.5, 211.0, 213.8 and 246.7 nV/rtHz, at least 18% under 300. The noise bench prints its ten largest contributors, and the
       budget by group at ss_hot is in the core notes.
   * - LR4
     - The trim held 1.200 V one R1 step below the flattest output, so tc_trimmed was 11.35 ppm/C at tt.
     - loses the trimmed TC
     - The divider top is 0.977 D, so the flattest output (R1 code 16, R0 code 2) lands on 1.2003 V at tt. The R1
       step is 0.191% of vref, from three sigma of ``make mismatch`` and the crossing spread (trim notes).
     - Stretch row tc_trimmed on the model: 2.37 ppm/C at tt, 4.14, 1.32 and 4.14 at the other corners. Locked row tc: 2.70, 7.68, 9.34 and 7.68 ppm/C, against 11.14, 11.27 and
       20.96 before.
   * - LR5
     - The model does nothing with vdd and gives its settled vref from time zero.
     - blocks the model's supply and start-up
     - Moved to the model's next work.
     - Open in ``signoff/pending``.
   * - LR5b
     - The model's start-up delay is right only for its fitted ramp, and its PSRR and noise are one figure each.
     - blocks the model's start-up, noise and PSRR
     - Moved to the model's next work.
     - Open in ``signoff/pending``.
   * - LR6
     - A ramp that pauses at 2.5 V parked vref at 0.63 to 0.66 V at ss_cold and settled 62 us after 3.0 V.
     - loses start-up margin
     - The core has a start-up detector of its own (trip 0.54 to 0.84 V) and a PMOS kick of 1.6 to 3.1 uA that
       reaches node C at any supply and holds until the core has gain. MOFF holds the kick off once it lets go.
     - Own rows startup_pause (0 us at every corner), startup_pause_peak (at most 1.025) and startup_pause_level
       (the parked level over its settled value, at least 0.993; 0.531 with the old start-up), both ranges.
   * - LR7
     - A deck with only gmin among the options fails its operating point at ss_cold on the 2.4 V range.
     - blocks integration
     - Moved to the power-down work, which ships the include for integrators.
     - Open in ``signoff/pending``.
   * - LR8
     - The core notes gave the node-C capacitor as 100 pF, a driver and second follower that the netlist lacks and
       MF1C as 4u/1u. The sweep notes claimed rows that their benches did not feed.
     - minor
     - Core, loop and trim notes rewritten from the netlists. The crossings table is rerun whole with psrr and
       noise.
     - Reading of the core, loop and sweep notes against ``design/viogap_core.sch`` and ``design/viogap_loop.sch``.
   * - LR9
     - A restarted tt sweep followed a state 25 to 67 mV low up to 123 C.
     - blocks use if the state is stable
     - It is a solver artefact: a 1 ms transient from it returns. The tc, compensation and model sweeps refuse a
       jump of more than 1000 ppm/C between neighbouring temperatures (the steepest real step is 153 ppm/C).
     - ``make other-state``: within 0.1% of 1.2030 V after 47.9 us at 38 C and 115.8 us at 78 C. Tests of the
       guard in ``tests/test_measure.py`` and ``tests/test_model.py``.
   * - LR10
     - settle_supply 111.4 us with ff MOS, wcs passives and bcs bipolars at 3.6 V and 125 C.
     - fails a crossing
     - The clamp holds ``leak`` on a replica that follows the bipolar corner.
     - Row settle_supply_reswcs_hot (``signoff/viogap_crossings.toml``): 55.5 us.
   * - LR11
     - Line regulation 0.44 mV/V with ff MOS, wcs passives and bcs bipolars at 27 C, as the QF1 cascode gate
       followed vdd.
     - misses a stretch row
     - ``vcf2`` is ``vcore`` plus a PMOS follower's VSG and 0.5 V.
     - Row line_regulation_reswcs: 0.026 mV/V.

Review of the planned range, power-down and drawing work
--------------------------------------------------------

This review was worked by hand on the plan for the fourth corner, the power-down pin, the model's dynamics and the
drawn leaves. Its five faults belong to the power-down work (PR1 to PR4) and the model's next work (PR5). All five
stand open in ``signoff/pending`` until that work lands. The rail charging time that PR3 names is 20.0 to 28.5 us to
90% at the four corners on the finer R1 step (trim notes).
