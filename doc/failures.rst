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
  (``block_core_startup_code3``). Fix: a timer-released clamp from the divider tap ``rb_10`` (79.8 us on the schematic, later 100.7 us on the
  extracted core; see the two-tap clamp below).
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
- **psrr at 1 kHz fell to 54.3 dB at tt** (``psrr``, 2.4 V range, core 60.4 dB) once R0 was a third of the string
  and the matched R1 switches were in. The trim inverters drove the switch gates from vdd, so every closed switch's
  on-resistance moved with the supply, and with it ``vcore`` by about 1 mV per volt. Fix: the inverters run from a
  rail of their own, a current from the bias into a PMOS and an NMOS diode (76.2 dB at tt, 61.4 dB at ss_cold). The
  lower gate drive took the switches 1.75 times wider.
- **settle_supply 83.5 us at ff_hot** (``startup``, against 72.0 us before the trim rail). With 1 uA into a 3.7 pF
  rail and 0.45/40 um inverter PMOS devices the largest R1 switch closed 40 to 50 us after the ramp. ``vcore`` was
  still falling when the leak clamp let go, so the bootstrap dragged ``leak`` low and Icomp recovered slowly. A
  0.94 pF capacitor alone gave 80.3 us. Fix: 2 uA into 2/10 um diodes and 1/10 um inverter PMOS devices (72.5 us).
- **Trim switches at 1.5% of their segments at ff_hot** (scratch Ron runs at the rail and string voltages of
  ``psrr``). The widths had been set against typical rhigh, but at ff_hot the segments are bcs at 125 C, 0.6 times
  their typical value, and the rail gives 2.8 V of gate drive instead of 3.6 V (the old vdd drive was already at
  1.2%). Fix: 1.75 times the width in 22 um fingers, 0.85% at ff_hot.
- **startup_slow 198 us at ss_cold** (``startup_slow``, ss_cold, extracted core; 144 us on the schematic), against
  100 us, once Icomp was sized. At 3.0 V and -40 C the core starts only near the end of the 1 ms ramp, and the rise of
  ``vcore`` lifts ``leak`` through the Qleak collector-base capacitance to 0.70 V, against 0.54 V in operation. Qgain
  then draws about 130 nA of Icomp, and ``leak`` discharges through Qgain's own base current, so ``vref`` crept up by
  3.4 mV over 200 us. The timer bled its capacitor from the start of the ramp, so on a slow ramp the clamp never held.
  Tried: 0.6 to 3 pF from ``leak`` to vss (the slow ramp settled at 13 us with 2 and 3 pF, but ``block_core_startup_code3``
  took 122 and 143 us at ff_hot); a bleed gated from ``vcore`` with a weak pull-up (clamp left on, Icomp halved).
  Fix: one 0.45/10 um bleed gated from ``vcore``, so the clamp holds until the core is up on any ramp (10.9 us at
  ss_cold, settle_supply 87 us at ff_hot on the extracted core). A 0.45/5 um bleed settled no faster and lost the tt
  operating point of ``startup_slow``.
- **R0 code 3 start-up at ff_hot 100.7 us** (``block_core_startup_code3``, extracted core, CI commit 4c4f8c4),
  against 100 us (DR5). The clamp held ``leak`` at the tap ``rb_10``, 0.42 V, which is 31 mV under its 0.451 V
  operating point at ff_hot, so Icomp started at 45% of its value and recovered on the leakage with a time constant
  of about 60 us. Fix: a second clamp device from the next tap up, ``rb_9`` (0.48 V), with the two on-resistances
  (0.72/10 and 0.45/10 um) putting ``leak`` at 0.443 to 0.445 V: 62.2 us on the 1.2 V range and 62.8 us on the
  2.4 V range at ff_hot, 32.3 us at tt and 125 C (``signoff sim`` of the same bench on the extracted core).
- **settle_supply 111.4 us with ff MOS, wcs passives and bcs bipolars at 3.6 V and 125 C** (``startup`` at that
  crossing, now row settle_supply_reswcs_hot; 124.6 us with ss MOS). The two-tap clamp held ``leak`` at a fixed share
  of the untrimmed ``vcore``, 2% low with wcs passives, while bcs bipolars put its operating point 16 mV higher, so it
  let go 14 mV low and Icomp recovered on the leakage. No level from the divider suits both bipolar sides: one tap
  halfway between ``rb_10`` and ``rb_9`` gave 59 us there but 93 us at ss_hot (scratch copies of the extracted core).
  Fix: a replica of the base voltage at which Qgain's base current equals the leakage (core notes), 55.5 us. Three
  faults of the replica were met on the way, each in scratch copies of the ``startup`` deck on the extracted core:
  with the replica's own base node as the clamp (Nx=10 units driven by the mirror) it held nothing against the ramp,
  and ``leak`` stayed at 0.62 V at 27 C (165 us); the base of QRG kept the charge that the supply ramp couples into
  it at -40 C, and ``lrep`` and ``leak`` sat at 0.69 V at ff, 3.6 V (157 us), which CRM and CRB mend; with CRB and a
  replica enabled only while ``start`` was high, the replica came up after the release at ff, wcs passives, bcs
  bipolars and 3.0 V (139 us) and after a supply dip at ss_hot (99 us against 63 us before). It now runs all the
  time, takes twice the current from QRT through a 4:1 mirror, and MTD is 0.45/20 um.
- **Line regulation 0.44 mV/V with ff MOS devices, wcs passives and bcs bipolars at 27 C** (``line``, 2.4 V range,
  now row line_regulation_reswcs; 0.28 mV/V at tt). The QF1 cascode gate ``vcf2`` sat on a stack of 4 VBE + VGS,
  which needs more than 3.0 V below 125 C, so MB7 starved and ``vcf2`` followed the supply. The QF1 collector went
  from 2.0 to 2.4 V, and above about 2.2 V ``vcore`` rises with it; with the gate held at its 3.0 V level the slope
  was 0.026 mV/V. A first cut took ``vcf2`` from ``vcore`` through an NMOS replica of MF1C and 0.5 V of rhigh, with
  MB7's current running into ``vcore`` (scratch copies of the ``line`` deck): the crossing fell to 0.03 mV/V, but at
  ss_hot the injected current shifted ``vcore`` by 0.8 mV and MB7, still in triode at 3.0 V, took the slope from
  0.10 to 0.48 mV/V. Fix: a PMOS follower MPF whose gate sits on ``vcore``, so ``vcf2`` is ``vcore`` plus its VSG and
  0.5 V across RX, and no current reaches ``vcore``: 0.026 mV/V at the crossing, 0.031 at tt (loop notes).
- **Qgain's current rises 7.5% at 0.5 V collector-base** (``block_qgain_vcb``, ff_hot), against 5% (DR7): avalanche
  times a current gain of 720. Tried: larger units (8.2% and 9.8% at Nx 20 and 40) and a base-emitter diode (1.25%,
  but a gain of 10, so 75 times the leakage). Not fixed; the circuit holds VCB at -0.02 V, where the device is flat.
- **psrr 60.3 dB at ss_cold** (``psrr``, 2.4 V range). The QF1 cascode gate ``vcf2`` needs about 3.1 V at -40 C,
  so at 3.0 V its source MB7 and the ``vcn`` source MB5 sat in triode. Their currents followed the supply through QS1
  into the ``vcn`` stack, and ``vcn`` carried the ripple onto ``c1`` and ``c2``. Fix: ``vcn`` on its own stack fed by
  MB5 alone and ``vcf2`` on a replica stack fed by MB7, which gives 77.1 dB at ss_cold.
- **startup_slow 119.3 us at ss_cold with node C at 40 pF** (``startup_slow``), against 23.3 us at 20 pF, on the
  start-up of that time. On the 1 ms ramp vcore climbed from the start-up trip point by charging node C. Fix: node C
  kept at 20 pF.
- **A smaller fold lost the ss_cold operating point.** A fold of 13:2 or 7:1, meant to cut Icomp at ff_hot, made the
  tc bench's operating point at ss_cold fail at one R1 code of its search (gmin stepping, source stepping and the
  transient operating point). The leakage and fold nodes carry femtoamperes there, and a new device in the netlist was
  enough to move Newton off its path (LR7). Fix: the device list stays as it was and the output unit MFP2 is narrowed
  to 3.75/4 um, so Icomp is 6% lower and tc at ss_cold is 7.54 ppm/C.
- **The larger mirror cost settling at ss_cold.** With MM1 and MM2 at 40u/32u, settle_supply at ss_cold rose from
  51.6 us to 77.4 us (``startup``, before the new start-up), and vref waited near 0.75 V from 13 to 40 us. The same
  deck with the mirror back at 20u/16u gave 43.9 us. The noise row needs the larger mirror, so it was kept. With the
  new start-up the figure was 44.8 us on the start-up's own branch, and it is 89.5 us in the CI run of 73c1285, where
  node C is 40 pF for the rejection at 100 kHz.

Bias and start-up
-----------------

- **vref parked at 0.63 to 0.66 V during a supply pause at 2.5 V** (LR6, ``startup_pause``, ss_cold). It was 1.26 to
  1.32 V on the 2.4 V range, drawing 40 to 43 uA. One detector (trip 0.39 to 0.68 V) released both kicks, and the
  NMOS follower into node C gave nothing above about 1.4 V at ss, 2.5 V and -40 C, where the pair does not yet
  conduct. The settling row did not see it at the 3.0 V corners, because the core caught up in the last 167 us of the
  ramp. Fix: the core has a detector of its own (trip 0.54 to 0.84 V) and a PMOS kick of 1.6 to 3.1 uA that reaches
  node C at any supply, and the row ``startup_pause_level`` holds the parked level. It is 0.531 with the old start-up
  and 0.985 to 1.000 with the new one.
- **vref peaked at 1.08 times with a 20 uA PMOS kick** (``startup``, 2.4 V range, MKP 6.5u/10u). It was 1.082 at
  ss_cold and 1.063 at ff_hot, because vcore rose faster than the buffer slews. Fix: MKP 1u/10u, which gives 1.000 and
  1.0135.
- **The core detector's pull-up cost 0.4 to 0.7 dB of psrr_100k** (``psrr``: 40.67 against 41.36 dB at tt, 39.17
  against 39.83 at ss_hot). With its gate on vcore it coupled vdd into vcore. Fix: both detector pull-ups 0.5u/200u
  with their gates on vss, at the same trip points.
- **The reference started only after the supply ramp with a capacitor from vdd to pgate** (``startup``, 10 pF:
  settle_supply 143 to 204 us, ss_cold did not settle, startup_peak 1.18). The capacitor's displacement current held
  ``pgate`` at vdd during the ramp, and the reference then crept up over about 50 us. Not kept.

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
- **psrr_100k 34.5 dB at tt** (``psrr``, 2.4 V range, after the trim rail). The bias generator's ``pgate`` fell
  behind vdd by 27 dB at 100 kHz, because roughly 0.1 pF from ``pgate`` to vss sits in a positive-feedback loop, and
  the buffer's 30 uA source MPO copied that ripple onto ``vref``. A 5.6 pF capacitor on ``kick`` gave 36.7 dB, and a
  1 MOhm, 1.35 pF filter on the output units' gate line gave 34.0 to 34.8 dB (scratch AC runs, tt). Fix: 0.17 pF from
  vdd to the degeneration node, which cancels the ripple current (43.6, 41.9 and 42.4 dB at tt, ss_cold and ff_hot).
- **psrr_100k 39.7 dB at ss_cold on the extracted core** (first clean CI run of the drawn core, 2.4 V range), against
  42.3 dB on the schematic. The 100 kHz figure is a cancellation of the bias ripple by C7, and the extracted core
  moves the core's share (38.7 dB at ss_cold). Fix: C7 from 10.5 to 10 um, which trades tt and ff_hot margin for
  ss_cold (41.3, 40.8 and 40.5 dB, ``psrr``).
- **An RC filter of 5 pF on MPO's gate gave no rejection** (scratch AC runs of ``psrr``, tt). MPO's gate-drain
  capacitance to ``vref``, about 60 fF, set a floor as high as the unfiltered diode's error. Only a filter capacitor
  large against 60 fF helps (20 pF).
- **vref overshot to 1.15 times at ff_hot with MPO's gate filter bypassed until vcore reached the start-up trip**
  (scratch copy of ``startup``). At 125 C vcore passes 0.45 V on the kick alone, before the bias is up, so the filter
  took over early and MPO stayed off. A detector tripping at 0.88 to 1.01 V gave 1.0017.
- **startup_peak 1.067 at ff_hot on the 2.4 V range** with filtered bias lines and node C at 20 pF (``startup``).
  vcore climbed faster than the buffer could slew. Not fixed: the filters were not kept.
- **psrr_100k held only by C7**, a 0.16 pF capacitor from vdd to the bias degeneration node that cancelled an
  estimated 20 fF wire load on ``pgate`` (LR2). ``pgate`` lags vdd near 100 kHz, every bias output carries that
  ripple, and the buffer's 30 uA source MPO turns it into output current. Filtering MPO's gate delayed the buffer at
  power-up, and with the old start-up the larger node C it needed made startup_slow take 119.3 us at ss_cold. Fix: C7
  removed. MPO's gate is fed from its diode through 1.5 MOhm with 20 pF to vdd, bypassed until a vcore detector
  trips near 0.9 V, the ib_loop units take ``kick`` through 0.9 MOhm with 5 pF to vss, and node C is 40 pF. On the
  new start-up psrr_100k is 40.4 to 41.6 dB and startup_slow 0 us at the four corners (CI run of 73c1285).

Layout
------

- **Every fold device floating in LVS** (``signoff extract``, core configuration). ``getcell`` placed the generated
  MOS cells by a box other than the one the script measured, so the stubs missed the drain, source and gate by 0.46 um.
  Fix: every cell is placed by its own origin (``getcell ... child 0 0 parent x y``).
- **pSD.i and pSD.j at the HV MOS gate ends** (DRC, core configuration). A gate without a contact at its lower end
  leaves pSD too close to the gate. Fix: gate contacts at both ends, and the drain and source stubs leave on Metal4
  past them.
- **Empty resistor cells placed.** Saving a generated cell under a path renamed it, so the later ``load`` made a new
  empty cell. Fix: the cell is saved from inside the build folder under its own name.
- **Stubs of two rows on one spot** (``make layout``). Rows of unequal pitch put an upward and a downward stub at the
  same place in the channel between them. Fix: the upper row moves right in 0.6 um steps until the channel is clear, and
  the script refuses any stubs closer than the Metal2 spacing.
- **Whole-circuit operating points stalled on the extracted core** (``tc`` and ``startup_slow``, tt, over 20 minutes
  in gmin stepping, with a NaN from the temperature limiter). The extraction drops the schematic's ``selft=0``, so
  every npn13G2 had its thermal node back. Fix: ``make layout-extracted`` puts ``selft=0`` back on every npn13G2 of
  the extracted netlist, and the whole circuit reads that netlist (``extracted``). tc at tt then ran in 2 minutes.
- **psrr 54.2 dB at ss_cold on the 2.4 V range with the extracted core** (``psrr``, ss_cold), against 56.8 dB on the
  schematic and a 55 dB row. Wiring put 887 fF on ``c2`` and 248 fF on ``c1``, and both collectors follow supply
  ripple through the loop's cascodes. Removing the ``c2`` wiring alone gave 57.4 dB, removing ``c1`` alone 53.8 dB.
  Fix: the two collector tracks run side by side over every row of the pair array, with an empty track beside each.
  Without the gaps psrr was 58.1 dB but the 402 fF between the tracks took pm_core at ff_hot to 52.1 deg. With them
  psrr is 56.4 dB and pm_core 53.9 deg.
- **LVS refused the schematic** for its ideal wire loads (``CW_*``). Fix: layout versus schematic reads a copy of the
  netlist without them, made by ``make layout``.
- **``make layout`` stopped at the timer capacitor** (``core_plan: XCT: unknown device cap_cmim``). Magic's cmim
  generator stops at 30 um a side, and XCT is 58 um. Fix: the plate is the kit's cmim PCell, read into Magic like the npn
  cells, with a TopMetal1 tab and TopVia1 onto a Metal5 pad for the plus terminal and a Metal5 tab for the minus one.
- **TV1.d at the capacitor tab** (DRC, core configuration, 6 markers). The TopVia1 contact filled the whole 2 um
  TopMetal1 tab, which left less than the 0.42 um enclosure. Fix: a 1.2 um contact inside the tab.
- **M2.b at the timer bleeds** (DRC, core configuration, 24 markers). On the 0.45 um wide, 100 um long MTD devices the
  gate Metal2 runs 0.1 um above and below the drain and source contacts, and the 0.4 um stub via reached it. Fix: the
  drain and source vias sit 0.15 um outward of the contact.
- **Core 546 um wide** (``make layout``, 342,100 um2). The three 100 um timer bleeds and the fold shared one row.
  Fix: MOS devices wrap at the width of the widest other row, which gives 244 by 651 um (158,600 um2).
- **tc operating point failed at ss_cold on the extracted core** (``tc``, ss_cold, ``Transient op failed, timestep too
  small`` at the fourth R1 code of the search), while the schematic gave 9.18 ppm/C. Magic lists the leak clamp and its
  timer among the fold devices, and the schematic needed them first for the same operating point. Fix: the extracted
  core leads with the devices that the schematic lists ahead of the pair array, which gives 9.18 ppm/C.
- **noise could not probe the extracted core** (``noise``, ss_cold and ff_hot, ``no such device or model name
  n.xdut.xchip.xcore.xmfn2``). Magic names its devices by number and draws MFN2 as four fingers, while the bench reads
  Icomp from MFN2 and the measurement groups Qgain, Qleak and the fold by name. Fix: ``make layout-extracted`` gives
  every extracted device the schematic's name where model and nets tell it apart, and merges the fingers of a device
  back into one line of ng fingers, with w, ad, as, pd and ps summed.
- **The layout fault stopped applying** (faults, core configuration, ``patch exited with 1``) after the plan script
  changed around its hunk. Fix: the patch was made again against the current script.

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
- **range_edge stopped with a time step too small at ff_hot with 10 pF** (``xq1_0``, 127.3 us, as the range input
  flips on the falling edge). Nothing in the circuit moved before that point, a maximum step of 0.1 us did not help,
  and the same deck ran with a 1.0 pF instead of 0.94 pF trim rail capacitor (the circuit before the trim rail ran
  too). We took 1.0 pF. The failure is numerical, but another small change of the netlist can bring it back.
  It came back in the clean CI run once the leak clamp's timer bled from ``vcore`` (same time, trouble at
  ``start``), and the range_edge transient got a 50 ns step limit. It came back once more with the clamp replica
  (clean CI run of commit ae25b13, same time, trouble at ``ib_buf``; the circuit of the replica alone failed there
  too, at ``xqs1``), while every node of the core and the loop sat still. Fix: a 20 ns step limit, with which all
  eight runs pass (100 ns passed as well, 50 ns did not).
- **Operating points at tt failed once the leak clamp had two taps** (clean CI runs of commits 39304b7 and aca2045:
  tc, noise, startup_slow, buffer_loop and compensation at tt, tc and compensation at ss_cold in the first, startup, dip, supply_step, line and
  buffer_loop in the second). Every node went to NaN in gmin and source stepping and in the transient op. Which
  benches failed moved with every change tried: the second clamp device 16 or 10 um long, the 88 dummy devices in or
  out of the extracted core, node guesses for ``leak`` and ``start``, even the drain and source order of the clamp
  devices. The direct Newton iteration at 27 C needed more than ngspice's default 100 steps, and the fallbacks did
  not recover. Guessing ``leak`` and ``start`` with abstol 1e-14 in the tc and compensation benches
  mended ss_cold but not tt. Fix: ``itl1=1000`` in the sign-off options, with which every bench at tt solved. The clamp devices
  stay 10 um long (MCL 0.72 um wide, MCL2 0.45 um, the same 1:1.6 split), the extracted core leaves out the dummies
  (no current, no capacitance to another net) and the benches guess ``leak`` at 0.3 V.
- **Model sweep at R1 code 0 failed at ff_hot** (clean CI run of commit e7e5bf2, ``model``). Every start of the sweep
  deck went to NaN, from -40 C and from 25 C, on a circuit whose fit had passed at all three corners before the clamp
  devices were resized. A guess for ``leak`` in the sweep deck mended nothing at that point and broke the R0 code 0
  sweep at tt. In a copy of the deck every single operating point solved (-40, 25, 27 and 125 C), but the sweep from
  -40 C failed at 30 C from its 25 C neighbour, and the walks that followed started from the failed analysis's NaN
  state. Fix: the sweep starts again from a fresh operating point at the point where it stopped, and the fit reads the
  parts together (a point that fails fresh too leaves a gap, which the fit refuses). ``model/fit.py`` also repeats a
  whole-circuit run that fails outright, with ``leak`` guessed at 0.3 V and then 0.6 V.
- **A fault build failed in the kit's PyCell library** (clean CI run of commit e7e5bf2, fault ``fold_output_wide``):
  ``FileNotFoundError: /tmp/rfcmim_code_pre.py``. The library writes its preprocessed module to one fixed name in the
  temporary folder and removes it after the import, so two layout builds at once (the fault builds run side by side)
  removed each other's file. Fix: each layout build sets TMPDIR to its own folder under ``build/layout``. That fault
  (the fold output drawn six units wide, caught on curvature_ratio in a ``signoff sim`` run) was dropped rather than
  kept as a third circuit fault, because the model bench did not solve under it (sweeps at R1 code 16 and R0 code 3)
  and so could not show the model figure that it moves.
- **Cold temperature sweep stalled near -35 C** (``tc``, tt) after the compensation was re-sized. The leakage and fold
  nodes carry femtoamperes there, under ngspice's default abstol of 1 pA, so their voltages wandered from point to
  point. Fix: abstol 1e-15 in the tc and compensation benches.
- **Operating point without a solution at tt with the trim pins on sources of their own** (``model``, and ``tc`` at
  tt on the same netlist). Every node went to NaN in gmin and source stepping and in the transient operating point,
  with the pins on voltage sources or on behavioural sources that follow vdd. The same circuit with each pin through
  1 kOhm to vdd or ground, as in ``benches/pins.inc``, converged in 11 s. Fix: the model bench writes its pins that
  way for each code.
- **Model sweep stopped near 30 C at ss_cold with R1 code 31** (``model``). The two walks out from 25 C, the tc
  bench's way, failed at 30 C and at the first point of the cold walk. Fix: one sweep from -40 C upward, which ran
  through at every corner and code, with the two walks kept as the fallback.
- **No noise in the model bench's circuit deck.** A ``save v(vref)`` ahead of the noise analysis left it no data
  ("no data saved for Noise analysis"), and ngspice still exited 0. Fix: the save comes after the noise analysis, and
  the fit refuses a missing ``noise.dat``.
- **The compensation sweep at tt lost its operating point at 30 C with the new kick** (``compensation``, tt, sweep
  without Icomp, trouble with ``xql_0``). After ``dead`` fell, ``kick_n`` was held only by the diode MIP on
  femtoamperes, 57 mV below vdd at 27 C and 0.25 V below at -40 C. Fix: MOFF holds ``kick_n`` at vdd.
- **A restarted tt sweep followed a false state 22 to 60 mV low** (LR9). The sweep ran from -37 C in 5 C steps and
  stopped at 33 C, and the restart there with ``leak`` guessed at 0.3 V ended in ngspice's transient operating point.
  That state had ``leak`` near 0.55 V and Qgain saturated. A 1 ms transient from it returns vref to the normal state
  (``make other-state``: within 0.1% after 47.9 us at 38 C and 115.8 us at 78 C). Fix: the tc, compensation and model
  measurements refuse a jump of more than 1000 ppm/C between neighbouring temperatures. The steepest real step is
  153 ppm/C.
- **The tc row lost its operating point at ss after the three pieces of this work were merged** (``tc``, ss_cold and
  ss_hot, which share the ss models at the 27 C search; ``make tc-codes`` failed at 8 of 12 runs). A fresh operating
  point at one R1 code of the search ran off to NaN in the pair (trouble with ``xq2_0``), and which code failed moved
  with the node guesses: with a guess on ``kick_n`` code 14 passed and code 15 failed, without it the reverse. ngspice's
  own transient operating point, a step of the supplies for 10 us, failed as well. Fix: the tc, compensation and
  headroom benches set ``optran 1 1 1 1u 300u 50u``, so that where gmin and source stepping fail the supplies are
  ramped over 50 us and held to 300 us. The ramped point agrees with the Newton point of the neighbouring guess within
  3 uV at code 14.

Model
-----

- **vref was NaN for every trim code in the first model.** Icarus 13 returned 1 from ``$isunknown`` on a fully known
  vector in this use. Fix: the unknown test is a reduction XOR compared with ``1'bx``.
- **0.7 to 1.0 mV between model and transistors at 125 C** (``model``, tt) with VBE1 in its usual three-term form and
  a quadratic PTAT gain. The pair's currents bend at the hot end with the shape of the leakage, so neither term could
  follow it. Fix: a term shaped like the fitted Icomp leakage in both, which brought the agreement to 0.26 mV.
- **Segment ratios over the PTAT drop moved by 0.1% over temperature**, which cost 0.6 mV at 125 C even with every
  measured curve put back. The string current is the sum of both emitter currents, and their ratio moves. Fix: every
  resistor is counted in units of the matched R1 segment, whose drop V_U carries the PTAT gain, so the ratios are flat
  to 2e-6.

Production trim
---------------

- **The r1_low die failed as out of range in its first pass** (``model/trim.py`` on the stand-in with 2 mV of level
  per R0 step, tt). At the nominal R0 code the die needed 3.4 mV more than R1 code 0 gives, and only the R0 code
  chosen in the same pass brought it back in range. Fix: a walk that reaches an end of the R1 range is held there,
  and the die fails only if the settled codes still want a step beyond it.
- **vvp crashed with a segmentation fault** (Icarus 13, every case) on a task call whose output argument was an
  element of a dynamic or unpacked array. Fix: the measurement goes to a scalar, which is then copied into the array.
- **Icarus refused the test temperatures as parameters** (``sorry: unpacked array parameters are not supported
  yet``). Fix: they are dynamic arrays in the testbench module.
- **The model drew a time-unit warning** (``iverilog -Wall``) once the testbench declared ``timeunit`` in its
  modules, and ``trim.py`` fails on any compiler output. The model declares none, and Icarus warns when only some
  files do. Fix: the testbench and its stand-ins declare no time unit either, and wait one time step a point.
- **tc_trimmed 11.35 ppm/C at tt** (``model``, tt, extracted core), against the 10 ppm/C stretch row. The output
  is flattest at 1.2032 V, one R1 step above the target, so the trim that holds 1.200 V leaves one step of slope.
  Fix: the divider top is 0.977 D, so the flattest output lands on R1 code 16 at 1.2003 V, and the R1 step is
  0.191% of vref. tc_trimmed is 2.31 ppm/C at tt (``model``, tt, on the quieter core).
