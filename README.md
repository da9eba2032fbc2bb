# viogap

viogap is a curvature-compensated bandgap reference for IHP SG13G2. It runs from one 3.0 to 3.6 V supply and gives a
buffered 1.2 V or 2.4 V on `vref` for the ADC and sensor bias of a sensor-interface chip. The core is an op-amp-free
Brokaw cell with 40 Q1 and 320 Q2 npn13G2 units in a common centroid, drawn in Magic and simulated from its
extraction. A beta-multiplied collector-base leakage (Icomp, 96 Qleak units into one Qgain, both Nx=10) cancels most
of the hot-end curvature, R1 and R0 are trimmed from static pins, and a two-stage Miller buffer with an rppd ladder
sets gain 1 or 2 and drives 10 to 100 pF. A real-number SystemVerilog model (`model/viogap.sv`) is fitted at each
corner from runs of the circuit with the extracted core, and the production trim is planned and checked on it.

The datasheet, with the electrical characteristics and typical curves, is [doc/datasheet.rst](doc/datasheet.rst).

```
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
```

## Results

Every row at each corner, worst value over the row's settings, from `.ci/run` in a clean clone of commit 7e8049a
with an empty HOME (`signoff run signoff/viogap.toml`; 22 min 9 s on 8 cores, the whole of `.ci/run` including the
core's own configuration and the crossings). In every row the core is its Magic extraction (capacitance only) and the
other blocks are schematics. The two model rows come from the real-number model fitted at that corner on the same
netlist. sigma is over 50 fixed-seed mismatch samples. The table is typed out by `doc/results_table.py` from that
run's `build/signoff/viogap/spec/values.csv`. Corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, resistors,
capacitors and bipolars wcs), ff_hot (ff, 3.6 V, 125 C, bcs) and ss_hot (ss, 3.0 V, 125 C, wcs). The headroom rows
run at 3.6 V and 125 C with each corner's models, psrr_100k_low_hot at 3.0 V and 125 C. The benches that sweep
temperature themselves (tc, compensation, the model's sweeps) give the same figure at ss_cold and ss_hot.

| Row | Limit | Unit | tt | ss_cold | ff_hot | ss_hot | Bench | Netlist |
|---|---|---|---|---|---|---|---|---|
| function_tt | -1.0 to 1.0 | % | 0.02434 |  |  |  | function | viogap_core extracted, other blocks schematic |
| function | -3.0 to 3.0 | % | 0.02434 | 0.08909 | 0.3093 | 0.3179 | function | viogap_core extracted, other blocks schematic |
| tc | at most 40 | ppm/C | 2.698 | 7.676 | 9.342 | 7.676 | tc | viogap_core extracted, other blocks schematic |
| sigma | at most 6.0 | mV | 5.731 |  |  |  | mismatch | viogap_core extracted, other blocks schematic |
| psrr | at least 55 | dB | 83.27 | 76.95 | 83.39 | 78.02 | psrr | viogap_core extracted, other blocks schematic |
| noise | at most 300 | nV/rtHz | 205.5 | 211 | 213.8 | 246.7 | noise | viogap_core extracted, other blocks schematic |
| settle_supply | at most 100 | us | 64.14 | 88.51 | 40.13 | 74.51 | startup | viogap_core extracted, other blocks schematic |
| startup_slow | at most 100 | us | 0 | 0 | 0 | 0 | startup_slow | viogap_core extracted, other blocks schematic |
| settle_range | at most 20 | us | 10.67 | 13.52 | 8.069 | 8.589 | range_step | viogap_core extracted, other blocks schematic |
| pm_buffer | at least 50 | deg | 76.05 | 77.97 | 73.13 | 78.89 | buffer_loop | viogap_core extracted, other blocks schematic |
| pm_core | at least 50 | deg | 95.37 | 95.17 | 96.64 | 94.82 | core_loop | viogap_core extracted, other blocks schematic |
| vce_max | at most 1.2 | V | 0.7669 | 0.7814 | 0.7549 | 0.7814 | headroom | viogap_core extracted, other blocks schematic |
| idd | at most 120 | uA | 65.34 |  |  |  | supply | viogap_core extracted, other blocks schematic |
| model_agreement | at most 2.0 | mV | 0.2352 | 0.352 | 0.157 | 0.352 | model | model, fitted on viogap_core extracted, other blocks schematic |
| tc_trimmed (stretch) | at most 10 | ppm/C | 2.371 |  |  |  | model | model, fitted on viogap_core extracted, other blocks schematic |
| line_regulation (stretch) | at most 0.3 | mV/V | 0.0307 | 0.02575 | 0.2557 | 0.04759 | line | viogap_core extracted, other blocks schematic |
| qgain_vce | at least 0.3 | V | 0.4151 | 0.4047 | 0.4274 | 0.4047 | headroom | viogap_core extracted, other blocks schematic |
| startup_peak | at most 1.05 |  | 1 | 1 | 1 | 1 | startup | viogap_core extracted, other blocks schematic |
| startup_slow_peak | at most 1.05 |  | 1.02 | 1.025 | 1 | 1.016 | startup_slow | viogap_core extracted, other blocks schematic |
| dip_peak | at most 1.05 |  | 1 | 1 | 1 | 1 | dip | viogap_core extracted, other blocks schematic |
| startup_pause | at most 100 | us | 0 | 0 | 0 | 0 | startup_pause | viogap_core extracted, other blocks schematic |
| startup_pause_level | at least 0.95 |  | 0.9997 | 1 | 0.993 | 0.9993 | startup_pause | viogap_core extracted, other blocks schematic |
| startup_pause_peak | at most 1.05 |  | 1.02 | 1.025 | 1 | 1.016 | startup_pause | viogap_core extracted, other blocks schematic |
| psrr_100k | at least 40 | dB | 41.63 | 40.95 | 41.83 | 41.38 | psrr | viogap_core extracted, other blocks schematic |
| psrr_100k_low_hot | at least 40 | dB | 41.08 | 41.38 | 40.4 | 41.38 | psrr | viogap_core extracted, other blocks schematic |
| supply_ringing | at most 1 |  | 0 | 0 | 1 | 0 | supply_step | viogap_core extracted, other blocks schematic |
| range_edge_low | at least 1.14 | V | 1.2 | 1.201 | 1.202 | 1.204 | range_edge | viogap_core extracted, other blocks schematic |
| range_edge_high | at most 2.52 | V | 2.425 | 2.42 | 2.442 | 2.408 | range_edge | viogap_core extracted, other blocks schematic |
| curvature_ratio | at most 0.4 |  | 0.1007 |  |  |  | compensation | viogap_core extracted, other blocks schematic |
| icomp_spread | at most 0.1 |  | 0.01306 |  | 0.01455 |  | compensation | viogap_core extracted, other blocks schematic |
| curvature_ratio_corners (stretch) | at most 0.4 |  |  | 0.4558 | 0.8491 |  | compensation | viogap_core extracted, other blocks schematic |

- All three configurations end SIGNOFF PASS: `signoff/viogap_core.toml` (DRC, LVS, the core_ptat row at three
  corners and the layout fault), `signoff/viogap_crossings.toml` (the crossing of ff MOS devices with wcs passives and
  bcs bipolars: settle_supply_reswcs_hot 55.5 us at 3.6 V and 125 C, and the stretch row line_regulation_reswcs
  0.026 mV/V at 27 C) and `signoff/viogap.toml` (every row above at every corner, and two circuit faults).
- The project's own rows follow the locked ones: qgain_vce, the start-up peaks (FC3), the paused-ramp rows (LR6),
  psrr_100k and psrr_100k_low_hot (FC7, LR2), supply_ringing (DR8), the range-edge rows (FC6), curvature_ratio and
  icomp_spread (FC1, FC5), and the two crossing rows (LR10, LR11).
- Against the first sign-off (clean run of commit 2d05a91), the tc row moved from 11.14, 11.27 and 20.96 ppm/C at tt,
  ss_cold and ff_hot to 2.70, 7.68 and 9.34, because the divider now puts the flattest output on 1.200 V and the fold
  output unit is 6% weaker. Noise fell from 236.8, 234.2 and 256.7 nV/rtHz to 205.5, 211.0 and 213.8 (296 at
  ss_hot before). psrr at ss_cold rose from 60.3 to 77.0 dB with the split cascode gate stacks and the QF1 cascode
  gate on `vcore`.
- Against the sign-off before (clean run of commit 73c1285), the leak clamp now holds `leak` on a replica that
  follows the bipolar corner, which took settle_supply from 64.7, 89.5, 43.0 and 86.6 us to 64.1, 88.5, 40.1 and
  74.5 us, and from 111.4 to 55.5 us at the crossing of its own row (core notes). The QF1 cascode gate is referred to
  `vcore`, which took line_regulation from 0.284, 0.124, 0.293 and 0.098 mV/V to 0.031, 0.026, 0.256 and
  0.048 mV/V, and vce_max from 0.93 to 0.78 V (loop notes). idd rose from 63.4 to 65.3 uA, as the cascode gate's
  source now carries its current. sigma moved from 4.90 to 5.73 mV over the same 50 seeds, which fall on other
  devices once the core's device list changed; over 200 samples it is 5.06 mV (`doc/sweeps.rst`).
- Stretch rows gate nothing. tc_trimmed is 2.37 ppm/C at tt after the production trim on the model (R1 16, R0 2, one
  pass), and 4.14, 1.32 and 4.14 ppm/C at ss_cold, ff_hot and ss_hot. curvature_ratio_corners prints the ratio at
  ss_cold (0.456) and ff_hot (0.849, where Icomp over-corrects a curve that is already flat, `doc/design/core.rst`).
- Three planted faults are caught: `tests/faults/r2_label_typo.patch` (an R2 unit left hanging, the core redrawn from
  the patched sheet) and `tests/faults/trim_bits_swapped.patch` (the R1 switch gates of bits 4 and 3 swapped, which
  also moves the model's fitted R1 step, `doc/design/model.rst`) fail function_tt, and
  `tests/faults/npn_strips_swapped.patch` (collector and base strips swapped in the layout script) fails LVS in the
  core's configuration.
- Open items in `signoff/pending`: DR7 (Qgain's avalanche at 0.5 V collector-base, 7.5% against 5%, after three
  attempts; the circuit holds -0.02 V), LR2 (psrr_100k_low_hot 38.5 dB at the crossing of mos ss with res bcs,
  outside the CI corners), and the review faults that later work builds (LR5, LR5b and PR5 in the model,
  LR7 and PR1 to PR4 with the power-down pin).
- The drawn core is 262 by 736 um with 88 dummies (`doc/design/layout.rst`); `make kitrules` finds no latch-up or
  wide-metal spacing violation in it.
- Thin margins: psrr_100k and psrr_100k_low_hot (0.4 dB at ff_hot at 3.0 V and 125 C, 0.95 dB at ss_cold; filtered
  gate lines in the bias and buffer, `doc/design/bias.rst`), settle_supply (88.5 us at ss_cold) and sigma (5.73 mV
  over 50 samples against 6.0).
- The longer sweeps (crossings with psrr and noise, 200-sample and pair-only mismatch, pins at vdd/2, tc at every R0
  code, Icomp after power-up at 125 C, the false state of a restarted sweep) are recorded in `doc/sweeps.rst`, with
  the commit each was run on.

Noise at 1 kHz on the 1.2 V range is 205.5 nV/rtHz at tt and 246.7 at ss_hot, the worst corner (`noise` bench in the
same run). The bench prints its ten largest contributors. At ss_hot they are the mirror MM1 and MM2 (83.1 nV/rtHz
each, flicker), the buffer's input pair MN1 and MN2 (42.7 and 42.6) and its mirror MP1 and MP2 (39.5 each), and four
R2 units (37.3 each), which add to 162 nV/rtHz. The other 186 nV/rtHz, 57% of the power, is spread over the other
twelve R2 units and the shot noise of the 360 pair transistors, none of which comes near the list on its own. At tt
the list is MM1 and MM2 (69.3 each), MN1 and MN2 (32.9 each) and six R2 units (32.4 each). The budget by group is in
`doc/design/core.rst`.

## Running it

The main job builds the netlists from the schematics, draws and extracts the core, and runs the function bench at
the typical corner on both ranges:

    make function

The project's own tests (measurement code, netlist structure, generated schematics, layout planner, kit-rule script,
the model's equations and fit, the production-trim bench, the datasheet scripts):

    make test

Both need the machine's tools: ngspice, xschem, magic, netgen, Icarus Verilog, KLayout's Python module, the IHP SG13G2 PDK under
`PDK_ROOT`, and `signoff`, the project's sign-off command (`signoff help`). `.ci/run` builds the netlists, runs the
tests, draws and extracts the core (`make layout layout-extracted`), measures its kit rules (`make kitrules`), prints
`signoff/pending`, and then runs `signoff run` on `signoff/viogap_core.toml`, `signoff/viogap_crossings.toml` and
last on `signoff/viogap.toml`, so its last line is the verdict of the whole circuit. Only a run whose last line is
SIGNOFF PASS is signed off. A failed check that stands in `signoff/pending` gives SIGNOFF OPEN instead.

Longer sweeps run outside CI, and their results, failures too, are kept in `doc/sweeps.rst`:

| Target | What it runs |
|---|---|
| `make crossings` | each block's shortest bench, psrr and noise at ss 3.0 V -40 C, ss 3.0 V 125 C, ff 3.0 V 125 C, ss 3.6 V -40 C and passives against transistors |
| `make mismatch` | 200 fixed-seed samples at tt, then 200 with only the Q1 and Q2 units mismatched |
| `make pins` | each pin at vdd/2, all of them at vdd/2 and all open |
| `make tc-codes` | tc at R0 codes 0, 1 and 3 at the four corners |
| `make icomp-lag` | Icomp after a 10 us ramp at 125 C over 3 ms, then with a forced 5% vcore overshoot |
| `make other-state` | 1 ms from the false state of a restarted tt sweep, at 38 and 78 C |
| `make layout-picture` | the picture of the drawn core, `layout/viogap_core.png` |
| `make datasheet` | the datasheet's curves at the four corners, drawn into `doc/plots` (matplotlib in a venv under `build`) |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | only supply |
| vss | ground | 0 V | ground and substrate |
| vref | output | 1.2 V or 2.4 V | buffered reference, 10 to 100 pF, no DC load |
| range | input | CMOS to vdd | 0 selects 1.2 V, 1 selects 2.4 V, weak pull-down |
| trim_r1_4 .. trim_r1_0 | input | CMOS to vdd | R1 code, offset binary, 16 nominal (weak pulls) |
| trim_r0_1, trim_r0_0 | input | CMOS to vdd | R0 code, 2 nominal (weak pulls) |

In SPICE the subcircuit is `viogap vdd vss vref range trim_r1_4 trim_r1_3 trim_r1_2 trim_r1_1 trim_r1_0 trim_r0_1
trim_r0_0` in `design/viogap.spice`.

## Repository

| Folder | Contents |
|---|---|
| design | leaf schematics (xschem), their generators where typed out by script, the top-level SPICE |
| benches | ngspice decks for every row, shared includes, `measure.py` (settling, peaks, TC, curvature, margin, headroom, noise) |
| benches/blocks | block and characterisation benches, some with ideal stand-ins for neighbouring blocks |
| benches/crossings, benches/mismatch | the crossing corners and the mismatch tools of the longer sweeps |
| layout | the core's layout planner and Magic script, the kit-rule script, the picture of the drawn core |
| model | the real-number model, its fit script and decks, the agreement and production-trim benches |
| signoff | configuration, copy of the locked limits, open items |
| tests | own tests, their inputs in `tests/cases`, planted faults in `tests/faults` |
| doc | design notes by block, design review, design failures |
