===============================================
blocksizer: Column Converter Datasheet
===============================================

1 Comparator adc_comparator
===========================

The comparator of the column converter is a strong-arm latch with an NMOS
input pair. Its two latch nodes (p1, p2) carry an integration capacitor each,
which sets the integration time t1 and so the noise. The latch outputs (x1, x2)
drive two equal inverters, which drive an SR latch of two NOR gates, and two
more inverters buffer the SR latch to the output pins. The inverters between
the latch and the SR latch keep the load on x1 and x2 the same whatever the
SR latch holds (section 4.5). The clock input passes through two inverters of the cell, so
the XSPICE logic of the slice drives only gate loads. The latch evaluates
while CLK is high and resets while it is low. OUTP goes high when INP is above
INN.

The cell is generated from the dataclass Comparator in
blocksizer/cells/comparator.py. The SPICE netlist (build/spice/adc_comparator.spice)
comes from a jinja2 template, and the layout (build/gds/adc_comparator.gds) from
the kit's PCells sg13_lv_nmos, sg13_lv_pmos, ptap1 and ntap1, both written by
``make``.

The ports of the cell are listed in the following table, in the order of the
subcircuit.

.. list-table:: Ports of adc_comparator
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - INP
     - input
     - top plate of the DAC, sampled at VCM
   * - INN
     - input
     - reference input, tied to the VCM pin
   * - CLK
     - input
     - 1.2 V CMOS clock, evaluation while high
   * - OUTP, OUTN
     - output
     - latched decision, held through the reset phase
   * - VDD, VSS
     - supply
     - 1.2 V (1.08 V to 1.32 V) and 0 V

2 VCM and the input pair
========================

VCM is 0.45 V, and the input pair is NMOS. The top-plate switch is an
sg13_lv_nmos device of L = 0.5 um. The choice follows from the switch overdrive
at ss, -40 C and VDD = 1.08 V, which must be at least 150 mV. The overdrive is
the gate-source voltage less the threshold, both as magnitudes, with the source
at VCM (body effect included, threshold at Id = 100 nA W/L and a drain-source
voltage of 50 mV). It is given in the following table for the four candidate
switches.

.. list-table:: Top-plate switch overdrive at ss, -40 C, 1.08 V (mV)
   :header-rows: 1

   * - VCM
     - NMOS L 0.13 um
     - NMOS L 0.5 um
     - PMOS L 0.13 um
     - PMOS L 0.5 um
   * - 0.35 V
     - 141
     - 319
     - -315
     - -222
   * - 0.45 V
     - 31
     - 208
     - -203
     - -108
   * - 0.50 V
     - -24
     - 152
     - -147
     - -51
   * - 0.70 V
     - -242
     - -69
     - 79
     - 178
   * - 0.80 V
     - -351
     - -179
     - 192
     - 293

The NMOS switch of L = 0.5 um holds 150 mV up to VCM = 0.502 V, and the PMOS
switch of L = 0.5 um from 0.676 V. The top plate swings about VCM +/- 0.36 V in
the first decision, so it stays between the rails only for VCM from 0.36 V to
0.72 V at 1.08 V. The PMOS window (0.676 V to 0.72 V) leaves no margin, while
the NMOS window (0.36 V to 0.50 V) does. VCM = 0.45 V gives the NMOS switch
208 mV of overdrive at ss, -40 C, 331 mV at ss, 125 C, and 6.6 kOhm um of
on-resistance at the cold corner. The lowest top-plate level is then 0.09 V.

At VCM = 0.45 V an NMOS input pair of long channel works near threshold, where
its gm/Id is high (7.8 at ss, 125 C and 9.6 at tt for Vgs = 0.40 V), and its
channel noise factor is 0.8 against 1.2 to 1.5 for sg13_lv_pmos. A PMOS pair at
a high VCM would have about 0.38 V of source-gate voltage at 1.08 V.

The figures of this section were made by
``PDK=ihp-sg13g2 ngspice -b tools/vcm_overdrive.sp`` and
``PDK=ihp-sg13g2 ngspice -b tools/comparator_devices.sp``, run by hand, each in
a folder holding a copy of the kit's .spiceinit.

3 Device sizes
==============

The sizes below were set by the hand calculation of section 4. They are the
defaults of the dataclass until the optimiser of release 1 writes
design/adc.toml.

.. list-table:: Device sizes of adc_comparator
   :header-rows: 1

   * - Devices
     - Group
     - Type
     - W (um)
     - L (um)
     - Fingers
   * - MI1, MI2
     - input pair
     - nmos
     - 8.0
     - 1.2
     - 1
   * - MC1, MC2
     - integration capacitors on p1, p2
     - nmos
     - 7.0
     - 1.3
     - 1
   * - MT1, MT2
     - tail, drawn as two halves
     - nmos
     - 1.0 each
     - 0.13
     - 1
   * - ML1, ML2
     - latch
     - nmos
     - 3.0
     - 0.6
     - 1
   * - ML3, ML4
     - latch
     - pmos
     - 1.5
     - 0.3
     - 1
   * - MR1 to MR4
     - reset of x1, x2, p1, p2
     - pmos
     - 1.0
     - 0.13
     - 1
   * - MXN1, MXN2 and MXP1, MXP2
     - latch output buffers
     - nmos, pmos
     - 0.5 and 1.0
     - 0.13
     - 1
   * - MSN1 to MSN4 and MSP1 to MSP4
     - SR latch of NOR gates
     - nmos, pmos
     - 0.5 and 1.0
     - 0.13
     - 1
   * - MON1, MON2 and MOP1, MOP2
     - output inverters
     - nmos, pmos
     - 0.5 and 1.0
     - 0.13
     - 1
   * - MCN1A, MCN1B, MCN2A, MCN2B and MCP1A, MCP1B, MCP2A, MCP2B
     - clock buffer, each inverter drawn as two halves
     - nmos, pmos
     - 0.5 and 1.0 each
     - 0.13
     - 1
   * - MDN1, MDN2 and MDP1, MDP2
     - dummies at the ends of the strong-arm rows, every terminal on the supply
     - nmos, pmos
     - 3.0 and 1.0
     - 0.13
     - 1

4 Hand calculation
==================

All LSB figures below are 10-bit LSB (781 uV) referred to VIN through the
plan's attenuation of 0.9, so 1 LSB at VIN is 703 uV at the pins. The device
figures come from ``PDK=ihp-sg13g2 ngspice -b tools/comparator_bias.sp``, run by
hand. During t1 the input pair sees Vgs of about 0.40 V (VCM less the drop of
the tail switch), the latch nmos has its source near 0.7 V, and the
integration capacitor its gate between 0.76 V and VDD.

4.1 Offset
----------

The pin offset is the input pair's threshold mismatch together with the latch
nmos mismatch divided by the gain of the first integration phase. The kit's
coefficient for sg13_lv_nmos is 3.9 mV um, so the pair of W L = 9.6 um2 gives
3.9 x sqrt(2) / sqrt(9.6) = 1.78 mV. The latch nmos pair (W L = 1.8 um2) gives
4.11 mV at p1, p2. The gain of the first phase is A1 = gm t1 / C = (gm/Id) Vth,
with Vth that of the latch nmos. At tt, A1 = 9.60 x 0.343 V = 3.3, which refers
the latch mismatch to 1.25 mV at the pins.

The pin offset sigma is therefore sqrt(1.78^2 + 1.25^2) = 2.17 mV, or 3.09 LSB
at VIN, against the target of 3 LSB (2.1 mV at the pins) and the limit of
5 LSB. The latch pmos pair (W L = 0.45 um2, 4.6 mV) acts after the gain of both
phases and adds about 0.05 mV if that gain is 3 x A1. These figures are hand
estimates. The mismatch Monte Carlo of the comparator benches replaces them.

4.2 Noise
---------

The comparator noise is sigma^2 = 4 k T gamma / (gm t1) with t1 = Vth C / I
(study 3.4, "An 11-bit 2MS/s column parallel SAR-RAMP ADC for ToF imager
readout", section 3.4), which gives gm t1 = (gm/Id) Vth C. The allocation of
0.40 LSB at VIN is 281 uV at the pins, and it holds at 125 C. The figures at
ss, 125 C and at tt are given in the following table.

.. list-table:: Comparator noise by hand
   :header-rows: 1

   * - Figure
     - ss, 125 C
     - tt, 27 C
   * - gm/Id of the input pair at Vgs 0.40 V
     - 7.75
     - 9.60
   * - gamma of the input pair (model sid / 4 k T gm)
     - 0.807
     - 0.791
   * - Vth of the latch nmos, source at 0.7 V
     - 0.324 V
     - 0.343 V
   * - integration capacitor at 0.9 V
     - 108.5 fF
     - 114.5 fF
   * - extracted wiring on p1
     - 17.6 fF
     - 17.6 fF
   * - devices on p1 (estimate)
     - 6 fF
     - 6 fF
   * - gm t1
     - 3.32e-13 F
     - 4.55e-13 F
   * - sigma at the pins
     - 231 uV
     - 170 uV
   * - sigma at VIN
     - 0.329 LSB
     - 0.241 LSB

The wiring on p1 is the sum of the capacitors with one end on p1 in the
netlist that signoff extracts, given by
``python3 -m blocksizer wiring build/signoff/adc/netlists/adc_comparator.spice p1 p2 x1 x2``
after ``signoff run signoff/adc.toml``. Its test holds the sum against a
hand-added netlist (tests/cases/extracted_small.spice). The 6 fF of the input pair drain, the latch
nmos source and the reset pmos drain is an estimate from the junction figures
of tools/comparator_devices.sp. Without the integration capacitors, C would be
about 23 fF and sigma about 0.55 mV at the pins, which is why they are drawn.
The same netlist gives 22.0 fF of wiring on p2, and 24.6 fF on x1 against
23.6 fF on x2, because the routing is not mirror symmetric. That difference is
a systematic offset source, which the offset bench of the comparator will
measure.

4.3 Decision time
-----------------

The input pair carries 32.9 uA a side at ss, 125 C and Vgs = 0.40 V, so
t1 = 0.324 V x 132 fF / 32.9 uA = 1.30 ns. The regeneration that follows
starts from A1 times the input, which for a 0.25 LSB input is about 0.5 mV at
p1, p2. The half-clock budget is 15.6 ns at ss_hot. The decision time measured
on the schematic is given in section 4.5.

4.4 Current
-----------

Each decision discharges p1, p2 and x1, x2 and the reset recharges them. With
132 fF on each of p1 and p2 and a full swing at 1.2 V, these nodes take about
2 x 0.132 pF x 1.2 V = 0.32 pC a decision. At 27 decisions a conversion and
1 MS/s this is 8.5 uA of the plan's comparator allocation of 10 uA. The
latch outputs, the clock buffer and the logic add their own charge, and section
4.5 gives the simulated whole.

4.5 Schematic check
-------------------

The schematic netlist was simulated at the three corners by
``PDK=ihp-sg13g2 ngspice -b tools/comparator_decision.sp`` (run by hand, 62 s of
CPU, in a folder holding the kit's .spiceinit). The clock is a 32 MHz d_osc
into a dac_bridge, INN is at VCM = 0.45 V, and each output drives 5 fF. Each
measured decision follows a decision of the opposite sign at 10 mV, and the
input is 0.25 LSB at VIN (0.176 mV at the pins). The figures are given in the
following table.

.. list-table:: Schematic check of adc_comparator
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - decision time, CLK edge to output at VDD/2
     - 3.06 ns
     - 3.80 ns
     - 2.39 ns
   * - decision of the right sign at +/-0.176 mV
     - yes
     - yes
     - yes
   * - input that reverses the previous decision
     - 0.02 mV or less
     - 0.02 mV or less
     - 0.02 mV or less
   * - p1 down to VDD - 0.4 V after the CLK edge
     - 1.25 ns
     - 1.63 ns
     - 0.93 ns
   * - tail current, first 1 ns
     - 106 uA
     - 81 uA
     - 145 uA
   * - VDD charge a decision
     - 406 fC
     - 366 fC
     - 469 fC
   * - current at 27 decisions a 1 us conversion
     - 11.0 uA
     - 9.9 uA
     - 12.7 uA

The decision at ss_hot takes 3.80 ns of the 15.6 ns half clock. The reversal
search resolves 20 uV, so the previous decision shifts the trip point by no
more than that. A first version of the cell drove the SR latch (then of NAND
gates) from x1 and x2 directly. Its input load depended on the state of the SR
latch, and the same deck found that an input of 0.82 mV (tt) to 1.04 mV
(ss_hot) was needed to reverse the previous decision. The inverters between
the latch and the SR latch were added for that reason.

The schematic has no wiring, so the hand figures of sections 4.2 to 4.4 are
compared here without it. By hand, 114.5 fF on p1 and 32.9 uA a side give
0.324 V x 114.5 fF / 32.9 uA = 1.13 ns for a fall of one latch threshold, or
1.39 ns for the 0.4 V fall that the deck times, against 1.63 ns simulated. The
simulated tail current of 81 uA is 41 uA a side against 32.9 uA by hand, since
the drain of the input pair starts at VDD and not at 0.6 V. The simulated charge
of 366 fC to 469 fC a decision includes the latch outputs, the clock buffer and
the logic, against 0.32 pC by hand for p1 and p2 with their wiring.

The current of the comparator at tt and ff_cold exceeds the plan's allocation
of 10 uA by 1.0 uA and 2.7 uA. The allocation is not a row of the
specification. The row of the column (50 uA) is open until the current bench
on adc_slice exists, and the excess is listed in signoff/pending.

5 Layout
========

The layout is a stack of four tap rings, centred on one vertical axis. From
the bottom up, an ntap ring holds the clock buffer pmos. A ptap ring holds the
row of the integration capacitors and the clock buffer nmos and, over a shared
VSS rail, the strong-arm nmos row. An ntap ring holds the strong-arm pmos row
and, over a shared VDD rail, the logic pmos row, and the last ptap ring holds
the logic nmos row. The rings are the cell's only body ties. The rings of one
supply are joined by Metal2 straps at both edges of the cell.

Every row is mirror symmetric about the axis. The right device of a mirrored
pair is drawn as the mirror image of the left one, so MI2, ML2, MC2, ML4, MR2
and MR4 mirror MI1, ML1, MC1, ML3, MR1 and MR3. The logic is mirrored in the
same way, with the NOR gate and output inverter that drive q2 and OUTP facing
those that drive q1 and OUTN. The tail is drawn as two halves (MT1, MT2), so
that no device lies on the axis, and a dummy of minimum length ends each
strong-arm row. Each inverter of the clock buffer is drawn as two halves in
the same way, so that CLK, clkb and clki mirror themselves.

The rows face routing channels. A row below a channel climbs to it on Metal2, a
row above descends on Metal4, and the tracks run on Metal3. The nets in the
same places of a mirrored pair form a net pair (p1 and p2, x1 and x2, INP and
INN, y1 and y2, and so on). A net pair shares one track level where each net
stays on its own side of the axis. The cross-coupled x1 and x2 reach both
sides, so they take two adjacent levels, and a VSS shield level is drawn on
each side of the two. Each of them then sees the other on one side and the
shield on the other, and the nets beyond the shields see both alike. A
mirrored layout cannot give the two nets one level, because any path that
crosses the axis meets its own mirror image there. Nets that reach two
channels cross on Metal5 columns beside the rows, the nets of a pair on
mirrored columns and the self-mirrored clki on both sides. Every port is
labelled on its Metal3 track or, for VDD and VSS, on the ring's Metal1.

The test tests/test_symmetry.py holds the drawn cell equal to its mirror image
on every drawing layer, less the two bands between shields (x1 and x2, q1 and
q2). Within those bands the vertical wires of both nets run to the farther of
the two levels, so that only the vias and the tracks themselves differ.

6 Sign-off
==========

``signoff run signoff/adc.toml`` runs the kit's DRC and LVS on the built cell,
extracts it with wire resistance, and plants the fault guard_ring_deleted. The
fault's patch (tests/faults/guard_ring_deleted.patch) removes every tap ring
piece and keeps the Metal1 frame over them, and LVS of adc_comparator catches
it: the transistor bodies are left off VDD and VSS. The locked rows of the
slice are open and listed in signoff/pending, since no bench and no slice
exists yet.

7 CI
====

CI (.ci/run) installs the package, builds every view, runs the tests and
signoff, and prints signoff/pending. On a clean clone of main with an empty
HOME and a copy of the shared folder beside it, on this machine of 8 cores
with the Python packages already installed, it took 18 s of wall time and 25 s
of CPU (measured with ``time`` around ``CI=true bash .ci/run``). signoff took
about 11 s of that, most of it the kit's DRC. The plan sets 45 minutes on 2 cores for the final suite. No bench
runs in CI yet, so the CPU time of each bench is not recorded.
