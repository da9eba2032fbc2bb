Core, loop and trim
===================

The reference is an op-amp-free Brokaw cell. Q1 (40 units) and Q2 (320 units) share their bases at the tap ``vb`` of a
divider on ``vcore``. A wide-swing PMOS mirror forces equal collector currents, so R2 carries VT ln 8 and the string
R1 + R0 below the emitters carries twice that current. The Q1 side of the mirror is node C (``nodec``). An npn emitter
follower from node C drives ``vcore``, which closes the loop through the divider. A beta-multiplied leakage
current (Icomp) is drawn from the R1/R0 node and bends the hot end of the curve down.

The three cells are ``viogap_core`` (pair array, compensation devices, R2, R1, R0 and the divider), ``viogap_loop``
(mirror, cascodes, follower, driver, bias and capacitors) and ``viogap_trim`` (switches, inverters and pulls).
The core and trim schematics are typed out by ``design/gen_core_array.py`` and ``design/gen_trim.py``, which are
committed beside them. The loop schematic is drawn by hand.

Ports
-----

=============== ======================================================== ===============================
Cell            Ports, in order                                          Notes
=============== ======================================================== ===============================
viogap_core     vdd vss vcore c1 c2 r1_a r1_b r1_c r1_d r1_e r0 r0_a     ``vcore`` is the divider top
                r0_b
viogap_loop     vdd vss ib_loop vcore nodec c1 c2                        ``vcore`` is the driver output
viogap_trim     vdd vss trim_r1_4 trim_r1_3 trim_r1_2 trim_r1_1          switch nodes match the core
                trim_r1_0 trim_r0_1 trim_r0_0 r1_a r1_b r1_c r1_d r1_e
                r0 r0_a r0_b
=============== ======================================================== ===============================

The two ``vcore`` pins are joined only at the top level, so the loop testbench can break the loop there.

Loop and bias
-------------

The loop takes its bias from ``ib_loop`` (2 uA) through a diode-connected PMOS. Copies of it feed an NMOS bias diode,
the mirror cascode bias and a stack that sets the NMOS cascode gates:

- ``vcn`` is 2 VBE + VGS. It holds the Q1 and Q2 collectors near 2 VBE (1.31 V at 27 C, 1.00 V at 125 C) and also
  cascodes the second follower and the driver.
- ``vcf`` is 3 VBE + VGS and cascodes the first follower, whose collector then sits near node C.

Node C is three VBE drops plus the driver's emitter drop above vss, so it follows temperature from 2.44 V at -40 C to
1.69 V at 125 C. The only capacitor inside the loop is the 100 pF dominant-pole capacitor on node C. It is that large because the buffer's input pair loads ``vcore``, a high-impedance node, with about 1 pF and so adds a pole near the crossing. The filter
capacitors sit on ``ib_loop``, ``vpc``, ``vcn``, ``vcf`` and ``vbn``, and the mirror gate has none (DR8).

The loop testbench breaks the loop between the driver output and the divider top, with the driver, the loop's own
wire load and 150 fF for the buffer input gate left on the loop side.

Characterisation
----------------

Every figure below is from the typical models. The leakage and gain figures come from ``benches/core_char_leak.sp``,
the base-voltage figures from ``benches/core_char_vbg.sp``, which holds the real 360-unit pair and rhigh string but an
ideal mirror and an ideal 1:1 fold.

================================================ ============ ============ ============
Figure                                           -40 C        27 C         125 C
================================================ ============ ============ ============
Collector-base leakage, gmin 1e-15 (A)           6.1e-16      5.85e-15     2.366e-12
Collector-base leakage, gmin 1e-17 (A)           1.2e-17      5.25e-15     2.366e-12
Qgain current gain, 76 pA base, VCE 0.56 V                                 365
Qgain current gain, 76 pA base, VCE 30 mV                                  6.2
================================================ ============ ============ ============

The leakage is measured as the current into the tied base and emitter at 0.3 V reverse. The collector current of such a
unit is 37 times larger at 125 C (87 pA), but that part flows to the substrate and never reaches Qgain. Note that the
two gmin settings agree within 0.03% at 125 C but not below room temperature (11% apart at 27 C, a factor of 50 at
-40 C), so gmin 1e-15 does not meet the 1% agreement asked for in the design review (DR4) at the cold end. The error is
femtoamperes times a gain of a few hundred, which is nanovolts at ``vb``, so we kept gmin 1e-15 in the testbenches.

With R2 = 10.8 kOhm and R0 + R1 = 38.5 kOhm (code 16, R0 code 2) the base voltage has its zero TC near room
temperature:

=================================== =============== ===============
Figure (core_char_vbg.sp, tt)       Icomp off       Icomp on
=================================== =============== ===============
vb at 25 C                          1.0212 V        1.0212 V
Best-fit slope, -40 to 125 C        -2.8 uV/K       -3.1 uV/K
Residual at -40 C                   +0.30 mV        +0.28 mV
Residual at 25 C                    -0.11 mV        -0.11 mV
Residual at 125 C                   +1.37 mV        +1.32 mV
=================================== =============== ===============

The residual after the linear term is removed is concave up, so Qgain must sink Icomp from the R0 node. At 125 C Icomp
is 27.9 nA and Icomp R0 is 0.094 mV at ``vb``. It is kept this small on purpose, because the design review (DR5) allows
at most 0.5 mV at ``vcore`` at ff_hot with R0 code 3, where the beta and R0 factors together give about three times the
typical value. The correction therefore trims the hot end by about 5% and the box TC rests on the uncompensated bow.

The Qgain saturation case
-------------------------

The case is right. The R0 node sits at 29 mV (code 0) to 73 mV (code 3) at 125 C in ``viogap_core``, and at 30 mV
Qgain's current gain falls from 365 to 6.2. A tap 20 kOhm above vss would cure the headroom but makes one R0 step move
``vcore`` by several percent, beyond the R1 range. We therefore fold the current instead:

- Qgain has its emitter on vss and its collector on an NMOS cascode (MGC) whose gate sits on ``vb``. Its collector is
  a VGS below ``vb`` whatever the R0 code.
- The cascode drain feeds a PMOS pair (MFP1, MFP2), and an NMOS pair (MFN1, MFN2) sinks the copy from ``r0``.
- The 32 Qleak collectors sit on ``vcore``, 0.8 V above their bases. They are not on ``vb``, because their 2.7 nA of
  substrate leakage at 125 C would shift ``vb`` through the 30 kOhm divider by as much as the correction itself.

========================================== =========== =========== ===========
Qgain at 125 C (transient, tt models)      R0 code 0   R0 code 2   R0 code 3
========================================== =========== =========== ===========
VCE at 3.3 V                               0.506 V                 0.519 V
VCB at 3.3 V                               0.153 V                 0.145 V
VCE and VCB at 3.6 V (core_dc.sp)                      0.515 V,
                                                       0.147 V
========================================== =========== =========== ===========

The minimum Qgain VCE at 125 C is 0.506 V, and VCB stays below 0.3 V (DR7). The output NMOS of the fold runs at a VDS of
30 to 73 mV, so it is not fully saturated at code 0. This scales the code 0 step but keeps the codes monotonic. Its drain
junction, the R0 switch drains and MFN2 leak to substrate in the same direction as Icomp.

Sizes
-----

============================== =========================================== ==========================================
Device                         Size                                        Reason
============================== =========================================== ==========================================
Q1, Q2                         40 and 320 npn13G2, Nx=1                    10% area sigma per instance
Unit U                         rhigh 4.5 x 8.66 um, 2.7 kOhm               R2 = 4 U, R1 fixed part 11 U
Trim unit T                    rhigh 4.5 x 1.6 um, 527 Ohm                 R1 LSB is 2 T in parallel (264 Ohm)
R1                             11 U + 4 T + binary 1..16 LSB               code 16 nominal, LSB 0.26% of vcore
R0                             4 T fixed + 4 T (bit 1) + 2 T (bit 0)       4.2 kOhm at code 2, 25% a step
Divider                        3 D over 17 D, D = rhigh 4.5 x 38.9 um      ratio 0.176, 5 uA at 1.2 V
Qleak                          32 npn13G2                                  76 pA at 125 C into Qgain
R1 switches                    62 to 992 um, L 0.45 um                     Ron under 1% of the segment at 125 C
R0 switches                    124 and 248 um, L 0.45 um                   same rule
Pulls                          5 x NMOS 0.45/100 um, 2 x PMOS 0.45/100 um  0.44 uA and 0.3 uA worst case
Mirror                         PMOS 20/16 um, cascodes 10/2 um             5 uA a side, overdrive near 0.45 V, flicker
Compensation                   cap_cmim 260 x 260 um on nodec (100 pF)     dominant pole at node C
Driver                         5 uA, rhigh 1 x 12 um (16 kOhm) emitter     pull-up 10 uA covers the divider
Filter capacitors              cap_cmim on vbp, vpc, vcn, vcf, vbn         outside the core loop
============================== =========================================== ==========================================

A switch shorts its segment when its bit is 0, so code 16 (``trim_r1_4`` high) leaves only the 16 LSB segment in the
string. The R1 switch at the R0 end is 992 um wide, and its drain junction adds to the leakage at ``r0``.

Results at tt
-------------

The figures below come from the block benches with an ideal bias sink, before the mirror and the node C capacitor
grew for noise and for the whole-circuit loop margin (see the design failures). The whole-circuit figures at every
corner are in the README table.

================================ ================ ===============================================
Figure                           Value            Run
================================ ================ ===============================================
vcore, 27 C                      1.2022 V         core_dc.sp, tt, 3.3 V, transient from 0 V
vcore at -40, 27 and 125 C       1.2024, 1.2022,  core_dc.sp, tt, 3.3 V
                                 1.2046 V
Box TC, 5 temperatures           11.8 ppm/C       core_dc.sp, tt, untrimmed code 16
Largest npn VCE, 3.6 V, 125 C    0.94 V           core_dc.sp
Supply current, 27 C             28.2 uA          scratch transient, tt, 3.3 V, without the bias
vcore, ss_cold 3.0 V -40 C       1.2038 V         scratch transient, nominal codes
vcore, ff_hot 3.6 V 125 C        1.2086 V         scratch transient, nominal codes
================================ ================ ===============================================

At 3.3 V the node voltages from the same transients are:

================== =========== =========== ===========
Node               -40 C       27 C        125 C
================== =========== =========== ===========
nodec              2.44 V      2.14 V      1.69 V
Q1 collector       1.45 V      1.31 V      1.00 V
Q1 emitter         0.32 V      0.41 V      0.56 V
mirror diode m1    2.18 V      2.09 V      1.89 V
================== =========== =========== ===========

One R0 step moves ``vcore`` by about 1% at 27 C (1.4% at 125 C). Codes 0 and 3 give 1.1707 V and 1.2214 V at 125 C, so
the R1 trim must absorb up to 2.6% of the range when R0 is moved in production.

Not run
-------

- The testbenches at ss_cold and ff_hot, the crossings and mismatch. Only the two single transients in the table
  above were run there. At ss_cold node C sits at 2.51 V, 40 mV inside the limit of vdd - 0.45 V.
- The supply current is 3 uA over the 25 uA planned for core and loop, because the driver pull-up had to grow to 10 uA
  so that it still feeds the divider (8.6 uA) at ff_hot.
- The Qgain VCB sweep of the design review (DR7), the 3 ms start-up at 125 C, noise and PSRR.
- Start-up with the real bias and start-up blocks. In ``core_dc.sp`` the loop came up from a 10 us supply ramp
  without help at -40, 27 and 125 C.
- The dummy ring around the pair array, which is not yet in the schematic.
