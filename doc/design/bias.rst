Bias generator and start-up
===========================

The bias generator ``viogap_bias`` is a beta-multiplier current reference
built from self-cascode sg13_hv devices. Every transistor of the reference
and of the outputs is split into a lower and an upper half with a common
gate. The upper half is 16 times stronger, so it holds the lower half near
0.17 V and acts as its cascode without a separate cascode bias branch. An
NMOS diode unit and four ratio units (K = 4) with an rppd degeneration
resistor set 1 uA in each of the two branches. A self-cascode PMOS mirror
closes the loop. Each output pin sinks 2 uA through two repeated NMOS units,
which are copies of the diode unit.

The reference has a stable zero-current state with ``kick`` (the NMOS gate
line) at vss and ``pgate`` at vdd. The start-up cell ``viogap_startup``
removes it by sourcing current into ``kick``.

The start-up has two detectors, each an NMOS on vcore against a 0.5u/200u
PMOS pull-up whose gate is on vss. The bias detector (MBN, 4u/2u) trips at
vcore = 0.38 to 0.68 V. While vcore is below it, ``dead_bias`` holds a
0.5u/100u NMOS follower on, which injects about 0.5 uA into ``kick_bias``
and lifts the bias out of its zero state.

The core detector (MDN, 1.5u/10u in strong inversion) trips higher, at
vcore = 0.54 to 0.84 V, where the pair already conducts and lifts node C of
the core loop by itself. While ``dead`` is high, MIN sets a current in the
PMOS diode MIP, and MKP (half of MIP) sources 1.0 to 3.1 uA into
``kick_core``, node C. A PMOS reaches node C at any supply, so the kick
holds through a supply that pauses at 2.5 V. Once ``dead`` falls, MOFF
ties the kick gate ``kick_n`` to vdd. Both trip points lie well below the
1.2 V target at every temperature, so the loop finishes the climb from
below. The kick is slow on purpose, because a 20 uA kick lifted vcore faster
than the buffer slews.

Once both detectors have tripped, only the two pull-ups and the leakage of
the kick devices remain: 0.26 to 0.46 uA (``idd_startup_ua`` below).

Ports
-----

=========== ============= =================================================
Cell        Port          Use
=========== ============= =================================================
viogap_bias vdd, vss      supply and ground
viogap_bias kick          NMOS gate line of the reference, pulled up by the
                          start-up
viogap_bias ib_loop       sinks 2.0 uA to vss, 0.6 V to vdd
viogap_bias ib_buf        sinks 2.0 uA to vss, 0.6 V to vdd
viogap_bias ib_trim       sources 2.0 uA into the trim cell's gate rail,
                          up to vdd - 0.45 V
startup     vdd, vss      supply and ground
startup     vcore         sense input, gate load only
startup     kick_bias     to ``kick`` of the bias, sources current while
                          vcore is low
startup     kick_core     to node C of the core loop, sources current
                          while vcore is low
=========== ============= =================================================

Device sizes
------------

========================== ==================== ===========================
Devices                    Size                 Reason
========================== ==================== ===========================
MPA1, MPB1 (near vdd)      2u/8u                lower half of the PMOS
                                                self-cascode
MPA2, MPB2                 4u/2u                upper half, matches the two
                                                branches across 1.3 V of
                                                Vds difference
NMOS upper half (9 units)  32u/4u, 4 fingers    cascode of the unit, long L
                                                for output resistance
NMOS lower half (9 units)  2u/4u                sets the unit current
R1 (rppd)                  0.5u/200u            400 squares, 1 uA per
                                                branch, small TC
C1 (cap_cmim)              18u x 18u            0.5 pF holding ``kick``
                                                against supply steps
MBP, MDP                   0.5u/200u            detector pull-ups, gates on
                                                vss, off vcore so that vdd
                                                does not couple into it
MBN                        4u/2u                bias trip 0.38 to 0.68 V
MKB                        0.5u/100u            limits the bias kick
MDN                        1.5u/10u             core trip 0.54 to 0.84 V
MIN, MIP                   0.5u/20u, 1u/5u      kick current from ``dead``
MKP                        1u/10u               core kick, half of MIP,
                                                1.0 to 3.1 uA into node C
MOFF                       0.5u/10u             holds ``kick_n`` at vdd once
                                                ``dead`` falls
MPT1 to MPT4               2u/8u under 4u/2u    trim rail source, two copies
                                                of the PMOS self-cascode,
                                                2 uA
RK (rhigh)                 0.5u/100u, 3 folds   0.9 MOhm from ``kick``
                                                to ``kick_f``, the gate
                                                line of the ib_loop units
CKF (cap_cmim)             58u x 58u            5 pF from ``kick_f`` to
                                                vss, a 35 kHz pole
========================== ==================== ===========================

The NMOS units run in moderate inversion (``kick`` at 0.80 V against a
threshold near 0.64 V). We did not go to weak inversion because the mirror
to the outputs would then match worse for the same area. The degeneration
is rppd, because rhigh with its TC1 of -2300 ppm/K would make the current
rise far more steeply with temperature.

Wire loads of 20 to 40 fF are placed on ``kick``, ``kick_f``, ``pgate``,
both outputs, ``dead``, ``dead_bias``, ``kick_n``, ``kick_core`` and vcore.

Operating point
---------------

At tt, 3.3 V and 27 C, with both outputs on PMOS diodes (scratch operating
point of the same netlists as the testbench):

=============== ========
Node            Voltage
=============== ========
kick            0.797 V
pgate           2.077 V
degen           0.102 V
ntap_diode      0.172 V
ptap_mirror     3.024 V
ib_loop         2.111 V
dead            0.9 mV
=============== ========

Results
-------

The testbench ``benches/bias_startup.sp`` holds both cells and a core
stand-in. ib_loop feeds a PMOS diode whose copy drives about 600 kOhm of
rhigh, so vcore (``vcore_stub_v``) rises only once the bias runs. ib_buf feeds a
second PMOS diode, and kick_core is held at 2.0 V through 1 kOhm, near the
operating point of node C. A second pair sees vcore held at 0 V and
kick_core at 1.0 V, which gives the kick current into node C of a stuck
core (``ikick_core_ua``). The supply ramps from 0 V in 10 us and then in
1 ms. Settled values are the mean of the last 10 us of an 80 us run.
``idd_bias_ua`` counts the bias supply pin and both output currents.
``start_us`` is the time after which ib_loop stays above 90% of its
settled value. The line figure comes from a DC sweep of vdd from 3.0 to
3.6 V with the pins on their PMOS diodes.

The testbench runs through ``signoff sim`` (bench ``block_bias_startup``,
``--corner tt,ss_cold,ff_hot,ss_hot``, commit 14f3bfa):

===================== ======= ======= ======= =======
Figure                tt      ss_cold ff_hot  ss_hot
===================== ======= ======= ======= =======
ib_loop_ua            2.011   1.536   2.916   2.228
ib_buf_ua             2.011   1.536   2.916   2.228
ib_trim_ua            2.007   1.533   2.909   2.224
trim_rail_v           2.000   2.061   1.995   2.084
idd_bias_ua           8.04    6.14    11.65   8.90
idd_startup_ua        0.457   0.418   0.453   0.263
start_us              14.5    15.7    14.0    18.1
start_slow_us         424     546     417     505
vcore_stub_v          1.208   1.341   1.045   1.328
ikick_core_ua         3.06    2.88    2.94    1.65
idd_startup_stuck_ua  9.79    9.04    9.58    5.23
leak_kick_core_na     -4e-4   -4e-4   5.7e-3  2.6e-3
ib_loop_line_pct_v    0.51    0.62    0.36    0.35
===================== ======= ======= ======= =======

Note that idd_bias_ua is 11.65 uA at ff_hot. With the 2 uA trim rail the
8 uA budget is just exceeded at tt (8.04 uA), and the current rises with
temperature because the reference is close to PTAT over a resistor of
small TC. The crossing corners of the same bench are in the sweep notes.

The resistor corner moves the output current by about 20% either way,
which is the main process term.

Temperature alone, at tt process and 3.3 V, moves ib_loop from 1.74 uA at
-40 C to 2.53 uA at 125 C.

Scratch DC sweeps of the same netlists at tt and 3.3 V, before the
start-up got its second detector, gave:

- ib_loop is 2.007 uA at 0.6 V on the pin, 2.013 uA at 2.4 V, 2.022 uA at
  3.0 V and 2.036 uA at 3.3 V. The output resistance is above 100 MOhm up
  to 2.7 V and falls near vdd.
- Of the 0.51 %/V line figure at tt, about 0.33 %/V comes from the
  reference itself with the pin held still, and the rest from the pin
  following vdd through its PMOS diode.

The 10 us start-up rises without overshoot.

Trim rail output
----------------

``ib_trim`` is two more PMOS self-cascodes beside the mirror pair, so it
sources two branch currents (2 uA at tt, about 1.5 uA at ss_cold and
2.9 uA at ff_hot) whatever vdd does. It feeds the 3u/5u diode stack that
powers the trim inverters (trim notes). The stack sits at 2.0 to 2.1 V at
every corner, so the upper device MPT2 keeps 0.57 V at 3.0 V and 125 C.
The first stack, two 2u/10u diodes at 2.5 to 2.8 V, left it about 60 mV
there, and ``ib_trim`` then followed vdd into the R1 switches (LR1 in the
design review).

Supply rejection near 100 kHz
-----------------------------

The beta multiplier is a positive-feedback loop with a gain below one, so
the impedance at ``pgate`` is 1/gm of the PMOS diode divided by one less
that gain. The drains of the ratio units, their overlap to ``kick`` and
the wiring put roughly 0.1 pF from ``pgate`` to vss. Supply ripple drives a
current through that capacitance, and ``pgate`` fell behind vdd by 27 dB
at 100 kHz (45 mV per volt, rising 20 dB a decade from 1 kHz). Every
output current carried that ripple, and through the buffer's 30 uA source
MPO it set the 100 kHz rejection of the whole circuit (``psrr``, tt,
34.5 dB with the trim rail already in).

The first fix was C7, a capacitor from vdd to the degeneration node,
which fed in the opposite current. A rise of ``degen`` turns the ratio
units down, so the ratio side draws less from ``pgate`` just when its own
capacitance draws more. The size is a
cancellation, so we checked the window in scratch AC runs of the ``psrr``
bench (``vref`` at 100 kHz, 2.4 V range):

============ ======= ======= =======
C7 side      tt      ss_cold ff_hot
============ ======= ======= =======
none         34.5    40.6    35.0
9 um         40.2    47.6    39.7
10 um        42.3    43.5    41.3
11 um        45.2    40.3    43.6
13 um        51.1    35.5    52.3
============ ======= ======= =======

Figures are in dB, on the schematic core. We first chose 10.5 um, which gave
43.6, 41.9 and 42.4 dB in ``psrr`` at tt, ss_cold and ff_hot on the schematic
but 39.7 dB at ss_cold with the extracted core. With the extracted core, 9,
10 and 10.5 um give 39.2, 41.3 and 42.8 dB at tt, 42.7, 40.8 and 39.7 dB at
ss_cold, and 38.7, 40.5 and 41.6 dB at ff_hot, so C7 is 10 um. The margin is
under 1 dB at ss_cold and ff_hot. Note that a layout of the bias cell
will change the capacitance on ``pgate``, so C7 must be checked again on
the extracted cell. Two plainer fixes did less. A 5.6 pF ``kick``
capacitor gave 36.7 dB at tt, and an RC filter (1 MOhm rhigh, 1.35 pF) on
the gate line of the output units gave 34.0 to 34.8 dB, because its pole
sits near 60 kHz and a lower one would hold back the outputs at power-up.
At 1 kHz C7 changes nothing (``psrr`` 76.3 dB at tt).

Rejection without C7
--------------------

C7 is a cancellation sized against an estimated wire load, so it is to go
once something else holds the row. Without it, and with nothing in its
place, ``psrr_100k`` is 33.4 dB at tt and 32.4 dB at ss_cold (scratch AC
runs of ``psrr`` with the split cascode gate stacks of the loop). Runs with
one block at a time on a quiet copy of the supply put the bias first at
37.4 dB, nearly all of it through ``ib_buf`` into MPO. Holding MPO's
gate-source voltage with an ideal source raised the buffer's own share from
46.1 to 60.6 dB, so MPO's gate line is the path. Every fix that held 40 dB
also delayed a bias line at power-up, and the buffer then slews after vcore
and overshoots. None was kept:

- 10 pF from vdd to ``pgate`` and an RC filter on MPO's gate (1.5 MOhm
  rhigh, 20 pF to vdd): ``psrr_100k`` 43.2, 42.4, 45.4 and 43.5 dB at tt,
  ss_cold, ff_hot and ss_hot (``psrr``, range 1). The capacitor holds
  ``pgate`` at vdd during the supply ramp, so the reference starts only
  after it and creeps up over about 50 us. settle_supply rose to 143 to
  204 us, ss_cold did not settle within 300 us, and startup_peak reached
  1.18 (``startup``).
- 5 pF from vdd to ``pgate`` and both bias outputs on ``kick`` through
  0.9 MOhm with 5 pF to vss (a 35 kHz pole): 40.97, 41.26, 40.89 and
  40.59 dB, and 40.47 to 40.59 dB at 3.0 V and 125 C. startup_peak
  reached 1.105 at ff_hot (``startup``).
- Only the ``ib_loop`` units on the filtered ``kick``, the RC filter on
  MPO's gate with a PMOS that bypasses it until a vcore detector sees
  about 0.9 V, and node C at 40 pF: 40.66, 40.27, 41.71 and 40.70 dB, and
  40.53 to 40.70 dB at 3.0 V and 125 C, with startup_peak at 1.0017 and
  settle_supply at most 93.3 us. startup_slow at ss_cold then took
  119.3 us against 100 us (``startup_slow``). With node C at 30 pF the
  row fell to 39.1 dB at ss_cold, and at 20 pF to 37.2 dB with
  startup_peak at 1.067 (ff_hot, range 1), because vcore then climbs
  faster than the buffer can follow.

The third set is closest. It needs node C to climb slowly enough for the
buffer and quickly enough for the 1 ms ramp at ss_cold, which the start-up
decides: a kick held until the core has gain (review finding LR6) would
shorten the climb from the trip point that makes startup_slow slow.

The fourth attempt is the third set on the new start-up, whose kick into
node C holds until the core has gain, and it is the one kept. C7 is gone.
The ib_loop units sit on ``kick_f`` behind RK and CKF, MPO's gate is
filtered in the buffer with its bypass, and node C is at 40 pF (see the
buffer and loop notes). Every figure below comes from ``signoff sim
signoff/viogap.toml BENCH --corner tt,ss_cold,ff_hot,ss_hot`` with
``--at range=1`` for ``psrr`` and ``--at range=0,1`` otherwise, and the
worst of the settings is given:

===================== ======= ======= ======= ======= ==============
Row                   tt      ss_cold ff_hot  ss_hot  Bench
===================== ======= ======= ======= ======= ==============
psrr_100k (dB)        40.75   40.44   41.56   41.11   psrr
psrr_100k_low_hot     40.77   41.11   40.11   41.11   psrr
psrr, 1 kHz (dB)      73.9    74.9    80.9    80.3    psrr
settle_supply (us)    64.7    89.5    43.0    86.6    startup
startup_peak          1.000   1.000   1.001   1.000   startup
startup_slow (us)     0       0       0       0       startup_slow
startup_slow_peak     1.020   1.025   1.000   1.017   startup_slow
startup_pause_level   1.000   1.000   0.993   0.999   startup_pause
startup_pause_peak    1.020   1.025   1.000   1.017   startup_pause
===================== ======= ======= ======= ======= ==============

The core part of the 100 kHz figure is 48.8 to 51.1 dB and the buffer
part 45.1 to 47.2 dB over the four corners, so the row now holds without
a cancellation, but only by 0.1 to 1.6 dB. startup_pause is 0 us at every
corner. The remaining rows hold as well (pm_core 94.9 deg at ss_hot, dip
settling at most 63.8 us, supply_ringing 1 at ff_hot as on the circuit
with C7, idd at most 106.0 uA, noise at most 246.7 nV/rtHz). We did not
reach the 46 dB we aimed for. The core and buffer parts add at 100 kHz,
so both would have to rise by about 6 dB.

Not run
-------

- Mismatch of the outputs and of the ratio units.
- Noise of the output currents.
- AC supply rejection of the outputs alone, apart from the whole-circuit
  runs above.
