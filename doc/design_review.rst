Design review
=============

The plan was reviewed before design work by readers who had no part in it, and a second reading of the plan added
case R1. The table keeps every failing case, how the design answers it, and the test or run in this repository that
covers it. Figures come from the clean ``.ci/run`` named in the README unless another run is named. "Open" means the covering run is not built yet, and the item
stands in ``signoff/pending``.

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
     - Divider and R0 + R1 sized from a simulated sweep. The zero-TC base voltage is 1.0212 V at 25 C, the divider
       is 3 over 17 units (0.176).
     - ``benches/blocks/core_char_vbg.sp`` (tt). Row tc (bench ``tc``): 7.1, 11.3 and 7.1 ppm/C at tt, ss_cold and
       ff_hot on the schematics.
   * - DR2
     - One Q1 against eight Q2 gives about 23 mV of output sigma from the 10% per-instance area sigma.
     - blocks sigma
     - Q1 is 40 and Q2 320 unit instances, no m, in common-centroid tile order. Ratio resistors are 4.5 um wide.
     - ``tests/test_design.py`` counts the units. Row sigma (bench ``mismatch``, 50 samples): 5.05 mV. A pair-only
       mismatch run is open.
   * - DR3
     - With rhigh the residual is concave up, so a sourced Icomp makes the hot end worse, and one leakage device
       gives only microvolts.
     - blocks the technique
     - Residual measured (+0.30 mV at -40 C, +1.37 mV at 125 C, tt), so Qgain sinks Icomp from the R0 node. 32 Qleak
       units in parallel, single beta.
     - ``benches/blocks/core_char_vbg.sp`` (tt). The tc row at R0 codes 0 to 3 and the Icomp-off run at the
       corners are open.
   * - DR4
     - gmin across every junction passes more than the leakage below 100 C.
     - blocks tc, model
     - Every sign-off run uses gmin 1e-16.
     - ``benches/blocks/core_char_leak.sp`` (tt): gmin 1e-15 and 1e-17 agree within 0.03% at 125 C but differ by
       11% at 27 C and a factor of 50 at -40 C. The 1% agreement at the cold end is open. The effect on ``vb`` is
       nanovolts.
   * - DR5
     - The leakage node charges over hundreds of microseconds at 125 C, so a large Icomp R0 spoils the 0.1% band at
       100 us.
     - blocks settle_supply
     - Icomp R0 is 0.094 mV at ``vb`` at 125 C, tt, R0 code 2, against the 0.5 mV bound at ff_hot with code 3.
     - Row settle_supply at every corner, R0 code 2. Start-up at ff_hot with R0 code 3 and the 3 ms start-up at
       125 C are open.
   * - DR6
     - Icomp carries the shot noise of a picoampere leakage; 1 mV of Icomp R0 adds about 470 nV/rtHz at ff_hot.
     - blocks noise
     - Same 0.5 mV bound, 32 Qleak units.
     - Row noise at every corner, printed by block (``vn_xcore_nv`` holds Qleak and Qgain): 247 nV/rtHz at ff_hot,
       172 of it from the core.
   * - DR7
     - Qgain's VCB of 0.7 to 0.9 V lets avalanche multiply Icomp at 125 C.
     - blocks tc at ff_hot
     - Qgain's collector sits under a cascode gated from ``vb``, so VCB stays near 0.1 to 0.15 V.
     - Bench ``headroom`` prints ``qgain_vcb_v`` at 3.6 V and 125 C for R0 codes 0 to 3. The sweep of Icomp against
       VCB at ff_hot is open.
   * - DR8
     - A filter capacitor on the mirror gate adds a right-half-plane zero and leaves under 23 deg.
     - blocks pm_core
     - No capacitor on the mirror gate. Filter capacitors sit on ``ib_loop``, ``vpc``, ``vcn``, ``vcf`` and ``vbn``.
     - Row pm_core (bench ``core_loop``, every capacitor in place): 65.8, 68.0 and 61.3 deg. The 10 mV supply step
       with a 1 us edge is open.
   * - DR9
     - The PSRR split adds in phase to 61.7 dB, short of the 65 dB target.
     - loses margin
     - Rejection from cascodes and loop gain.
     - Row psrr (bench ``psrr``) prints ``core_psrr_1k_db`` and ``buffer_psrr_1k_db`` beside the total: 71.6 and
       102.7 dB at tt, 62.9 and 97.8 dB at ss_cold (total 56.8 dB, the least margin).
   * - DR10
     - The white floor is 165 nV/rtHz, and narrow rhigh adds about 310 nV/rtHz of flicker noise.
     - blocks noise
     - Ratio resistors 4.5 um wide.
     - Row noise (bench ``noise``), by block: 255, 283 and 247 nV/rtHz. The mirror was enlarged to 20/16 um after
       it gave 176 nV/rtHz a device (see the design failures).
   * - DR11
     - At 15 uA the buffer slews and settles in 16 us against 12 us, and 60 deg needs about 330 uS.
     - loses margin
     - 30 uA output stage, 18 pF Miller capacitor with an 18 kOhm nulling resistor.
     - Rows settle_range (10.0, 15.7 and 6.8 us) and pm_buffer (56.7 deg at least) at every corner, both
       directions and both gains.
   * - DR12
     - A pin at mid-rail puts its inverter in shoot-through, and plain pull-downs read R1 code 0.
     - minor
     - Weak pulls read the nominal codes (R1 16, R0 2) and the 1.2 V range. Range inverter is long and narrow.
     - Range pin open and at vdd/2: ``benches/blocks/buffer_step.sp`` scratch runs (open pin reads 0, 2 uA extra at
       mid-rail). The trim pins open and at vdd/2 are open.
   * - R1
     - A sinking Qgain with its emitter on vss sees the R0 node voltage as its VCE (30 to 70 mV at 125 C), so it
       saturates and its current gain collapses from 365 to 6.
     - blocks the technique
     - Qgain's collector sits under an NMOS cascode gated from ``vb`` and its current is folded by two mirrors into a
       sink at the R0 node. Minimum VCE at 125 C is 0.506 V (R0 code 0, tt, transient).
     - Bench ``headroom`` prints ``qgain_vce_v`` over R0 codes 0 to 3 at 3.6 V and 125 C, and a row in
       ``signoff/viogap.toml`` (qgain_vce) holds it at 0.3 V or more: 0.45 V at the least.
