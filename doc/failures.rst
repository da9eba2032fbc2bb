Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name the bench and corner that
showed them. Block benches are under ``benches/blocks``, whole-circuit benches under ``benches``.

Core and loop
-------------

- **Icomp 50 times too small.** The first sizing took the whole collector current of a tied leakage unit, but at 125 C
  nearly all of it (87 pA) flows to the substrate and only 2.4 pA crosses the base-collector junction
  (``core_char_leak.sp``, tt). Fix: 32 Qleak units and a 1:1 fold, which took Icomp from 0.65 nA to 27.9 nA at 125 C.
- **Qleak substrate current moved vb.** With the Qleak collectors on ``vb`` their 2.7 nA of substrate current at 125 C
  shifted ``vb`` through the divider by about as much as the correction. Fix: the collectors moved to ``vcore``.
- **Qgain saturated.** Sinking from the R0 node with its emitter on vss left Qgain at 30 to 70 mV VCE at 125 C, where
  its current gain falls from 365 to 6. Fix: Qgain collects under an NMOS cascode gated from ``vb`` and two mirrors fold
  its current into a sink at R0. The minimum VCE at 125 C is now above 0.45 V at every R0 code (``headroom``).
- **vcore collapsed to 0.961 V at ff_hot.** The 7 uA driver pull-up was less than the 8.6 uA the divider takes with
  fast resistors at 125 C. Fix: 10 uA pull-up, and the driver emitter resistor cut from 49 to 16 kOhm so that node C
  stays below vdd - 0.45 V at ss_cold.
- **Core loop margin 47.7 deg in the whole circuit** (``core_loop``, tt), against 61.8 deg in the block bench. The
  buffer's input pair (about 1 pF) sits on ``vcore``, a node with cascoded driver and pull-up, so it adds a pole near
  600 kHz, close to the 340 kHz crossing. Fix: the node C capacitor grew from 41 to 80 pF (67.5 deg).
- **Noise 321 nV/rtHz at tt** (``noise``), above the 300 nV/rtHz row. Flicker noise of the PMOS mirror (10/8 um)
  gave 176 nV/rtHz a device. Fix: mirror 20/16 um at the same W/L, so its overdrive and headroom are unchanged. Noise
  fell to 248, 265 and 245 nV/rtHz at tt, ss_cold and ff_hot.
- **Core loop margin fell to 52 deg at ff_hot** after the mirror grew, because its gate capacitance lowers the mirror
  pole. Fix: the node C capacitor grew to 100 pF (260 um square), giving 65.8, 68.0 and 61.3 deg at tt, ss_cold and
  ff_hot.
- **Curvature compensation inert** (FC1). Icomp was 28 nA at 125 C and removed 2 to 6% of the curvature. Fix: 96 Qleak
  units (Nx=10), Qgain Nx=10 and a 6:1 fold give 147 nA at tt, and the curvature ratio is 0.116 (``compensation``, tt).
- **Sink at r0 out of saturation** (FC5, CR3). With R0 at 4.2 kOhm the R0 node sat at 29 to 73 mV at 125 C and Icomp
  grew 1.6 times from R0 code 0 to 3. Fix: R0 of 4 to 10 U with matched R1 segments, which puts ``r0`` at 149 mV at code 0.
  The spread is now 1.3% (``compensation``, tt).
- **Icomp noise 115.9 nV/rtHz at ff_hot** (``noise``) with 48 Qleak units and a 3:1 fold, against a 100 nV/rtHz share.
  Shot noise of the leakage and of Qgain's base made up 90 of it. Fix: 96 units and a 6:1 fold for the same Icomp
  (91.5 nV/rtHz).
- **Icomp lost at every power-up** (FC4). The ``vcore`` overshoot dragged ``leak`` through the Qleak collector-base
  capacitance to about 0 V, and it recharged on 2.4 nA. ``vref`` stayed 5.5 mV high for 250 us at ff_hot with R0 code 3
  (``block_core_startup_code3``). Fix: a timer-released clamp from the divider tap ``rb_10`` (79.8 us).

Buffer
------

- **Margin 43 deg at gain 1 with 100 pF** (``buffer_loop.sp`` block bench, tt). The nulling resistor was near 1/gm of
  the output device, so the output pole sat at the crossing. Fix: 18 kOhm nulling resistor, Miller capacitor 15 to
  18 pF.
- **Crossing jumped to 3.7 MHz** at ss_cold with a 26 kOhm nulling resistor, where resistor times pair gm reaches one
  and the loop gain flattens near 0 dB. Fix: 18 kOhm kept.
- **Buffer noise 89 nV/rtHz.** Flicker noise of a 6/6 um mirror. Fix: mirror 12/12 um and pair length 4 um.
- **Range pin at mid-rail drew 137 uA** through a minimum inverter. Fix: long narrow inverter, about 2 uA extra.

Simulation
----------

- **Operating points failed at ss_cold** with NaN node voltages (``psrr``, ``noise``, ``startup`` and others). Two
  causes: the npn13G2 self-heating node returns NaN in a cold operating point, and gmin 1e-16 left the picoampere
  leakage nodes nearly floating. Fix: every npn13G2 instance has ``selft=0`` (heating is under 0.1 K at these currents),
  and the sign-off options use gmin 1e-15, the design review's bound.
- **Mismatch samples stuck in source stepping** for over 11 minutes (2 of 50 at tt). Fix: node guesses near the live
  state (``.nodeset``) in every operating-point bench, and the mismatch bench takes its value from a power-up
  transient.
- **TC sweep did not converge at -40 C** from a fresh operating point. Fix: the sweep starts at 27 C and walks out to
  each end.
- **The R1 search ran at the corner temperature.** ``reset`` restores the deck's ``.temp``, so the search at ss_cold
  ran at -40 C. Fix: the search temperature is set after every ``reset``.
- **Device names cut to 21 characters** in ngspice's ``show`` output, which made the first headroom figure useless.
  Fix: the headroom measurement reads node voltages and finds every npn13G2's terminals in the flattened netlist.
- **Icomp-off copy did not converge in the cold sweep** (``compensation``, tt). The copy without the sink MFN2 failed
  below -20 C, and later the copy with MFN2's gate on vss failed at 0 C. Fix: the copy keeps MFN2 1000 times narrower,
  which leaves every node of the circuit in place and Icomp at 0.1%.
- **ngspice rewrote the shell lines** of the compensation bench. Quotes, commas, dollars and redirections are its own,
  so sed saw broken expressions and its output went to the log. Fix: plain arguments and in-place edits of copies.
- **Operating point at ss_cold failed once the leak clamp was added** (``startup`` range 0 and ``noise``, ss_cold).
  Every node went to NaN in gmin and source stepping. Variants with and without the timer's inverter and without MCL
  failed or passed with no pattern, and the same netlist converged with the clamp devices listed ahead of the pair
  array, and then failed again when signoff appended its unused parameter lines, so no device is at fault. The
  femtoampere nodes of the compensation leave the matrix ill-conditioned at -40 C. abstol 1e-15, itl1 1000 and rshunt
  1e15 did not help, and rshunt 1e14 fixed ``startup`` but not an operating point of ``tc`` at ss_cold. Fix: rshunt
  1e13 in the sign-off options.
- **Cold temperature sweep stalled near -35 C** (``tc``, tt) after the compensation was re-sized. The leakage and fold
  nodes carry femtoamperes there, under ngspice's default abstol of 1 pA, so their voltages wandered from point to
  point. Fix: abstol 1e-15 in the tc and compensation benches.
