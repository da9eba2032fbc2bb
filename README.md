# viogap

viogap is a curvature-compensated bandgap reference for IHP SG13G2. It runs from one 3.0 to 3.6 V supply and gives a
buffered 1.2 V or 2.4 V on `vref` for the ADC and sensor bias of a sensor-interface chip. The core is an op-amp-free
Brokaw cell with 40 Q1 and 320 Q2 npn13G2 units in common-centroid order. A beta-multiplied collector-base leakage
(Icomp) bends the hot end of its curve, R1 and R0 are trimmed from static pins, and a two-stage Miller buffer with an
rppd ladder sets gain 1 or 2 and drives 10 to 100 pF.

```
 vdd ──┬───────────────┬──────────────────────────────┬───────────────────┐
       │               │                              │                   │
  ┌────┴─────┐   ┌─────┴──────────────┐   ┌───────────┴─────────┐  ┌──────┴───────┐
  │ bias     │──>│ loop               │   │ core                │  │ buffer       │
  │ self-    │   │ PMOS mirror, NMOS  │<─>│ Q1 40, Q2 320       │  │ 2-stage      │──> vref
  │ cascode  │   │ cascodes, CC-CC    │   │ Qleak 32, Qgain     │  │ Miller,      │    10-100 pF
  └────┬─────┘   │ follower, driver,  │   │ R2, R1, R0, divider │  │ rppd ladder  │
  ┌────┴─────┐   │ filter capacitors  │   └──────────┬──────────┘  └──────┬───────┘
  │ start-up │──>│        nodec       │              │                    │
  └──────────┘   └─────────┬──────────┘       ┌──────┴──────┐             │
                           └──── vcore 1.2 V ─┤ trim        ├─────────────┘
                                              │ R1 5 bits,  │        range ──> buffer
          trim_r1[4:0], trim_r0[1:0] ────────>│ R0 2 bits   │
                                              └─────────────┘
```

## Results

RESULTS_TABLE

## Running it

The main job builds the netlists from the schematics and runs the function bench at the typical corner:

    make function

The project's own tests (measurement code, netlist structure, generated schematics):

    make test

Both need the machine's tools: ngspice, xschem, the IHP SG13G2 PDK under `PDK_ROOT`, and `signoff`, the project's
sign-off command (`signoff help`). `.ci/run` builds everything, runs the tests, then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`. Only a run whose last line is SIGNOFF PASS is signed off.
Until every open item is closed the verdict is SIGNOFF OPEN, with each open item in `signoff/pending`.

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
| benches | ngspice decks for every row, shared includes, `measure.py` (settling, TC, margin, headroom, noise) |
| benches/blocks | block benches of the first cut, with ideal stand-ins for neighbouring blocks |
| signoff | configuration, copy of the locked limits, open items |
| tests | own tests, their inputs in `tests/cases`, planted faults in `tests/faults` |
| doc | design notes by block, design review, design failures |
