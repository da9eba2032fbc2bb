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
- **vref rose to 2.39 V at power-up** (``startup``, tt, range 0; 1.95 to 3.42 V over the corners and ranges). The
  inverting driver's 10 uA pull-up took ``vcore`` to the rail while node C charged from 0 V on 100 pF, and the buffer
  followed. Fix: the mirror output moved to the Q1 side and an npn emitter follower replaced the driver, so node C at
  0 V means ``vcore`` at 0 V. The start-up now lifts node C instead of pulling it down. Peak ratio 1.00 to 1.02.
- **Supply rejection at 1 kHz fell to 67.9 dB with a slow ``vcn``** (``psrr`` scratch probes, tt). The cascode gate
  stack has only 0.3 V across its PMOS source at 3.3 V, so ``vcn`` moved 78 mV per volt of supply already at 1 kHz.
  Not fixed. The row holds (58.1 dB at ss_cold), and the stack's headroom is noted in the loop notes.
- **An NMOS source follower on vcore failed its operating point at ss_cold** (NaN at every node after gmin and source
  stepping, scratch ``psrr`` and ``startup`` at ss_cold). No nodeset, option or sink current helped. Fix: an npn
  follower, which also converges at ss, 3.6 V and -40 C on the 2.4 V range (``psrr --corner ss_cold --at vdd=3.6``).
- **QF1 saturated at 125 C** (``headroom`` node voltages, ff_hot). Its cascode gate ``vcf`` left the collector 0.39 V
  below the base, because the cascode's body effect raises its VGS to 0.86 V. Fix: gate one VBE higher (``vcf2``)
  and a 20/1 um cascode. VCB is now +0.31 V at 125 C and -0.12 V at ss_cold, where the junction passes nothing.
- **A 5 pF capacitor from the bias PMOS gate line to vdd broke the start-up at ss_cold** (``startup``, peak ratio 1.20,
  settling 190 us) and lowered the 100 kHz rejection from 36.0 to 33.7 dB (``psrr``, ss_cold). It was meant to make
  the bias current follow the supply near 100 kHz, but it holds the gate line at vdd at power-up. Fix: removed.
- **Supply settling 80 us at ss_cold with a 40 pF node C capacitor** (``startup``), against 100 us allowed. Fix:
  20 pF, 48 us.

Buffer
------

- **Margin 43 deg at gain 1 with 100 pF** (``buffer_loop.sp`` block bench, tt). The nulling resistor was near 1/gm of
  the output device, so the output pole sat at the crossing. Fix: 18 kOhm nulling resistor, Miller capacitor 15 to
  18 pF.
- **Crossing jumped to 3.7 MHz** at ss_cold with a 26 kOhm nulling resistor, where resistor times pair gm reaches one
  and the loop gain flattens near 0 dB. Fix: 18 kOhm kept.
- **Buffer noise 89 nV/rtHz.** Flicker noise of a 6/6 um mirror. Fix: mirror 12/12 um and pair length 4 um.
- **Range pin at mid-rail drew 137 uA** through a minimum inverter. Fix: long narrow inverter, about 2 uA extra.
- **vref reached 2.54 V when the range pin switched to 2.4 V into 100 pF** (``range_edge``, tt), against the 2.52 V
  band. The output slews on the 30 uA source, and the first stage needs time to bring the output device back on, so
  the output overshoots in spite of 71 deg of small-signal margin. Fix: Miller capacitor 18 to 23 pF (125 um). The
  peak is 2.42 to 2.45 V, and settle_range improved to 13.4 us at ss_cold.
- **vref overshot to 1.26 times its value at ss_cold power-up with a filtered output bias** (``startup``, ss_cold).
  A 1 MOhm and 10 pF filter on the gate line of MPT and MPO held the buffer off for about 40 us while the core
  settled, and the starved buffer then slewed past its target. Fix: filter removed.
- **Longer Schmitt input devices raised the mid-rail current** (``block_range_input``, tt). With the input stack at
  12 um and the feedback pair at 6 um instead of 4 and 2 um, ``range_n`` no longer reached the rails during a slow
  pin ramp, the switch drivers conducted, and the peak supply current rose from 52 to 137 uA. Reverted.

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
