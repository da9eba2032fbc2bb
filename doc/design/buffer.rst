Output buffer
=============

The buffer is a two-stage Miller amplifier that copies vcore to vref with a gain of 1 or 2. An sg13_hv PMOS pair takes vcore at 1.2 V on both ranges, an NMOS mirror loads it, and an NMOS common-source stage with a 30 uA PMOS source drives vref. The rppd ladder from vsense to vss has two equal halves. An NMOS range switch connects the amplifier's feedback input (fb) to the top of the ladder for gain 1 or to its middle (mid) for gain 2. The feedback input is a gate, so the switch carries no DC current and its resistance does not enter the gain.

Every current comes from the 2 uA that the bias block sinks from ib_buf through the diode MPB. The tail and the output source are unit copies of that diode.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - 3.0 to 3.6 V
   * - vss
     - ground
     - ground and substrate
   * - vcore
     - input
     - 1.2 V from the core, drives the gate of MP2
   * - ib_buf
     - bias
     - 2 uA sunk by the bias block through the diode MPB
   * - range
     - input
     - CMOS level, 0 selects gain 1, vdd selects gain 2, weak pull-down
   * - vref
     - output
     - amplifier output (force), 10 to 100 pF, no DC load
   * - vsense
     - input
     - top of the feedback ladder (sense), tied to vref at the top level

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - MPB, MPT, MPO
     - unit 4 um / 2 um, 2, 5 and 30 fingers
     - 2 uA diode, 5 uA tail, 30 uA output source. The saturation voltage of 0.17 V leaves MPO 0.4 V of margin at 2.4 V out and 3.0 V supply.
   * - RF
     - rhigh 0.5 um x 100 um, five folds
     - 1.5 MOhm from the diode to MPO's gate (``source_gate``), no DC
   * - CF
     - cap_cmim 116 um x 116 um
     - 20 pF from ``source_gate`` to vdd, a pole near 5 kHz, large against MPO's gate-drain capacitance to vref
   * - MPY
     - 2 um / 1 um
     - bypasses RF while ``ready`` is low, so MPO follows the diode during the supply ramp
   * - MVP, MVN
     - 0.5 um / 100 um and 0.5 um / 16 um
     - vcore detector, trips between 0.88 and 1.01 V, above the start-up detector
   * - MRP, MRN
     - 0.5 um / 2 um
     - inverter, ``ready`` at vdd in operation
   * - MP1, MP2
     - 80 um / 4 um, 8 fingers
     - 320 um2 each for offset and flicker noise, bulk on the tail node to avoid the body effect
   * - MN1, MN2
     - 12 um / 12 um
     - same W/L as the MNO fingers, so x sits at the mirror voltage. Long, so the mirror gm (19 uS) stays well below the pair gm (37 uS).
   * - MNO
     - 72 um / 6 um, 12 fingers
     - 12 times the mirror W/L for 30 uA, with a shorter L to keep the capacitance on x low
   * - CC
     - cap_cmim 125 um x 125 um
     - 23 pF Miller capacitor, sized against slew overshoot at a range change into 100 pF
   * - RZ
     - rppd 1 um x 70 um
     - about 18 kOhm nulling resistor
   * - RL1 to RL8
     - rppd 1 um x 192 um
     - 50 kOhm units, 400 kOhm in all, 6 uA at 2.4 V
   * - MSW1, MSW2
     - NMOS 2 um / 0.45 um
     - range switch, an NMOS conducts because fb is at 1.2 V on both ranges
   * - MPI, MNI
     - 0.6 um / 4 um and 0.3 um / 4 um
     - range inverter, weak, so a pin held at mid-rail draws about 2 uA
   * - MPD1 to MPD3
     - NMOS 0.3 um / 100 um in series, gates at vdd
     - pull-down, 0.33 uA when range is driven to vdd at tt, 3.3 V and 27 C, 0.58 uA at ff, 3.6 V and -40 C

Estimated wire loads are placed on vref (50 fF), vsense (30 fF), ib_buf (30 fF), fb, x and mid (20 fF each).

Operating point
---------------

At tt (3.3 V, 27 C, range 0) the pair carries 2.5 uA a side with a gm of 37 uS. The tail node sits at 1.86 V, and x and the mirror node sit at 0.79 V and 0.80 V. MNO carries 27 uA, because 3 uA of the 30 uA source flows into the ladder, and its gm is 216 uS. The buffer draws 37.2 uA from vdd on either range. That figure includes the 2 uA of the ib_buf diode, which is the same current the bias block counts as its output.

Compensation
------------

The output pole at 100 pF (gm of MNO over the load) sits near the gain-1 crossing, so a nulling resistor of 1/gm would leave about 45 deg. We make RZ about four times 1/gm instead, which puts the Miller zero in the left half plane just above the crossing at 100 pF. RZ must stay below 1/gm1 (27 kOhm). Above that value the loop gain flattens near 0 dB between the zero and the output pole, and the crossing jumps to several megahertz, where the parasitic poles decide the margin.

With 10 pF the output pole moves up tenfold and the margin is above 90 deg at every corner.

The Miller capacitor was later raised from 18 to 23 pF. A range change into 100 pF makes the output slew on the
30 uA source, and with 18 pF it then ran 140 mV past 2.4 V (2.54 V at tt in ``range_edge``), although the linear
margin was 71 deg. The margins in the table below are from the 18 pF design. With 23 pF the whole-circuit
``buffer_loop`` gives 76 deg at 228 kHz (gain 1, 100 pF) and 77 deg at 120 kHz (gain 2, 100 pF) at tt.

Results
-------

The loop is broken between vref and vsense with the load on vref. Voltage and current injection give the return ratio (benches/buffer_loop.sp). Figures below come from the schematic netlist, with an ideal 1.2 V source for vcore and an ideal 2 uA sink for the bias.

.. list-table:: buffer_loop, phase margin (deg) and crossing (kHz)
   :header-rows: 1

   * - Corner
     - gain 1, 10 pF
     - gain 1, 100 pF
     - gain 2, 10 pF
     - gain 2, 100 pF
   * - tt
     - 108 at 367
     - 68 at 270
     - 95 at 165
     - 71 at 148
   * - ss_cold
     - 118 at 459
     - 75 at 308
     - 99 at 182
     - 75 at 163
   * - ff_hot
     - 98 at 301
     - 61 at 229
     - 91 at 144
     - 66 at 129

The DC loop gain is 82 to 90 dB. The worst margin is 61 deg at ff_hot, gain 1, 100 pF, where the output pole is lowest.

.. list-table:: buffer_step, 100 pF
   :header-rows: 1

   * - Corner
     - settle_up_us
     - settle_down_us
     - idd_ua (range 0 / 1)
     - vref_v (range 0 / 1)
     - psrr_1k_db
   * - tt
     - 9.9
     - 6.8
     - 37.2 / 37.0
     - 1.19999 / 2.39996
     - 121
   * - ss_cold
     - 9.6
     - 6.1
     - 37.1 / 36.9
     - 1.19999 / 2.39997
     - 119
   * - ff_hot
     - 12.4
     - 7.8
     - 37.3 / 37.1
     - 1.19999 / 2.39994
     - 120

Settling counts from the start of the 100 ns range edge to the last sample outside 0.1% of the DC value of the new range. The rising step is the slower one, because it slews on the 30 uA source less the ladder current and then settles at gain 2.

The supply rejection of 120 dB holds only with the ideal bias sink, whose current does not move with vdd. With a 100 MOhm shunt across the sink it falls to 118 dB at tt. In the chip the bias output impedance and the core set the figure, so the buffer is far from the 72 dB it is allowed.

In the whole circuit the buffer's share of the 100 kHz rejection (``vref`` less twice ``vcore`` in ``psrr``, 2.4 V range) is 46.2, 45.7, 47.2 and 45.1 dB at tt, ss_cold, ff_hot and ss_hot, with C7 gone from the bias. It is set by ripple on the bias current, which MPO copies 15 times onto the output node. MPO's gate is therefore fed from the diode through RF, with CF holding it to vdd, so MPO keeps its gate-source voltage near 100 kHz. A filter alone delays MPO at power-up, and a buffer that starts after vcore slews and overshoots (see the design failures). MPY shorts RF until the detector sees vcore above about 0.9 V, which is after the bias has come up.

Scratch runs outside the benches, all on the schematic netlist:

- Offset at gain 1 with the kit's MOS mismatch at tt, 40 fixed seeds: 0.60 mV sigma and -0.08 mV mean, against 1.5 mV allowed.
- Output noise at gain 1 at tt from .noise: 65 nV/rtHz at 1 kHz and 190 nV/rtHz at 100 Hz. Flicker noise of the mirror and the pair makes most of it, in about equal parts.
- Range pin at tt, ss_cold and ff_hot: left open through a supply ramp it reads 0 V and vref settles at 1.2 V. Driven to vdd through 1 kOhm it draws 0.33 uA at tt and ff_hot and 0.30 uA at ss_cold.
- Range pin held at vdd/2 at tt: the supply current rises by about 2 uA.

Not run
-------

- Mismatch of the ladder halves at gain 2 and its effect on the 2.4 V output.
- Noise and offset at ss_cold and ff_hot, and noise at gain 2.
- The crossings of process, supply and temperature other than tt, ss_cold and ff_hot, and passives against transistors.
- The buffer with the real bias block and core in place of the ideal stand-ins.
- A supply step or ramp on the buffer alone.
