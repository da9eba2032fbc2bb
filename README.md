# viogap

viogap is a curvature-compensated bandgap reference for IHP SG13G2. It runs from one 3.0 to 3.6 V supply and gives a
buffered 1.2 V or 2.4 V on `vref` for the ADC and sensor bias of a sensor-interface chip. The core is an op-amp-free
Brokaw cell with 40 Q1 and 320 Q2 npn13G2 units in a common centroid, drawn in Magic and simulated from its
extraction. A beta-multiplied collector-base leakage (Icomp, 96 Qleak units into one Qgain, both Nx=10) cancels most
of the hot-end curvature, R1 and R0 are trimmed from static pins, and a two-stage Miller buffer with an rppd ladder
sets gain 1 or 2 and drives 10 to 100 pF.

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

Every row of the specification at each corner, worst value over the row's settings, from `.ci/run` in a clean
clone of commit c82b194 (`signoff run signoff/viogap.toml`, all blocks as schematics with estimated wire loads; sigma is
over 50 fixed-seed mismatch samples). The table is typed out by `doc/results_table.py` from that run's
`build/signoff/viogap/spec/values.csv`. Corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, resistors, capacitors
and bipolars wcs), ff_hot (ff, 3.6 V, 125 C, bcs). The headroom rows run at 3.6 V and 125 C with each corner's models.

| Row | Limit | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_tt | -1.0 to 1.0 | % | 0.1877 |  |  |
| function | -3.0 to 3.0 | % | 0.1877 | 0.2993 | 0.7401 |
| tc | at most 40 | ppm/C | 7.134 | 11.33 | 7.135 |
| sigma | at most 6.0 | mV | 5.046 |  |  |
| psrr | at least 55 | dB | 65.48 | 56.81 | 64.71 |
| noise | at most 300 | nV/rtHz | 255.4 | 283.2 | 247 |
| settle_supply | at most 100 | us | 37.81 | 60.5 | 24.31 |
| startup_slow | at most 100 | us | 94.2 | 4.7 | 0 |
| settle_range | at most 20 | us | 9.964 | 15.68 | 6.834 |
| pm_buffer | at least 50 | deg | 56.9 | 58.5 | 56.69 |
| pm_core | at least 50 | deg | 65.83 | 68.01 | 61.31 |
| vce_max | at most 1.2 | V | 0.8883 | 0.8765 | 0.9219 |
| idd | at most 120 | uA | 67.88 |  |  |
| model_agreement | at most 2.0 | mV | not run | not run | not run |
| tc_trimmed (stretch) | at most 10 | ppm/C | not run |  |  |
| line_regulation (stretch) | at most 0.3 | mV/V | 0.172 | 0.2262 | 0.669 |
| qgain_vce | at least 0.3 | V | 0.4665 | 0.4529 | 0.485 |

- The run ends SIGNOFF OPEN. Every binding row is met on the schematics except model_agreement, whose model is not
  built yet. The tc row is met on the schematic, and its figure on the extracted core waits for the drawn core.
- The stretch row line_regulation misses at ff_hot on the 2.4 V range (0.669 mV/V).
- qgain_vce is the project's own row: Qgain stays out of saturation at 125 C for R0 codes 0 to 3.
- The planted fault (`tests/faults/r2_label_typo.patch`, an R2 unit left hanging by a label typo) fails function_tt.
- Noise contributions by block at tt (nV/rtHz at 1 kHz): core 177, loop 142, bias 100, buffer 65.
- Thin margins: startup_slow at tt (94.2 us, a 1.4 mV dip when the 1 ms ramp stops), psrr at ss_cold (56.8 dB),
  noise at ss_cold (283 nV/rtHz).

## Running it

The main job builds the netlists from the schematics and runs the function bench at the typical corner:

    make function

The project's own tests (measurement code, netlist structure, generated schematics, layout planner, kit-rule script):

    make test

Both need the machine's tools: ngspice, xschem, magic, netgen, KLayout's Python module, the IHP SG13G2 PDK under
`PDK_ROOT`, and `signoff`, the project's sign-off command (`signoff help`). `.ci/run` builds the netlists, runs the
tests, draws and extracts the core (`make layout layout-extracted`), measures its kit rules (`make kitrules`), prints
`signoff/pending`, and then runs `signoff run` on `signoff/viogap_core.toml` and last on `signoff/viogap.toml`, so
its last line is the verdict of the whole circuit. Only a run whose last line is SIGNOFF PASS is signed off. Until
every open item is closed the verdict is SIGNOFF OPEN, with each open item in `signoff/pending`.

Longer sweeps run outside CI, and their results, failures too, are kept in `doc/sweeps.rst`:

| Target | What it runs |
|---|---|
| `make crossings` | each block's shortest bench at ss 3.0 V -40 C, ff 3.0 V 125 C, ss 3.0 V 125 C, ss 3.6 V -40 C and passives against transistors |
| `make mismatch` | 200 fixed-seed samples at tt, then 200 with only the Q1 and Q2 units mismatched |
| `make pins` | each pin at vdd/2, all of them at vdd/2 and all open |
| `make tc-codes` | tc at R0 codes 0, 1 and 3 at the three corners |
| `make icomp-lag` | Icomp after a 10 us ramp at 125 C over 3 ms, then with a forced 5% vcore overshoot |
| `make layout-picture` | the picture of the drawn core, `layout/viogap_core.png` |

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
| signoff | configuration, copy of the locked limits, open items |
| tests | own tests, their inputs in `tests/cases`, planted faults in `tests/faults` |
| doc | design notes by block, design review, design failures |
