Real-number model
=================

``model/viogap.sv`` is a SystemVerilog model of the whole reference with real-valued signals, for chip-level
simulation and for planning the production trim. It follows the core's own equations, and every parameter is fitted at
one corner from transistor runs of the circuit with the extracted core. The ``model`` bench makes those runs, writes
the parameters into ``viogap_params.svh`` in its run folder, runs the model in Icarus and compares it with the
transistors.

Equations
---------

The model works in kelvin, with T0 = 300.15 K (27 C) and VT = kT/q. The unit U is one matched R1 segment (R2 = 4 U).

    VBE1 = VG0 - (VG0 - VBE1(T0)) T/T0 - (ETA - 1) VT ln(T/T0) + VBE_LEAK L(T)

    V_U = N(T) VT ln 8 / 2,   N(T) = N0 + N1 x + N2 x^2 + N_LEAK L(T),   x = (T - T0) / 100 K

    VBG = VBE1 + V_U (R1 + R0) - Icomp R0

    vcore = VBG (DIV0 + DIV1 x + DIV2 x^2)

    vref = GAIN(range) (vcore + OFS(range, T))

V_U is the drop on one unit segment at the string current, so the PTAT term reads 2 (R0 + R1) / R2 VT ln 8 N(T). N(T)
holds the emission coefficient, which rises with temperature in the npn13G2 card, and the small difference between the
Q1 and Q2 emitter currents. L(T) is the leakage shape of the compensation, equal to 1 at 125 C:

    L(T) = exp(ICOMP_XTI ln(T / 398.15 K) + ICOMP_EG (1 - 398.15 K / T))

    Icomp R0 = ICOMP_MV L(T) R0(code) / R0(2)

The leakage terms in VBE1 and N(T) are needed because the pair's own currents bend at the hot end with the same shape.
Without them the PTAT gain, fitted as a quadratic alone, left 0.7 mV at 125 C.

The trim codes set R1 and R0 in units of U. A closed switch leaves its own fraction of its segment, which rises with
temperature as exp(RON_TC x):

    R1 = R1_FIX + R1_LSB (code_r1 + RON_LSB (31 - code_r1)) + 4 U (bit 1 of code_r0 ? RON_MATCH : 1)
         + 2 U (bit 0 of code_r0 ? RON_MATCH : 1)

    R0 = R0_FIX + R0_BIT1 (bit 1 ? 1 : RON_R0) + R0_BIT1 / 2 (bit 0 ? 1 : RON_R0)

An unknown (X or Z) trim bit or range gives ``vref`` = NaN. The supply pin is accepted but not used. The model holds
from 3.0 to 3.6 V, where the line regulation row is at most 0.26 mV/V at the four corners and 0.03 mV/V at the
crossing of ff MOS with wcs passives and bcs bipolars at 27 C. Start-up delay, noise and supply rejection are
parameters of the corner only, and ``vref`` follows its inputs at once.

Parameters
----------

=================================== ====================================================== ===========================
Parameter                           Meaning                                                Run
=================================== ====================================================== ===========================
VG0_V, VBE_T0_V, ETA, VBE_LEAK_MV   VBE1 against temperature (vb less the Q1 emitter)      sweep, R1 code 16
PTAT_N0, _N1, _N2, _LEAK            PTAT gain, 2 V_U / (VT ln 8)                           sweep, R1 code 16
R1_FIX_U, R1_LSB_U                  fixed R1 and one LSB, over U, at 27 C                  sweep, R1 code 16
R0_FIX_U, R0_BIT1_U                 fixed R0 and its bit 1 segment, over U, at 27 C        sweep, R1 code 16
RON_LSB, RON_TC                     closed R1 switches over their segments, at 27 C, TC    sweep, R1 code 16
RON_MATCH, RON_R0                   closed matched R1 and R0 switches, at 27 C             sweep, R1 code 16
ICOMP_MV, ICOMP_XTI, ICOMP_EG       Icomp R0 at 125 C and its temperature shape            sweep, R1 code 16
DIV0, DIV1, DIV2                    vcore over vb, with the base current of the pair       sweep, R1 code 16
BUF_GAIN0, BUF_GAIN1                buffer gain on each range                              buffer
BUF_OFS0_MV, _TC, BUF_OFS1_MV, _TC  buffer input offset at 27 C and its TC per 100 K       buffer
T_START_US                          10 us supply ramp to 0.1% of the DC vref, 1.2 V range  circuit
VN_1K_NV                            output noise at 1 kHz, 1.2 V range                     circuit
PSRR_1K_DB                          supply rejection at 1 kHz, 2.4 V range                 circuit
DIE_VBE_MV, DIE_PTAT_PCT,           one die's own errors, 0 unless a bench sets them       --
DIE_ICOMP_PCT
=================================== ====================================================== ===========================

The runs are plain ngspice decks in ``model/decks``. The bench puts the corner header, the extracted core and the
schematic netlists of the other cells after each deck's title, and writes the trim pins of the run into ``pins.inc``.

- ``sweep.sp`` is the whole circuit on the 1.2 V range at R0 code 2, swept in DC from -40 to 125 C in 5 C steps. It
  saves ``vref``, ``vcore``, ``vb``, both emitters and every node of the R1 and R0 strings. At R1 code 16 every core
  parameter comes from it. The drops across the string segments give the resistor ratios and the switch fractions. The
  R0 string carries the R1 current less Icomp, so Icomp R0 is ``r0`` times the current ratio of the R1M0 and R0B1
  segments, less ``r0``. The same deck at R1 codes 0, 16 and 31 gives the transistor curves of the comparison.
- ``buffer.sp`` is the buffer cell with an ideal 2 uA bias, swept from -40 to 125 C at inputs of 1.15 and 1.25 V on
  both ranges.
- ``circuit.sp`` is the whole circuit at the nominal codes. It gives the operating point, the noise at 1 kHz and a
  150 us record after a 10 us supply ramp on the 1.2 V range, then the supply rejection at 1 kHz on the 2.4 V range.

Seven simulations run two at a time, and a corner takes about 80 to 90 s.

Agreement
---------

The bench runs ``model/agree_tb.sv`` with the corner's parameters at every trim code on the 1.2 V range, from -40 to
125 C in 5 C steps. ``agree_mv`` is the largest difference from the transistor sweeps at R1 codes 0, 16 and 31 with R0
code 2. The sweeps at R0 codes 0 and 3 (R1 code 16) check the Icomp R0 scaling that the production trim relies on, and
their figures are printed beside the row.

=================== ======= ======= ======= ======= =========================================
Figure              tt      ss_cold ff_hot  ss_hot  Limit
=================== ======= ======= ======= ======= =========================================
agree_mv            0.235   0.352   0.157   0.352   model_agreement, at most 2 mV
R1 code 0           0.224   0.352   0.128   0.352
R1 code 16          0.140   0.193   0.100   0.193
R1 code 31          0.235   0.341   0.157   0.341
R0 code 0, R1 16    0.164   0.203   0.128   0.203   printed beside the row
R0 code 3, R1 16    0.132   0.201   0.086   0.201   printed beside the row
T_START_US          63.4    87.8    39.5    73.5
VN_1K_NV            205.5   211.0   213.8   246.7
PSRR_1K_DB          83.3    77.0    83.4    78.0
=================== ======= ======= ======= ======= =========================================

The figures come from the ``model`` bench of the CI run of commit 7e8049a on the extracted core. The agreement
figures at ss_hot repeat those at ss_cold, because the sweeps set their own temperature. The largest
differences sit between 110 and 125 C, low at R1 code 0 and high at code 31, so part of the hot-end bend scales with R1
in a way that the fit at code 16 cannot see. At -40 C every code agrees within 0.1 mV.

A chip-level bench instantiates the model with the include file of its corner:

    `include "viogap_params.svh"
    viogap #(`VIOGAP_PARAMS) reference (.temp_c(temp_c), .vdd(vdd), .range(range),
                                        .trim_r1(trim_r1), .trim_r0(trim_r0), .vref(vref));

A missing or garbled file stops the compile.

Circuit fault seen by the model
-------------------------------

The fault ``trim_bits_swapped`` (``tests/faults/trim_bits_swapped.patch``) swaps the gate labels of the R1 switches for
bits 4 and 3 in the trim sheet. Sign-off catches it on the function_tt row. The model bench at tt on the patched
netlist (``signoff sim signoff/viogap.toml model --corner tt`` in a copy of commit 0a12b78 with the patch applied)
fits an R1 step (R1_LSB_U) of 0.0004 U against 0.098 U on the design, because at the nominal code the switch that
closes is no longer the one that the equations assume. ``agree_mv`` rises from 0.26 mV to 132 mV, and the production
trim stops with R1 code 16 24.8 mV below its target on a step of 1.85 mV.

