Core layout
===========

The core (``viogap_core``) is drawn by Magic from its schematic netlist. ``layout/core_plan.py`` reads
``build/xschem/viogap_core.spice``, flattens any child subcircuit, and orders every device into rows. Magic then runs
``layout/viogap_core.tcl``, which makes each distinct device once, places the rows and routes them. Nothing about the
device counts or sizes is typed into either script, so a new Qleak count, a new Qgain Nx, other R0 and R1 segments,
other fold devices or another timer capacitor are drawn as the netlist holds them after ``make layout``.

Devices come from three sources:

- npn13G2 units of every Nx in the netlist are the kit's own PCells, made by KLayout into ``build/layout`` and read
  into Magic after ``gds readonly true``. Magic's own npn generator gives GDS that the kit's DRC deck refuses.
- rhigh units are Magic's generator with ``bar 0`` (CntB.h1) and no guard ring. Magic writes them without EXTBlock
  (111/0) and nSD (7/0), so ``core_plan.py finish`` adds both over every rhigh body and head, 0.18 um wider.
- The HV MOS devices are Magic's generator with a guard ring and gate contacts at both ends. A device of ng fingers
  is drawn as ng single-finger devices of w/ng side by side, which LVS merges back into one.
- The capacitors (the timer's CT, cap_cmim 58 x 58 um, and the clamp replica's CRM and CRB, 10 and 12 um a side)
  are the kit's cmim PCell, made by KLayout beside the npn cells. Magic's own generator stops at 30 um a side, and
  with ``guard 1`` it would give a cap_rfcmim. The PCell has no terminals, so the script adds a TopMetal1 tab with a
  TopVia1 onto a Metal5 pad above the plate (plus terminal) and a Metal5 tab below it (minus terminal). Both pads
  take a Via4 to the Metal4 stubs.

Floorplan
---------

From the bottom up:

============================ ======================================================================================
Rows                         Contents
============================ ======================================================================================
pair array                   40 tiles in 5 rows of 8, each 3 x 3 units, inside a ring of dummy units
ratio resistors              one row for each unit size (trim T, ratio U, divider D), shortest first, split into
                             rows no wider than the pair array
compensation                 96 Qleak units in 14 rows, then the clamp replica's QRT, QRG and QRD with Qgain
clamp and fold               the clamp switches, the replica's cascodes and mirrors, MTD, MGC and the fold mirrors,
                             one row of MOS devices that wraps at the core's width
capacitors                   CRM, CRB and the timer capacitor CT
============================ ======================================================================================

Each row is a line of equal cells, bounding box to bounding box (npn units abut, resistors 1.2 um apart, MOS devices
and the capacitor 3 um apart). MOS devices wrap onto a further row where they would pass the widest other row, so the
timer bleeds do not set the width of the core. A routing channel lies below, between and above the rows. The Metal4
spines of the ports and of every net that reaches more than one channel run on the left, and each port is labelled at
the top of its spine. The core measures 262 by 736 um (192,800 um2) and holds 564 devices and 88 dummies. The clamp
replica took it from 534 devices and 158,600 um2. Before the MOS rows wrapped it was 546 by 626 um (342,100 um2).

Matching
--------

- Each tile holds one Q1 unit at its centre and eight Q2 units around it, in the order the schematic lists them, so
  Q1 and Q2 share their centroid in every tile and over the array. A full ring of dummy units (82 units) gives every
  active unit the same neighbours. The dummies have collector, base and emitter on vss.
- Resistor units of one size are interleaved so that each chain is spread evenly along its row (R2 among R1 in the U
  row, the trim segments among each other in the T rows, RT among RB in the D row). Each row ends in a dummy unit
  at either side, with both heads on vss. Every unit is 4.5 um wide, so all rows share one pitch.
- The pair and the resistors keep the orientation of their cells. Nothing is mirrored.

Substrate ties
--------------

The kit's npn13G2 cell has an Activ and pSD ring but no contacts on it. Every npn row gets a contacted pSD strip on
the lower side of each unit's ring, and a Metal1 rail joins the strips along the row. In each dummy unit a short
Metal1 strap ties the rail to the dummy's base, which is on vss, so the array is tied to vss at 82 points around its
edge and every active unit sits beside its own substrate contacts. The Qleak and Qgain rows have the same strips,
tied through the substrate.

Routing
-------

Every terminal leaves its device on a vertical Metal2 stub to a Metal3 track of its net in the channel above or below
the row:

========= ============================ ======================
Device    Up                           Down
========= ============================ ======================
npn13G2   collector, emitter           base
rhigh     R1 head                      R2 head
HV MOS    gate, guard ring             drain, source
cap_cmim  plus (TopMetal1)             minus (Metal5)
========= ============================ ======================

Drain and source stubs run on Metal4, because the gate contacts at both ends of an HV MOS leave no Metal2 path past
them. Their vias sit 0.15 um outward of the contact, because on the 0.45 um wide timer bleeds the gate Metal2 passes
0.1 um above and below it. The capacitor's stubs also run on Metal4. Tracks are 0.4 um wide on a 0.8 um pitch, which keeps the wide-metal spacing of Metal3. Nets
reached only from below a channel take its lower tracks and nets reached only from above its upper ones, so stubs from
the two sides do not meet. Where rows of unequal pitch would still put two stubs on one spot, the upper row moves right
in 0.6 um steps. The script stops with an error if it finds no clear place or if any two stubs come closer than the
Metal2 spacing.

The collector tracks of Q1 (``c1``) and Q2 (``c2``) run at the foot of every channel of the pair array, over the
whole row, with ``c2`` outermost and an empty track beside each. Laid out by net name alone, ``c2`` ran in 15 channels
between the emitter tracks and ``c1`` in 5, which left 887 fF on ``c2`` against 248 fF on ``c1``. The collectors sit on
the sources of the loop's NMOS cascodes and follow supply ripple, so the difference turned ripple into an error
current, and psrr at ss_cold on the 2.4 V range fell from 56.8 dB (schematic) to 54.2 dB. With the two tracks side by
side and no gaps, psrr rose to 58.1 dB, but the 402 fF between them took pm_core at ff_hot down to 52.1 deg. The empty
tracks left 575 and 396 fF with 152 fF between them, which gave 56.4 dB and 53.9 deg. On the repaired core they
carry 613 and 433 fF with 169 fF between them.

The core sheet holds no estimated wire loads, because every bench simulates the extracted core. ``make layout``
copies the schematic netlist to ``build/layout/viogap_core.spice``, where both configurations read it, and the
planner refuses any device it cannot draw.

Verification
------------

``signoff/viogap_core.toml`` checks the drawn core alone. Its row is the PTAT voltage across R2 at 27 C
(``benches/blocks/core_alone.sp``), with the trim taps open and an ideal loop that holds both collector currents
equal through two 100 kOhm collector resistors. It is run at tt and at ss and ff with the resistor and bipolar
extremes (wcs and bcs), at 27 C.

================================ ============================================
Check (``signoff run``)          Result
================================ ============================================
DRC, kit KLayout deck            clean
LVS                              match, 564 devices and 15 ports
extracted wiring                 9,955 fF
core_ptat at tt, ss, ff          54.94 to 54.97 mV (limit 51 to 56.5 mV)
planted fault                    caught by LVS
``make kitrules``                0 violations
================================ ============================================

Magic's extraction (capacitance only) puts most of the wiring on the pair nodes, from the Metal2 inside each npn cell
and the long tracks across the array, and on the Qleak nodes. The ``c1`` and ``c2`` figures include the 169 fF
between them:

======== =============
Node     Extracted
======== =============
e2       1,076 fF
leak     866 fF
vb       814 fF
vcore    781 fF
c2       613 fF
c1       433 fF
e        371 fF
r0       156 fF
start    70 fF
======== =============

Whole circuit
-------------

The whole circuit simulates the extracted core through the entry below in ``signoff/viogap.toml``, so
``make layout layout-extracted`` must run before sign-off::

    [[cell]]
    name = "viogap_core"
    layout = "build/layout/{cell}.gds"
    schematic = "build/layout/{cell}.spice"
    parasitics = "c"
    extracted = "build/layout/{cell}.extracted.spice"

The extracted netlist is Magic's (``signoff extract``), rewritten by ``core_plan.py extracted`` in three ways:

- Every device whose model and nets match a schematic device takes that device's name, and the fingers of a device of
  ng fingers are merged back into one line with w, ad, as, pd and ps summed. The noise bench reads Icomp from MFN2 and
  groups Qgain, Qleak and the fold by name. Drain and source are written in the schematic's order, because the bench
  needs a positive drain current. The dummies and the resistors on unnamed inner nets keep Magic's names.
- ``selft=0`` is put back on every npn13G2, as the schematic has it. Without it every npn13G2 gets its thermal node
  back, and the operating points of tc and startup_slow stall in gmin stepping for over 20 minutes.
- The devices that the schematic lists ahead of its first npn13G2 lead the core: the clamp switches, the clamp
  replica's MOS devices, CRM and CRB. With the whole clamp block in Magic's order the tc operating point at ss_cold
  did not converge; the replica's npn devices and the timer now follow Magic's order, and it converges.

Any schematic device other than a resistor without an extracted match stops the step with an error.

With that entry, ``signoff sim signoff/viogap.toml BENCH --corner C`` gives on the extracted core:

=============== ============ ============ ============ ==========
Row             tt           ss_cold      ff_hot       Limit
=============== ============ ============ ============ ==========
tc              8.72 ppm/C   9.18 ppm/C   18.36 ppm/C  40 ppm/C
pm_core                      92.7 deg     93.5 deg     50 deg
psrr (1 kHz)                 49.1 dB      57.3 dB      55 dB
psrr_100k                    21.6 dB      21.8 dB      40 dB
noise (1 kHz)                             256.9 nV     300 nV
=============== ============ ============ ============ ==========

The psrr rows are on the 2.4 V range. On the schematic, tc at ss_cold is 9.18 ppm/C and psrr at ss_cold 49.4 dB and
21.8 dB at 100 kHz, so the drawn core costs 0.3 dB of rejection and nothing of tc. The misses at ss_cold and 100 kHz
belong to the circuit, not to the drawing. At ff_hot the compensation pair adds 89.7 nV/rtHz to the noise (72.5 nV
Qgain, of which 50.6 nV flicker, and 51.4 nV Qleak shot), beside hand figures of 49.7 and 50.9 nV. The noise bench
stops at ss_cold on the schematic as well, because at -40 C the Qgain base current is -1 fA and the hand figure
refuses it.

Planted fault
-------------

``tests/faults/npn_strips_swapped.patch`` reads the npn cells with their collector and base strips exchanged, a slip
that is easy to make because the two strips look alike. The collector stubs then cross the emitter Metal2, and LVS
reports the shorts.
