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

The input pair is NMOS, and VCM is set by the optimiser within the window
derived here (sizing, section 4). At the design point of commit 2c2d0ed it is
0.41 V, where the top-plate switch keeps 252 mV of overdrive at ss, -40 C and
1.08 V. The hand-set design had 0.45 V. The top-plate switch is an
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

The five sized pairs come from design/adc.toml, which the optimiser writes
(sizing, section 4), and the other devices are drawn at the sizes of the
dataclass. The sizes of the design point of commit 2c2d0ed are given in the
following table, with the hand-set sizes of commit 91da9f5 beside them. The
hand calculation of section 4 and the figures of sections 4.5 to 7.7 were
made on the hand-set sizes, at VCM = 0.45 V. Section 7.8 gives the figures of
the design point.

.. list-table:: Device sizes of adc_comparator
   :header-rows: 1

   * - Devices
     - Group
     - Type
     - W (um)
     - L (um)
     - Fingers
     - Hand-set W x L (um)
   * - MI1, MI2
     - input pair
     - nmos
     - 4.9
     - 1.65
     - 1
     - 8.0 x 1.2
   * - MC1, MC2
     - integration capacitors on p1, p2
     - nmos
     - 7.9
     - 0.5
     - 1
     - 7.0 x 1.3
   * - MT1, MT2
     - tail, drawn as two halves
     - nmos
     - 1.97 each
     - 0.13
     - 1
     - 1.0 each x 0.13
   * - ML1, ML2
     - latch
     - nmos
     - 5.9
     - 0.3
     - 1
     - 3.0 x 0.6
   * - ML3, ML4
     - latch
     - pmos
     - 1.3
     - 0.3
     - 1
     - 1.5 x 0.3
   * - MR1 to MR4
     - reset of x1, x2, p1, p2
     - pmos
     - 1.0
     - 0.13
     - 1
     - the same
   * - MXN1, MXN2 and MXP1, MXP2
     - latch output buffers
     - nmos, pmos
     - 0.5 and 1.0
     - 0.13
     - 1
     - the same
   * - MSN1 to MSN4 and MSP1 to MSP4
     - SR latch of NOR gates
     - nmos, pmos
     - 0.5 and 1.0
     - 0.13
     - 1
     - the same
   * - MON1, MON2 and MOP1, MOP2
     - output inverters
     - nmos, pmos
     - 0.5 and 1.0
     - 0.13
     - 1
     - the same
   * - MCN1A, MCN1B, MCN2A, MCN2B and MCP1A, MCP1B, MCP2A, MCP2B
     - clock buffer, each inverter drawn as two halves
     - nmos, pmos
     - 0.5 and 1.0 each
     - 0.13
     - 1
     - the same
   * - MDN1, MDN2 and MDP1, MDP2
     - dummies at the ends of the strong-arm rows, every terminal on the supply
     - nmos, pmos
     - 3.0 and 1.0
     - 0.13
     - 1
     - the same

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
estimates. The mismatch Monte Carlo of section 7.1 replaces them, and the gain
that refers the latch nmos to the pins was measured there at 6.94, twice A1.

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
     - 14.2 fF
     - 14.2 fF
   * - devices on p1 (estimate)
     - 6 fF
     - 6 fF
   * - gm t1
     - 3.23e-13 F
     - 4.44e-13 F
   * - sigma at the pins
     - 234 uV
     - 172 uV
   * - sigma at VIN
     - 0.333 LSB
     - 0.244 LSB

The wiring on p1 is the sum of the capacitors with one end on p1 in the
netlist that signoff extracts, given by
``python3 -m blocksizer wiring build/signoff/adc/netlists/adc_comparator.spice p1 p2 x1 x2``
after ``signoff run signoff/adc.toml`` (section 6.1). Its test holds the sum against a
hand-added netlist (tests/cases/extracted_small.spice). The 6 fF of the input pair drain, the latch
nmos source and the reset pmos drain is an estimate from the junction figures
of tools/comparator_devices.sp. Without the integration capacitors, C would be
about 20 fF and sigma about 0.6 mV at the pins, which is why they are drawn.
The mirrored layout lowered the wiring on p1 from 17.6 fF to 14.2 fF, which
raised sigma at ss_hot from 0.329 LSB to 0.333 LSB, within the allocation of
0.40 LSB. These are hand figures. The noise bench of section 7.2 replaces
them with figures of the extracted cell.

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
1 MS/s this is 8.5 uA of the comparator's allocation of 16 uA in the plan's
current budget. The latch outputs, the clock buffer and the logic add their
own charge. Section 4.5 gives the simulated whole of the schematic, and
section 6.3 that of the extracted cell.

4.5 Schematic check
-------------------

The schematic netlist was simulated at the three corners by
``PDK=ihp-sg13g2 ngspice -b tools/comparator_decision.sp`` (run by hand on the
netlist of the mirrored cell, with the tail and the clock inverters in halves
and the dummies, 55 s of CPU, in a folder holding the kit's .spiceinit). The clock is a 32 MHz d_osc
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
     - 3.10 ns
     - 3.86 ns
     - 2.42 ns
   * - decision of the right sign at +/-0.176 mV
     - yes
     - yes
     - yes
   * - input that reverses the previous decision
     - 0.02 mV or less
     - 0.02 mV or less
     - 0.02 mV or less
   * - p1 down to VDD - 0.4 V after the CLK edge
     - 1.27 ns
     - 1.66 ns
     - 0.95 ns
   * - tail current, first 1 ns
     - 104 uA
     - 80 uA
     - 143 uA
   * - VDD charge a decision
     - 406 fC
     - 365 fC
     - 468 fC
   * - current at 27 decisions a 1 us conversion
     - 11.0 uA
     - 9.9 uA
     - 12.6 uA

The decision at ss_hot takes 3.86 ns of the 15.6 ns half clock. The reversal
search resolves 20 uV, so the previous decision shifts the trip point by no
more than that. A first version of the cell drove the SR latch (then of NAND
gates) from x1 and x2 directly. Its input load depended on the state of the SR
latch, and the same deck found that an input of 0.82 mV (tt) to 1.04 mV
(ss_hot) was needed to reverse the previous decision. The inverters between
the latch and the SR latch were added for that reason.

The schematic has no wiring, so the hand figures of sections 4.2 to 4.4 are
compared here without it. By hand, 114.5 fF on p1 and 32.9 uA a side give
0.324 V x 114.5 fF / 32.9 uA = 1.13 ns for a fall of one latch threshold, or
1.39 ns for the 0.4 V fall that the deck times, against 1.66 ns simulated. The
simulated tail current of 80 uA is 40 uA a side against 32.9 uA by hand, since
the drain of the input pair starts at VDD and not at 0.6 V. The simulated charge
of 365 fC to 468 fC a decision includes the latch outputs, the clock buffer and
the logic, against 0.32 pC by hand for p1 and p2 with their wiring. The
extracted figures are given in section 6.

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

The cell measures 19.34 um by 52.19 um with its n-well, as signoff measures
it in ``signoff run signoff/adc.toml`` (the row comparator_width gives the
width, and the height is the area adc_comparator.area_um2 of 1009.35 um2 in
report.json divided by it). The layout before the repair had an area of
962.95 um2 in the same run.

The test tests/test_symmetry.py holds the drawn cell equal to its mirror image
on every drawing layer, less the two bands between shields (x1 and x2, q1 and
q2). Within those bands the vertical wires of both nets run to the farther of
the two levels, so that only the vias and the tracks themselves differ.

6 After extraction
==================

The figures of this section come from the netlist that signoff extracts from
the built layout with wire resistance (``signoff run signoff/adc.toml``). The
layout before the repair of this section is that of commit af54486, whose
figures were taken by the same commands.

6.1 Wiring of the latch nodes
-----------------------------

The wiring capacitance of each latch node is given in the following table, by
``python3 -m blocksizer wiring build/signoff/adc/netlists/adc_comparator.spice p1 p2 x1 x2``.

.. list-table:: Extracted wiring of the latch nodes (fF)
   :header-rows: 1

   * - Layout
     - p1
     - p2
     - x1
     - x2
   * - before, routed in channels from the left
     - 17.64
     - 21.96
     - 24.63
     - 23.62
   * - mirrored (section 5)
     - 14.22
     - 14.22
     - 20.54
     - 20.50

The two latch nodes of each pair now agree within 0.05 fF. The couplings of p1
and p2 to every other net agree within 0.005 fF, net by net. Those of x1 and x2
agree within 0.05 fF, the largest difference being to clki (section 6.2).

6.2 Trip point
--------------

The bench benches/comparator_trip.sp finds the trip point (VINP - VINN at the
pins) of the extracted cell at each corner. Each step of the search is one
transient of three decisions at a static input, of which the first is
discarded. Both ends of a +/-20 mV bracket are tried first, and where they do
not give opposite decisions no figure is printed, which fails the row. A
bisection then narrows to 10 uV the lowest input at which the decisions are
not all low and the highest at which they are not all high. The trip point is
the middle of the two, and half their distance is printed as memory_mv. The
deck records each step, and the post script blocksizer/bench/trip.py finds
both edges from the steps with the same check of the search as the other
benches (blocksizer/bench/search.py), then rounds the figures. The
own row comparator_trip holds the trip point within +/-0.35 mV (+/-0.5 LSB at
VIN), since a balanced layout leaves only the mismatch, whose sigma is the
offset row. The test tests/test_comparator_trip.py runs the deck on an ideal
clocked stand-in (tests/cases/comparator_standin.spice) with a set offset. It
reads offsets of +/-1.234 mV and +/-19.9 mV within 10 uV, prints no figure at
+/-20.1 mV, just past the bracket, gives the hand decision time of
ln 2 x 100 kOhm x 5 fF = 0.347 ns within 0.02 ns, and fails on a missing or
garbled netlist. The figures of the cell are given in the following table.

.. list-table:: Trip point VINP - VINN at the pins (mV)
   :header-rows: 1

   * - Netlist
     - tt
     - ss_hot
     - ff_cold
   * - schematic
     - 0.000
     - not run
     - not run
   * - extracted, before the repair
     - -3.701
     - -3.174
     - -4.165
   * - extracted, mirrored layout
     - +0.195
     - +0.229
     - +0.195

Before the repair, the hand value from the wiring difference of p1 and p2 was
(4.32 fF / 140 fF) (Id / gm) = 0.031 / 9.6 = 3.2 mV at tt, against 3.70 mV
simulated. The hand value counts only the difference of the total
capacitance, and that layout also coupled p1 and p2 unequally to the clock
nets (clkb 3.3 fF to p1 and 5.9 fF to p2), which was not simulated apart. A second
simulation, made outside the project with its own decks, had found -3.71 mV,
-3.18 mV and -4.16 mV, within 0.01 mV of the bench. The mirrored layout leaves
0.002 fF between p1 and p2, which gives 0.002 mV by the same hand value, so
the remaining 0.2 mV does not come from the latch nodes' capacitance.

The remaining trip point was traced at tt by running the deck by hand (the
run folder that signoff writes, with the kit's .spiceinit) on copies of the
extracted netlist with parts of the wiring taken out. The results are given
in the following table.

.. list-table:: Trip point of extracted netlists with parts of the wiring taken out, tt
   :header-rows: 1

   * - Taken out
     - Trip point
   * - nothing
     - 0.195 mV
   * - every wiring capacitor
     - 0.000 mV
   * - every wire resistance (shorted)
     - 0.195 mV
   * - the capacitors between x1 or x2 and CLK, clkb or clki
     - -0.020 mV
   * - the capacitors on x1 or x2
     - 0.005 mV
   * - the capacitors on p1 or p2
     - 0.225 mV
   * - the capacitors on the logic nets (q, y, s, OUTP, OUTN)
     - 0.210 mV
   * - the capacitors on clki
     - -0.024 mV

The trip point therefore comes from clki, which couples 1.55 fF to x1 and
1.50 fF to x2, and whose edge kicks the latch outputs at the start of each
decision. A KLayout net extraction of the drawn cell (run by hand) shows the
overlaps of clki with x1 and x2 on every pair of layers, and their same-layer
neighbours within 0.3 um, to be mirror images. With the levels of x1 and x2
exchanged, the extra 0.05 fF moved to x2. It follows whichever net of the pair
takes the lower level, which points to the longer-range fringe terms of the
extraction (the kit's Magic rules use a side halo of 8 um). The row holds at
every corner with 0.12 mV to spare, and the figure is left as measured.

6.3 Decision time and current
-----------------------------

The same bench times a decision at 0.1 mV beyond the trip point, and takes the
VDD charge of that decision from one CLK edge to the next (the CLK pin is
driven by the bench and not counted). The current is that charge at 27
decisions a 1 us conversion. The figures are given in the following table.

.. list-table:: Extracted decision time and current of adc_comparator
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - decision time at 0.1 mV, before the repair
     - 4.25 ns
     - 5.53 ns
     - 3.30 ns
   * - decision time at 0.1 mV, mirrored layout
     - 4.32 ns
     - 5.62 ns
     - 3.35 ns
   * - VDD charge a decision, before the repair
     - 579.7 fC
     - 526.0 fC
     - 657.7 fC
   * - VDD charge a decision, mirrored layout
     - 625.7 fC
     - 566.8 fC
     - 712.1 fC
   * - current at 27 decisions a conversion, mirrored layout
     - 16.90 uA
     - 15.30 uA
     - 19.23 uA

The decision at ss_hot takes 5.62 ns of the 15.6 ns half clock, timed to the
rise of the winning output. The outputs resolve later (section 7.4). The
comparator's allocation in the plan's current budget (section 4.4 of the
plan) is 16 uA, within a column budget of 48.5 uA against the specification's
50 uA. At tt the excess of 0.90 uA is taken by the budget's margin, which
leaves the column at 49.40 uA. At ff_cold the comparator draws 19.23 uA, 3.23 uA
over its allocation, and no allocation of the plan has been shown to absorb
that. The optimiser's current model was calibrated on the extracted figures
of section 7.6, and its design point draws 13.16 uA at ff_cold (section 7.8).

The mirrored layout draws 46 fC more a decision than the one before, although
its switched wiring is smaller (p1 and p2 11 fF less, x1 and x2 7 fF less,
clki 12 fF more and clkb 12 fF less). Taking out the capacitors on clki lowered
the charge at tt from 625.7 fC to 502.6 fC, three times the 42.5 fC of clki's
own wiring at 1.2 V. A clock output inverter of twice the width, tried once on
an intermediate layout that drew 627.4 fC and not kept, raised the charge to
636.8 fC, so the clki edge rate is not the cause. The
coupling of clki to p1 and p2 (7.3 fF each) is the next suspect, and was not
tried. The noise
after extraction holds its allocation (0.307 LSB at ss_hot from the noise
bench, section 7.2).

6.4 Step control and CPU time
-----------------------------

The bench limits the time step to 20 ps. On the layout before the repair, at
tt, the same search with a 10 ps limit gave -3.711 mV against -3.701 mV at
20 ps (0.014 LSB), for 164.5 s of CPU against 85.2 s, and a 100 ps limit gave
-3.770 mV (0.08 LSB off). On the mirrored layout a corner takes 109 s of CPU at
tt, 121 s at ss_hot and 109 s at ff_cold, extraction included
(``signoff sim signoff/adc.toml comparator_trip --corner C``, timed with
/usr/bin/time), in 14 or 15 search steps besides the two ends of the bracket.
signoff runs the three corners side by side.

7 Benches after extraction
==========================

The benches of this section run on the netlist that signoff extracts with
wire resistance, at tt, ss_hot and ff_cold. Each deck prints its readings as
records and ends with a completion line. A post script under
blocksizer/bench/ works out the figures, and a missing, truncated or garbled
log fails the run. The decks stand in for the slice with the 10-bit LSB of
781.25 uV at VIN and the attenuation of 0.9 of the plan's noise budget, so
1 LSB at VIN is 703.1 uV at the pins. They read both from
build/spice/adc_bias.param, which ``make`` writes from the port's constants
(blocksizer/equations.py, Port). Each deck runs with reltol 1e-4 and a
200 ps maximum step. The check against a 10 ps maximum step is given in
section 7.7.

The stand-ins are bounds of the design point, not its values. The attenuation
of 0.9 is the least that the Cp budget allows, while the extracted array of
the design point gives 0.969 to 0.975 without the comparator (section 8.5).
A smaller attenuation gives a smaller LSB at the pins, so a figure at the
pins counts more LSB at VIN. The floating plate of the kickback deck is
0.9 pF, the array of 64 units of 9 um2 (0.895 pF at cap_typ), which is the
smallest unit of the study's range, while the design point's top plate is
2.31 pF at ss_hot (section 9.2). A kick of the same charge moves a smaller
plate further. Both stand-ins therefore overstate the kickback, offset,
noise and metastability figures in LSB at the design point, and the rows
hold them as bounds until the slice benches measure them on the slice's own
plates.

The decks type no device size. The twins of the noise benches take the sizes
of MI1, ML1, ML3 and MR3 from build/spice/adc_comparator.param, which
``make`` writes beside the netlist from the same device records, so that a
resized cell or a fault patch reaches them. The clock, the t1 and threshold
search of the two noise benches, and the bracket-then-bisect loop of the
trnoise, meta and kickback benches are kept once, in benches/parts/, and the
decks include them. signoff copies an included file into the run's deck, also
inside a control block, which ngspice itself does not read.

7.1 Offset
----------

The bench benches/comparator_offset.sp finds the trip point (VINP - VINN at
the pins) of one mismatch sample in one transient. INN is held at VCM, which
every deck reads from build/spice/adc_bias.param, and INP at VCM + x. The first decision is discarded. A search
register in the testbench then takes the second decision at +25 LSB at VIN
(+17.58 mV at the pins) and the third at -17.58 mV. A sample whose ends do not
give a high and then a low decision prints no figure, which fails the row.
Six bisection steps from x = 0 follow, which leave an interval of 0.78 LSB
(0.549 mV), and the trip point is its middle. The register changes x only in
the reset phase, while the SR latch holds the decision. A master node relaxes
to x plus the next step in one window, and x relaxes to the master in a
second, each for 35 time constants, so the steps are set and not integrated.
The post script fails a run whose input moved during an evaluation.

The offset of 40 mismatch samples at each corner is given in the following
table (``signoff sim signoff/adc.toml comparator_offset --samples 40 -j 3`` at
commit 96315fe, summarised by
``python3 -m blocksizer.bench.offset --summary values.csv``).

.. list-table:: Offset of the extracted cell, 40 samples
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - sigma at the pins
     - 2.218 mV
     - 2.332 mV
     - 2.190 mV
   * - sigma at VIN
     - 3.15 LSB
     - 3.32 LSB
     - 3.11 LSB
   * - mean at the pins
     - 0.330 mV
     - 0.288 mV
     - 0.330 mV

The row comparator_offset holds the sigma at 2.10 mV, the plan's target of
3 LSB at VIN through the attenuation of 0.9. The hand-set sizes miss it at
every corner, by 6% at tt and 11% at ss_hot, and the design point of the
optimiser meets it (section 7.8). The locked slice
limit of 5 LSB is 3.52 mV at the pins. The seeds are the sample numbers, so
the same draws recur at every corner. A 40-sample sigma has a relative
standard error of about 11%.

The kit draws a threshold sigma of 3.9 mV um / sqrt(W L) for every
sg13_lv_nmos (tests/test_comparator_offset.py reads it from the kit's
mismatch library). A threshold step of 10 mV on one latch nmos moved the
trip point at tt by 1.44 mV, so the latch nmos is referred to the pins by a
gain of 6.94, against the 3.3 of section 4.1. The hand sigma is then 1.88 mV,
or 1.91 mV (2.71 LSB) with the current-factor mismatch of the input pair
(0.5 % / sqrt(W L)). The sampled sigma lies 16% above it at tt. The offsets
that the drawn thresholds of four tt samples predict
(``tools/offset_draws.py``) agree with the bench within 0.37 mV sample by
sample, so a factor of 2 or a swapped sense would show. The nominal tt run
reads 0.27 mV, the middle of its last interval, against 0.195 mV from
comparator_trip.

One sample of the bench takes about 7 s of CPU, so the row's 120 runs took
857 s (``python3 -m blocksizer.bench.times`` on the 40-sample run above,
against 867 s of user time for the whole command). The step check of this
bench is in section 7.7.

7.2 Noise and integration time
------------------------------

The bench benches/comparator_noise.sp measures the integration time t1 and
the input-referred noise. INN is at VCM and INP 1 mV above it, and
the first decision is discarded. t1 runs from clki rising through VDD / 2 to
the common mode of p1 and p2 falling by the threshold of the latch nmos,
counted from the peak that the clki edge lifts p1 and p2 to ("An 11-bit
2MS/s column parallel SAR-RAMP ADC for ToF imager readout", section 3.4). The
threshold is that of a twin sg13_lv_nmos of 3 um by 0.6 um placed in the deck
and biased at the transient's x1 (drain), x2 (gate) and p1 (source) at the end
of t1, with its bulk at VSS.

A strong-arm latch has no DC point while it integrates, so a second instance
of the cell is held at the transient's state at mid-t1. Its CLK is at VDD, its
inputs at VCM, and p1, p2, x1 and x2 are held at the transient's voltages
through inductors of 1 GH, which set the DC point and are open over the noise
band. The hold current into p1 must equal the current that discharges p1 in
the transient at that instant (C dV/dt) within 5%, or no figure is printed.
The four hold currents together are the tail current. The input-referred
density of .noise from 1 kHz to 10 GHz is weighted by the integrate-and-dump
window over t1, so that sigma^2 is the integral of S(f) sinc^2(pi f t1) df.
Twins of the input pair, latch nmos, latch pmos and reset pmos, biased at
their devices' terminal voltages at mid-t1, give gm and gamma. The channel
noise of the devices on p1 (input pair, latch nmos and reset pmos) integrates
over t1 as the input does, so the device sigma is the square root of their
summed sid over gm^2 t1. The figures are given in the following table
(``signoff sim signoff/adc.toml comparator_noise --corner C`` at commit
2de391d).

.. list-table:: Noise and t1 of the extracted adc_comparator
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - t1
     - 1.195 ns
     - 1.483 ns
     - 0.889 ns
   * - latch nmos threshold at the end of t1
     - 361.5 mV
     - 334.3 mV
     - 362.5 mV
   * - tail current at mid-t1
     - 96.8 uA
     - 72.2 uA
     - 134.6 uA
   * - gm and gamma of the input pair
     - 435 uA/V, 0.824
     - 271 uA/V, 0.831
     - 662 uA/V, 0.819
   * - capacitance of p1 at mid-t1
     - 136.4 fF
     - 130.4 fF
     - 142.2 fF
   * - sigma at the pins, .noise
     - 165.5 uV
     - 215.7 uV
     - 138.1 uV
   * - sigma at VIN
     - 0.235 LSB
     - 0.307 LSB
     - 0.196 LSB
   * - 4 k T gamma / (gm t1) of the pair
     - 162.1 uV
     - 213.4 uV
     - 133.9 uV
   * - sigma of .noise over the device sigma
     - 1.021
     - 1.011
     - 1.032

The noise at ss_hot holds the allocation of 0.40 LSB (281 uV at the pins,
row comparator_noise) with 0.093 LSB to spare. It is lower than the hand
figure of section 4.2, because gm t1 is 4.01e-13 F against 3.23e-13 F by
hand. The latch and reset devices carry nA at mid-t1 and add under 0.03% of
the variance, so the device sigma equals the study's expression for the pair.
From the table's gm, gamma and t1 at tt, 4 k T gamma / (gm t1) at 300.15 K is
(162.1 uV)^2 by hand.
The row comparator_noise_ratio holds the ratio of the two sigmas within 0.8
to 1.25, which a factor of 2 in either falls outside. In t1 = Vth C / I the
current I is that of one side, half the tail current, which discharges the
capacitance C of p1. The figures by hand at tt are compared with those of the
bench in the following table.

.. list-table:: Hand check of t1 and the tail current at tt, against comparator_noise at commit 2de391d
   :header-rows: 1

   * - Figure
     - By hand
     - Bench
   * - t1, the clock kick of 0.133 ns plus 0.3615 V x 136.4 fF / 48.38 uA
     - 1.152 ns
     - 1.195 ns
   * - tail current, twice the twin pair's current
     - 97.5 uA
     - 96.8 uA

The step check of this bench is in section 7.7.

The row comparator_t1 holds t1 at or above 0.81 ns. The noise budget keeps
281 uV at ss_hot down to t1 = 1.483 ns x (213.4 / 281.25)^2 = 0.854 ns with
the measured gm and gamma, and the row allows 5% less, which is 17 mV of the
latch threshold that ends t1. The design has 9.7% to spare at ff_cold. The
fault tail_current_doubled draws the input pair and the tail switch twice as
wide. Its tail current and t1 are given in the following table, from the same
bench on the patched and extracted cell, run by hand.

.. list-table:: Fault tail_current_doubled, comparator_noise run by hand on the patched and extracted cell
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - tail current, times that of the design
     - 2.25
     - 2.25
     - 2.22
   * - t1
     - 0.664 ns
     - 0.857 ns
     - 0.493 ns

The row fails at tt and ff_cold, which catches the fault. At ss_hot
alone it would pass, because the first 0.13 ns to 0.15 ns of t1, while the
clock kick lifts p1 and p2, does not scale with the current, and the wider
pair adds 8% to p1. The fault lowers the noise, since gm rises as t1 falls,
so comparator_noise cannot catch it.

7.3 Transient noise
-------------------

The bench benches/comparator_trnoise.sp counts 200 decisions, after a
discarded first, at one device sigma above the noise-free trip point. Gaussian
trrandom sources, each value held for 50 ps, are placed across the drain and
source of the input pair, latch nmos and reset pmos of the extracted instance
and act while clki is high. Each is sized so that its density 2 s^2 TS equals
its twin's sid. trrandom repeats under signoff's seed while trnoise does not,
so the count is the same in every run of the same netlist. The row
comparator_trnoise holds the share of ones within 0.8413 +/- 3 sqrt(p (1 - p)
/ 200), so a device sigma off by a factor of 2 (0.69 or 0.98) fails. It runs
at ss_hot, where the noise budget binds, because one corner costs about
13 minutes of CPU.

The counts of ones are given in the following table. The ss_hot count is
that of the row comparator_trnoise. The tt count comes from one run outside CI
(``signoff sim signoff/adc.toml comparator_trnoise --corner tt`` before
commit ef7ec14, which moved t1 at tt by less than 1e-4 ns). ff_cold was not
run.

.. list-table:: Ones of comparator_trnoise in 200 decisions, row comparator_trnoise at ss_hot and one run outside CI at tt
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - ones of 200 decisions
     - 176 (0.880)
     - 185 (0.925)

The row therefore misses at ss_hot on the quiet side and stands in
signoff/pending. The noise of p2 - p1 at the end of t1 is compared with the
device sigma in the following table. Each noise agrees with the device sigma
within its sampling error of 7% to 9%, while the decisions imply less. The
implied sigma is the input of one device sigma over the normal quantile of the
share of ones (1.175 at 0.880 and 1.440 at 0.925).

.. list-table:: Noise of p2 - p1 at the end of t1 against the device sigma
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - noise of p2 - p1 at the end of t1
     - 179 uV
     - 223 uV
   * - device sigma
     - 162 uV
     - 213 uV
   * - sigma that the decisions imply, over the device sigma
     - 0.85
     - 0.70

The decision therefore goes on integrating input and noise after t1, and the
noise figures of section 7.2 are upper bounds (design review finding 28).

7.4 Decision time and metastability
-----------------------------------

The bench benches/comparator_meta.sp bisects, for each sense, the trip point
of a decision that follows a decision of the other sense at 10 mV, to 1 uV
within +/-2 mV. It then applies 0.25 LSB at VIN (0.176 mV at the pins) beyond
that trip point. The decision time runs from the CLK edge to the instant at
which the outputs differ by VDD / 2. A toggling decision drives both outputs
high from the rise of the winner until the latch resolves, because both
inputs of the NOR latch are then high, so this is later than the rise of the
winning output that comparator_trip times (section 6.3). The time constant
tau is that of the growth of the difference between x1 and x2 from 64 mV to
256 mV, and the bench fails where the two octaves of that range differ by
more than 25% of tau. Tamp is t_decide - tau ln(VDD / V_in), so that
P = VDD / V_LSB exp(-(T/2 - Tamp) / tau) of the plan's speed budget holds at
the measured decision time, with V_LSB at the pins and T/2 of 15.625 ns. The
figures of the later sense (decision time) and of the sense with the larger
P are given in the following table (``signoff sim signoff/adc.toml
comparator_meta --corner C`` at commit 960a3c8).

.. list-table:: Decision time and metastability of adc_comparator
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - decision time, outputs resolved
     - 4.767 ns
     - 6.669 ns
     - 3.453 ns
   * - rise of the winning output
     - 4.279 ns
     - 5.577 ns
     - 3.274 ns
   * - tau
     - 240.9 ps
     - 365.7 ps
     - 235.4 ps
   * - Tamp
     - 2.640 ns
     - 3.479 ns
     - 1.352 ns
   * - P
     - 6.7e-21
     - 5.8e-12
     - 8.7e-24

The decision at ss_hot takes 6.67 ns of the 15.6 ns half clock (row
comparator_decide), and P is at most 5.8e-12 against the study's 1.67e-8
(stretch row comparator_meta). Rerun by hand at 0.025 LSB, the decision time
grew by 272 ps, 373 ps and 203 ps for each e-fold of smaller input, within
14% of tau. A least-squares fit of the tt waveform from 64 mV
to 256 mV (``python3 tools/meta_waveform.py`` on the waveform files that the
deck writes, run by hand) gave tau of 234.6 ps and 236.4 ps for the two
senses against 238.3 ps and 240.9 ps from the bench, Tamp within 0.04 ns and
log10 P of -20.55 against -20.17. A factor of 2 in tau would move log10 P by
about 10.

7.5 Kickback
------------

The bench benches/comparator_kickback.sp places INP on a 0.9 pF plate whose
other side is a fixed source, which stands in for the DAC with its bottom
plates on the references. INN is on the VCM source. An ideal conductance
holds the plate for one decision of the other sense and opens 7 ns before the
first floating decision, so the plate is charged while the cell runs and no
charge is injected. The bench bisects the trip point of the floating plate to
20 uV within +/-40 mV, and then runs 20 floating decisions of each sense at
2 LSB beyond it. The kick of a decision is the plate voltage just before the
next CLK edge less that just before its own. The figures are given in the
following table (``signoff sim signoff/adc.toml comparator_kickback --corner C``
at commit 960a3c8).

.. list-table:: Kickback of adc_comparator on a floating 0.9 pF plate
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - trip point of the floating plate
     - 11.85 mV
     - 12.61 mV
     - 12.08 mV
   * - largest kick of one decision
     - 2.94 uV
     - 2.43 uV
     - 3.24 uV
   * - kicks of 20 decisions added, at VIN
     - 0.0296 LSB
     - 0.0427 LSB
     - 0.0270 LSB
   * - largest excursion during a decision
     - 29.0 mV
     - 29.6 mV
     - 30.8 mV

The plate floats through the 20 decisions of the ramp, and the decisions
before the crossing are of one sense, so their kicks add and act on the DNL
as a ramp gain error. The row comparator_kickback holds their sum within
0.05 LSB at VIN. The plan's DNL budget has no kickback term, so this is a new
systematic term beside those of section 4.1 of the plan, which the unit's
sizing must carry (design review finding 26). The step check of this bench
is in section 7.7.

The excursion during a decision is gone within a few microvolts by the next
CLK edge, as the study's section 3.4 expects. It arises during the
integration, however. The input pair's gate capacitance grows from about
21 fF in reset to 114 fF once the tail conducts (an AC analysis at the two
operating points at tt, run by hand), and the charge comes from the floating
plate while INN sits on a stiff source. The trip point of the floating plate
is therefore about +12 mV at the pins (17 LSB at VIN) against 0.2 mV with an
ideal source. It is the same for every decision, so it is an offset and not
a DNL term, but it costs the converter about 17 codes of range and no row
holds it (design review finding 26, signoff/pending plan:plate_offset).

7.6 Current
-----------

The bench benches/comparator_current.sp drives INP 2 LSB at VIN above or below
VCM in the pattern + + - -, so that the outputs toggle on half the decisions
as in a SAR conversion. It takes the VDD charge of each decision from its CLK
edge to the next, discards the first decision, and gives the current at
27 decisions a 1 us conversion. The figures are given in the following table
(``signoff sim signoff/adc.toml comparator_current --corner C`` at commit
960a3c8).

.. list-table:: Supply charge and current of adc_comparator
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - charge of a toggling decision
     - 587.3 fC
     - 536.1 fC
     - 660.3 fC
   * - charge of a holding decision
     - 542.6 fC
     - 492.0 fC
     - 608.6 fC
   * - mean charge
     - 564.9 fC
     - 514.0 fC
     - 634.5 fC
   * - current at 27 decisions a conversion
     - 15.25 uA
     - 13.88 uA
     - 17.13 uA

A toggling decision draws 44 fC to 52 fC more than a holding one, because
the SR latch and one output switch and both outputs are high until the latch
resolves. The charge also depends on the input: at 0.1 mV beyond the trip
point the same deck gives 16.55 uA at tt, and at 10 mV 14.77 uA. With the
input at 0.1 mV beyond the trip point, it gives 625.1 fC for a toggling
decision at tt against 625.7 fC from comparator_trip, the second simulation.
The row comparator_current holds the current within the comparator's 16 uA
of the plan's current budget. The hand-set sizes meet it at tt and ss_hot and
miss it at ff_cold by 1.13 uA, and the design point of the optimiser meets it
(section 7.8).

7.7 Step control and CPU time
-----------------------------

Each bench's main figure was checked at tt against a 10 ps maximum step. The
10 ps figures of comparator_noise, comparator_meta, comparator_kickback and
comparator_current were made by running ngspice by hand on a copy of the
signoff run folder of the commit named in the bench's section, with only the
maximum step changed. The 200 ps figures are those of the same deck with its
own step control. The offset
bench was checked at tt without mismatch with a search of twelve bisections
(``signoff sim signoff/adc.toml comparator_offset --corner tt --samples 0
--at searches=12``, and ``--at max_step=10p`` beside it), while the bench was
written, up to commit 13a6d22. Both steps gave the same fifteen decisions,
for 14.6 s and 79.8 s of CPU. The figures are given in the following table.

.. list-table:: Step control of the comparator benches at tt
   :header-rows: 1

   * - Bench
     - Figure
     - 200 ps
     - 10 ps
   * - comparator_offset
     - trip point, twelve bisections
     - 0.1845 mV
     - 0.1845 mV
   * - comparator_noise
     - sigma and t1
     - 165.47 uV, 1.1954 ns
     - 165.50 uV, 1.1950 ns
   * - comparator_meta
     - decision time, tau, log10 P
     - 4.767 ns, 240.9 ps, -20.17
     - 4.790 ns, 236.7 ps, -20.48
   * - comparator_kickback
     - kicks of 20 decisions added
     - 20.81 uV
     - 12.91 uV
   * - comparator_current
     - current
     - 15.253 uA
     - 15.236 uA

The trnoise deck's step is set by the breakpoints of its 50 ps noise values,
so its 200 ps limit never binds. With a 10 ps maximum step the kickback sum
is 0.018 LSB at VIN at tt and 0.009 LSB at ss_hot. Most of the sum at 200 ps
(section 7.5) is therefore error of the time step, in the safe sense.

The time of each bench in the sign-off run of the clean-clone CI run at
commit 908c1e7 (section 12) is given in the following table, from
``python3 -m blocksizer.bench.times build/signoff/adc/spec``, which CI prints.
A run's time is the span from its deck to the end of its log. Every run is
one ngspice process of one thread, and signoff ran at most eight at once on
this machine of 8 cores, so the span is the run's CPU time.

.. list-table:: Run time of the comparator benches in one sign-off run
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
   * - comparator_trip
     - 3
     - 368.1
   * - comparator_offset
     - 120
     - 926.9
   * - comparator_noise
     - 3
     - 18.9
   * - comparator_trnoise
     - 1
     - 804.5
   * - comparator_meta
     - 3
     - 138.2
   * - comparator_kickback
     - 3
     - 149.7
   * - comparator_current
     - 3
     - 35.7
   * - total
     - 136
     - 2442.0

The sum is 41 minutes of CPU. The one trnoise run took 13.4 minutes and ends
the spec group. On 2 cores the benches would take about 21 minutes, an
estimate from the CPU time that was not measured. The figures of sections
7.1 to 7.6 are those of the same run, and of ``signoff run signoff/adc.toml``
at commit 5432eb4, which printed the same values.

7.8 The design point
--------------------

The figures of the optimiser's design point (section 3, VCM = 0.41 V) from
``signoff run signoff/adc.toml`` at commit 2c2d0ed are given in the
following table, with those of the hand-set sizes at commit 91da9f5 beside
them. Both runs used the benches of sections 7.1 to 7.6, each at the VCM of
its design.

.. list-table:: Comparator rows at the design point and with the hand-set sizes
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Hand-set, tt, ss_hot, ff_cold
   * - comparator_offset, sigma of 40 (mV)
     - at most 2.10
     - 1.804
     - 1.865
     - 1.762
     - 2.218, 2.332, 2.190
   * - comparator_noise (uV)
     - at most 281
     - 214.5
     - 280.3
     - 179.9
     - 165.5, 215.7, 138.1
   * - comparator_t1 (ns)
     - at least 0.81
     - 1.551
     - 1.857
     - 1.114
     - 1.195, 1.483, 0.889
   * - comparator_current (uA)
     - at most 16
     - 11.65
     - 10.84
     - 13.16
     - 15.25, 13.88, 17.13
   * - comparator_kickback (LSB)
     - at most 0.05
     - 0.0295
     - 0.0321
     - 0.0320
     - 0.0296, 0.0427, 0.0270
   * - comparator_decide (ns)
     - at most 15.6
     - 6.21
     - 8.27
     - 4.40
     - 4.77, 6.67, 3.45
   * - comparator_trip (mV)
     - within +/-0.35
     - 0.161
     - 0.195
     - 0.166
     - 0.195, 0.229, 0.195
   * - comparator_noise_ratio
     - 0.8 to 1.25
     - 0.987
     - 0.975
     - 0.993
     - 1.021, 1.011, 1.032
   * - comparator_trnoise, share of ones
     - 0.764 to 0.919
     -
     - 0.945
     -
     - 0.925 at ss_hot
   * - comparator_meta, stretch
     - at most 1.67e-8
     - 6.5e-12
     - 1.88e-8
     - 6.3e-17
     - 6.7e-21, 5.8e-12, 8.7e-24
   * - comparator_width (um)
     - at most 20
     - 19.64
     -
     -
     - 19.34

The design point meets the offset target and the current allocation, which
the hand-set sizes missed. It spends the noise margin on them: the smaller
input pair at the lower VCM and the smaller integration capacitors put the
noise at ss_hot 0.7 uV under its limit. The trnoise share stays on the quiet
side, at 189 of 200 decisions, and the stretch probability of
metastability at ss_hot is 1.13 times the study's figure, since the study's
decision-time constraint does not bound tau. With INP on the floating plate
the trip point is +9.2 mV, +10.1 mV and +9.5 mV at tt, ss_hot and ff_cold
(kickback bench), against +11.8 mV to +12.6 mV with the hand-set sizes. The
mean offset of the 40 samples is -0.10 mV, -0.05 mV and -0.07 mV. The
benches of the run took 2654 s of CPU in all, of which 953 s were the offset
samples and 923 s the one trnoise run
(``python3 -m blocksizer.bench.times build/signoff/adc/spec``).

``signoff run signoff/adc.toml`` at commit 7973d5c, with the same cells,
gave every figure of the table again. On the machine of that run its benches
took 4329 s of CPU, 1485 s of them the offset samples and 1533 s the trnoise
run, about 1.7 times the figures above. The same comparator_trip run at tt
took 227.6 s at commit 95b49b2 and 231.5 s at commit 7973d5c on that machine,
so the change is the machine's and not the benches'.

The offset sigma of 100 samples a corner with seeds other than the gate's
(seeds 70001 to 70100) is 2.185 mV at tt, 2.292 mV at ss_hot and 2.185 mV at
ff_cold at these sizes, above the row's 2.10 mV, while the gate's 40 samples
give 1.804 mV, 1.865 mV and 1.762 mV (sizing, section 4.3). The row is met on
its samples, and the held-out miss stands in the pending list as plan:study.
The study's point under the held-out calibration (commit 79fa620, sizing
section 4.4) was signed off with ``signoff run signoff/adc.toml`` at that
commit and not kept. Its figures are given in the following table.

.. list-table:: Comparator rows of the study's point of 79fa620, not kept
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - comparator_offset, sigma of 40 (mV)
     - at most 2.10
     - 1.954
     - 2.029
     - 1.918
   * - comparator_kickback (LSB)
     - at most 0.05
     - 0.0342
     - 0.0524
     - 0.0437
   * - comparator_noise (uV)
     - at most 281
     - 182.4
     - 239.3
     - 150.4
   * - comparator_current (uA)
     - at most 16
     - 13.87
     - 12.83
     - 15.88
   * - comparator_meta, stretch
     - at most 1.67e-8
     - 4.6e-9
     - 2.1e-6
     - 6.4e-13

The kickback fails at ss_hot. The trnoise run at ss_hot did not end within
its 30 minutes, and under the fault tail_current_doubled the noise bench's
post script failed at ss_hot (the hold current of 42.19 uA at p1 against
39.20 uA from C dV/dt) instead of the row comparator_t1, so that run ended in
SIGNOFF FAIL. The design file was therefore set back to the point above.

8 DAC adc_cdac
==============

8.1 Design
----------

The DAC of the slice is a single-ended array of 64 unit MIM capacitors
(cap_cmim) under one top plate. Its three MSBs are thermometer coded as seven
unary groups of 8 units (BU1 to BU7), its three LSBs are binary groups of 4, 2
and 1 units (BB4, BB2, BB1), and the 64th unit is the ramp unit (BR). Beside
the array lies the reference plate for the comparator's other input, one MIM
plate whose capacitance to VSS equals that of the top plate with its
parasitics. The cell is generated from the dataclass Cdac in
blocksizer/cells/cdac.py, and both views are written by ``make``
(build/spice/adc_cdac.spice and build/gds/adc_cdac.gds).

The unit's length and the reference plate's length come from design/adc.toml.
At the design point of commit 2c2d0ed the unit is 2.4 um x 8.155 um
(19.57 um2), which gives 30.20 fF by the kit's model at cap_typ and a sigma_u
of 0.226 %. The optimiser sizes it so that the chance of a worst DNL above
0.8 LSB in 40 samples stays under 1 % at every corner with the systematic
terms of that corner (sizing, section 4.2). The reference plate's length
follows from the unit, so that its capacitance matches the array's as it did
in the first drawn array. Sections 8.2 to 8.4 describe the first drawn array,
whose unit of 2.4 um x 8.335 um was set by hand, and section 8.5 gives the
figures of the design point.

The ports of the cell are listed in the following table, in the order of the
subcircuit.

.. list-table:: Ports of adc_cdac
   :header-rows: 1

   * - Port
     - Layer at the bottom edge
     - Description
   * - TOP
     - TopMetal1
     - top plate of the 64 units, to INP of the comparator
   * - REF
     - TopMetal1
     - top plate of the reference plate, to INN of the comparator
   * - BU1 to BU7
     - Metal3
     - bottom plates of the unary groups, BU1 switched first by the thermometer code
   * - BB4, BB2, BB1
     - Metal3
     - bottom plates of the binary groups of 4, 2 and 1 units
   * - BR
     - Metal3
     - bottom plate of the ramp unit
   * - VSS
     - Metal5
     - dummy ring, Metal4 mesh, guard lines and the reference plate's bottom plate

8.2 Placement
-------------

The array holds three columns of 22 places at a pitch of 3.84 um by
9.775 um. Each place is a Metal5 plate of 3.6 um x 9.535 um, the unit's MIM
with the 0.6 um enclosure of MIM.c, and the plates keep the 0.24 um of M5.e.
The placement is the table PLACEMENT of the generator, printed below with
the top row first and the columns left, middle and right.

::

   21   U7  S   R        10   U3  U7  U4
   20   U6  B4  U1        9   U2  U6  U5
   19   U5  B2  U2        8   U1  U1  U6
   18   U4  B4  U3        7   U7  U5  U7
   17   U3  U3  U4        6   U6  U4  U1
   16   U2  U2  U5        5   U5  U2  U2
   15   U1  U4  U6        4   U4  U3  U3
   14   U7  U5  U7        3   U3  B4  U4
   13   U6  U1  U1        2   U2  B2  U5
   12   U5  U6  U2        1   U1  B4  U6
   11   U4  U7  U3        0   B1  S   U7

Every place has its partner of the same group mirrored through the array
centre, so that a linear gradient in either direction cancels in each group.
The LSB unit and the ramp unit are each other's partners. Each unary group
holds three mirrored pairs in the side columns, next to the dummy ring, and
one pair in the middle column, so each has six units next to the ring. The
middle pairs are chosen so that the sums of the squared row distances from
the centre of the seven unary groups differ by at most 48 row pitches
squared, where the middle pairs in port order gave 144. The two spares are Metal5 plates on VSS
at the ends of the middle column. The tests of tests/test_cdac.py hold the
table to these properties.

8.3 Layout
----------

The common top plate is one TopMetal1 sheet over the active places. It ends
0.74 um beyond the outer plates, over the dummy ring, and the ring extends
0.5 um beyond the sheet. The ring is a Metal5 frame on VSS, one column of
1.0 um on each side, the bottom shield at one end and the reference plate's
bottom plate at the other. No dummy carries a MIM, so none joins the top
plate (MIM.h, design review finding 1).

Each unit's bottom plate drops by a Via4 over a Via3 on a thin Metal4 pad to
its net's Metal3 track, which runs down under the column of plates. A column
holds nine tracks of 0.41 um pitch. Under every gap between plates lies a
Metal4 mesh on VSS, so that the sheet sees no track through a gap. A pad on
one of the two outer tracks of a column stands too close to the mesh, which
is cut beside it for 1.14 um. The nets with the fewest units in a column take
its outer tracks. In the bottom band, under the Metal5 shield, the three
tracks of each unary net are joined by a Metal4 bus. One track of each net
continues to the cell's bottom edge, where it is the net's port.

The reference plate is one MIM of 11.28 um x 119.16 um above the array, its
Metal5 bottom plate merged with the ring. Its TopMetal1 runs as a lane of
1.64 um down the left side of the cell, 1.64 um from the sheet (TM1.b), to
the REF port at the bottom edge. The TOP port is a lane of 1.64 um at the
bottom right, joined to the sheet's corner.

Magic's extraction couples a TopMetal1 edge to the nearest Metal3 or Metal4
shape beside it, even where Metal5 lies over that shape. In the first draft
of the cell, which had no guard lines, ``signoff run signoff/adc.toml --only
drc,lvs,pex`` gave 0.42 fF from BU1 to REF (0.21 LSB), because BU1's track was
the first Metal3 beside the REF lane. A Metal3 line on VSS under each side
ring, and a Metal4 line beside the bus band, now meet the lanes first, and the
largest coupling of a bottom plate to REF is 0.0028 fF.

The drawn cell measures 17.68 um x 340.35 um, and signoff gives it an area
of 6015.97 um2 (adc_cdac.area_um2 of ``signoff run signoff/adc.toml --only
drc,lvs,pex`` at commit 74a054e). Placed in a slice of 20 um, it leaves
1.16 um to each edge, so the TopMetal1 of two abutted slices keeps TM1.b.

8.4 After extraction
--------------------

The bench cdac_weights (benches/cdac_weights.sp) runs on the netlist that
signoff extracts with wire resistance. It drives the top plate and then the
reference plate with 1 V AC at 1 MHz, with every other port held by a
source, and the post script blocksizer/bench/cdac.py takes each group's
weight from the currents. A bottom plate that couples to REF moves the
comparator's input the other way, so its coupling to REF, referred to the top
plate, is taken from its weight. The DNL and INL are those of the whole
transfer of the weights with an ideal ramp and no mismatch. The figures of
``signoff sim signoff/adc.toml cdac_weights`` at commit 74a054e are given in
the following table.

.. list-table:: Extracted figures of adc_cdac
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - unit (fF)
     - 31.604
     - 34.617
     - 28.597
   * - array (fF)
     - 2022.66
     - 2215.50
     - 1830.20
   * - other capacitance of the top plate, REF included, Cp (fF)
     - 57.36
     - 57.37
     - 57.37
   * - attenuation of the array alone
     - 0.9724
     - 0.9748
     - 0.9696
   * - TOP to REF (fF)
     - 18.70
     - 18.70
     - 18.70
   * - REF over TOP to VSS, plate_ratio
     - 0.99999
     - 1.00425
     - 0.99485
   * - largest bottom plate to REF (fF)
     - 0.0028
     - 0.0028
     - 0.0028
   * - worst DNL, dnl_lsb (LSB)
     - 0.0025
     - 0.0023
     - 0.0028
   * - worst INL, inl_lsb (LSB)
     - 0.0048
     - 0.0040
     - 0.0045
   * - weights BU1 to BU7 (units)
     - 7.9999 to 8.0001
     - 7.9999 to 8.0001
     - 7.9999 to 8.0001
   * - weights BB1 and BR (units)
     - 0.99994, 1.00010
     - 0.99994, 1.00009
     - 0.99993, 1.00011

One unit of the kit's model at cap_typ is 30.865 fF (area and perimeter
terms), and the extracted netlist adds 0.740 fF of TopMetal1 over the
plate's margin (the capacitor from BB1 to TOP), which gives 31.605 fF against
the 31.602 fF that the bench gives BB1. At cap_wcs and cap_bcs the same sum is
34.605 fF and 28.604 fF against units of 34.617 fF and 28.597 fF. The plate
ratio moves with the capacitor corner, because the top plate carries 86 fF
that does not scale with the MIM (the units' margins and Cp) and the
reference plate 35 fF. The coupling of 18.7 fF between the two lanes is a
capacitor between the comparator's inputs, which scales the differential
input by about 0.99 and leaves the common mode alone. ngspice prints six
digits, so a unary weight is resolved to about 1e-5 of itself, about 0.001 LSB
of DNL.

The three runs of cdac_weights took 0.3 s in all in the clean-clone CI run of
section 12, where the pex group, which extracts both cells, took 3 s.

The array was extracted with capacitance only up to commit 3ba38ef. With wire
resistance (169 resistors in the extracted netlist), ``signoff sim
signoff/adc.toml cdac_weights`` gave the same unit, array, Cp and group
weights to the five digits printed at every corner, and the worst DNL at
ss_hot moved from 0.0023121 LSB to 0.00231201 LSB (the c run at commit
cd16fbd and the rc run at commit 3ba38ef, whose cells are the same). The resistance of the
wiring is then part of every bench on the extracted array.

The tests of tests/test_cdac_weights.py run the deck on ideal capacitors
(tests/cases/cdac_standin.spice) and compare every figure with its value by
hand, including the DNL of a ramp unit 1 % large and of a group that couples
to REF, and they read the records of the tt run above
(tests/cases/cdac_weights_tt_records.txt).

8.5 The design point
--------------------

The figures of cdac_weights at the design point of commit 2c2d0ed (unit of
2.4 um x 8.155 um, reference plate of 11.28 um x 116.665 um) are given in the
following table, from ``signoff run signoff/adc.toml``.

.. list-table:: Extracted figures of adc_cdac at the design point
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - unit (fF)
     - 30.931
     - 33.879
     - 27.989
   * - array (fF)
     - 1979.57
     - 2168.24
     - 1791.27
   * - other capacitance of the top plate, REF included, Cp (fF)
     - 56.41
     - 56.42
     - 56.41
   * - DNL of the weights (LSB)
     - 0.0026
     - 0.0023
     - 0.0029
   * - plate ratio
     - 1.0003
     - 1.0046
     - 0.9951
   * - attenuation of the array alone
     - 0.9723
     - 0.9746
     - 0.9695

The unit reads 0.73 fF above the kit's 30.20 fF at cap_typ, the TopMetal1
coupling of section 8.4. The reference plate, whose length the optimiser
takes from the first drawn array, matches the top plate within 0.5 %.

9 Switches adc_switches
=======================

9.1 Design
----------

adc_switches holds the bottom-plate switches of the eleven groups of the
DAC, the two switches that reset the top plate and the reference plate to
VCM, and their drivers. It is generated from the [switches] table of
design/adc.toml by blocksizer/cells/switches.py. Its ports are given in the
following table.

.. list-table:: Ports of adc_switches
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VIN, VREFP, VREFN, RAMP, VCM
     - in
     - input, DAC references, ramp line and top-plate reset level
   * - TRK
     - in, 1.2 V logic
     - when high, every bottom plate is on VIN and the reference switches are open
   * - SMP
     - in, 1.2 V logic
     - when high, TOP and REF are on VCM
   * - DU1 to DU7, DB4, DB2, DB1
     - in, 1.2 V logic
     - with TRK low, the group's bottom plate on VREFP when high, on VREFN when low
   * - RMP
     - in, 1.2 V logic
     - with TRK low, the ramp unit on RAMP when high, on VREFN when low
   * - BU1 to BU7, BB4, BB2, BB1, BR
     - out
     - bottom plates of the groups of 8, 4, 2 and 1 units and of the ramp unit
   * - TOP, REF
     - out
     - top plate and reference plate
   * - VDD, VSS
     - supply
     - 1.2 V and ground, also the wells of the switches

Each group has a VIN transmission gate, a VREFP pmos and a VREFN nmos. The
ramp unit has a RAMP transmission gate in place of the VREFP switch. The two
reference switches of a group form an inverter between VREFP and VREFN,
driven by a NAND of D and the inverted TRK (the pmos gate) and a NOR of D and
TRK (the nmos gate), so both are open while TRK is high. One buffer of two
inverters drives TRK to every VIN gate, and a second one drives SMP to the
top-plate and reference-plate switches, which are equal so that their charge
injection is alike. Each pin is the gate of its buffer's first inverter
alone (nmos 1 um, pmos 2 um, L = 0.13 um), and the buffered nets are named
apart from every port, so a logic cell of the kit can drive TRK and SMP
(section 10). The top plate opens before the bottom plates, so the
short overlap of a VIN gate and a reference switch when TRK falls moves no
sampled charge.

Switches that pass mid-rail levels are long, as the plan's section 4.6 asks.
The VIN and RAMP gates and the VCM switches have L = 0.5 um, and the VCM
switch is an nmos because VCM is 0.41 V (section 2). The reference switches
pass VREFP and VREFN near the rails and have L = 0.13 um. The design file
gives the switches of an 8-unit group. A smaller group takes its units' share
of each width, rounded up to 10 nm and at least the 0.30 um finger of the
kit's PCell, so that every group settles alike. No switch is bootstrapped,
since the long gates meet their limits at ss, 1.08 V and -40 C
(section 9.4).

9.2 Settling and the on-resistance limits
-----------------------------------------

Each switch's limit follows from one settling requirement at ss_hot, with
three extracted figures. They are kept once, in blocksizer/data/extracted.toml,
which tools/extracted_figures.py writes from a signoff run of cdac_weights and
comparator_trip at ss_hot and which the study reads too. The figures of the
run at commit cd16fbd are the unit of the extracted adc_cdac (33.88 fF, 2.2 %
above the kit's 33.14 fF for the same MIM), the array's own top-plate
parasitics (56.4 fF), and the input of the extracted comparator (82.6 fF with
CLK high, against 17.3 fF with CLK low, from tools/comparator_input.sp behind
the header of the comparator_trip run). The same figures came from the run
of commit 42457f1. For another input pair, as in a trial of the study, the
comparator's input moves by what the comparator model gives between the two
pairs. An 8-unit group is then 271.0 fF and the whole top plate 2307 fF. The
calculation is blocksizer/settling.py, and its figures are given in the
following table.

.. list-table:: Settling requirements and on-resistance limits
   :header-rows: 1

   * - Switch
     - Step
     - Time
     - Time constants
     - Time constant
     - Capacitance
     - Limit
   * - VIN gate, 8 units
     - 0.9 V to 1/4 LSB
     - 125 ns
     - 8.44
     - 7.41 ns (half)
     - 271.0 fF
     - 27.3 kOhm
   * - top and reference plate to VCM
     - 0.9 V to 1/4 LSB
     - 125 ns
     - 8.44
     - 7.41 ns (half)
     - 2307 fF
     - 3.21 kOhm
   * - VREFP and VREFN, 8 units
     - 0.4 V to 1/4 LSB
     - 14.6 ns
     - 7.62
     - 1.92 ns
     - 271.0 fF
     - 7.08 kOhm
   * - RAMP gate, ramp unit
     - 2 LSB to 0.01 LSB
     - 25 ns
     - 5.30
     - 4.72 ns
     - 33.4 fF
     - 141 kOhm

Tracking must settle to 1/4 LSB (195 uV) in its four cycles of 125 ns. No
plate moves by more than 0.9 V into tracking (the ramp unit from the
ladder's top at 1.0 V to VREFN), which takes ln(0.9 V / 195 uV) = 8.44 time
constants, so the tracking time constant must be at most 14.8 ns. It is the
sum of the open-circuit time constants of the group (its VIN gate times its
271 fF) and of the top plate (the top-plate switch times 2307 fF), and each
takes half. A SAR step starts after the comparator's half clock of 15.6 ns
(plan section 4.7) and 1 ns of logic and drivers, so 14.6 ns of the cycle
remain. The largest step of the top plate referred to VIN is 0.4 V (the
first trial from VIN at either end of the range), and the sum of all plates'
steps weighted by their units is 0.4 V for every input, so the limit holds
with groups of unequal time constants too. The RAMP gate may leave 0.01 LSB
of the first ramp step of two taps after the 25 ns of a ramp step (plan
section 4.5), with the unit in series with the rest of the floating top
plate. The reference plate's switch takes the limit of the top-plate switch,
since the reference plate is within 2 % of the top plate (row cdac_plate).
The limits hold for VIN, VREFP, VREFN and VCM driven from sources of
negligible resistance, because a source's resistance adds to the switch's in
each time constant.

The reference switches are held to their chord resistance, the voltage from
the reference to the plate over the current, with the plate anywhere from
VREFN to VREFP. A plate that starts at any level then moves at least as fast
as through a resistor of that limit, so the bound holds through the whole
step. The VIN gates are held to their small-signal resistance at each level
from VREFN to VREFP, where one device of the gate has more drive than at the
final level, and the VCM switches at VCM.

9.3 Sizes
---------

``blocksizer size`` sizes the switches after the study (blocksizer/settling.py,
called for every trial). Each width is the smallest on a 10 nm step that
meets its limit with a margin of 1.2 at ss, 1.08 V, at -40 C and at 125 C,
from the on-resistance table that tools/switch_ron.py writes from the kit's
models (blocksizer/data/switch_ron.csv, steps of 50 mV). The VIN gate's pmos
is 1, 1.5, 2 or 3 times its nmos, whichever takes the least total width.
The worst on-resistance times width and the chosen sizes, from
blocksizer/settling.py on design/adc.toml at commit 60f8d20, are given in the
following table.

.. list-table:: Switch sizes of an 8-unit group at the design point
   :header-rows: 1

   * - Switch
     - Worst at ss, 1.08 V, -40 C or 125 C
     - Size W / L (um)
     - Worst resistance
   * - VIN gate, pmos 1.5 times nmos
     - 20.86 kOhm um of nmos width, ss at -40 C
     - nmos 0.92 / 0.5, pmos 1.38 / 0.5
     - 22.7 kOhm
   * - VREFP, chord from 0.9 V
     - 15.76 kOhm um, plate at 0.10 V, -40 C
     - 2.68 / 0.13
     - 5.88 kOhm
   * - VREFN, chord from 0.1 V
     - 5.63 kOhm um, plate at 0.90 V, -40 C
     - 0.96 / 0.13
     - 5.87 kOhm
   * - VCM switch at 0.41 V
     - 7.44 kOhm um, 125 C
     - 2.78 / 0.5
     - 2.67 kOhm
   * - RAMP gate, 0 V to 1.0 V
     - 29.14 kOhm um of each width
     - 0.30 / 0.5 each
     - 97.1 kOhm

The RAMP gate needs less than the kit's finger of 0.30 um, which is the size
that the ramp model of the study assumed for its load (sizing, section 4).
The binary groups B4, B2 and B1 take 1/2, 1/4 and 1/8 of each width, and the
ramp unit's VIN gate and VREFN switch 1/8.

9.4 On-resistance bench
-----------------------

The bench benches/switches_ron.sp holds every plate and every pin of
adc_switches with its own source and sets the logic inputs for each state.
VREFP and VREFN, and every level derived from them, come from the bias
parameters that the generator writes from the port's equations
(build/spice/adc_bias.param). The bench first reads 73 operating points at
the levels of the sizing (section 9.3, blocksizer/switch_levels.py): the VIN
gates at 17 levels from VREFN to VREFP with each plate 10 mV above, the VREFP
and VREFN switches with the plates at 17 levels from VREFN to VREFP, the RAMP
gate at 21 levels from 0 V to the ladder's top at 1.0 V, and the VCM
switches at VCM.

The on-resistance of a transmission gate peaks where its nmos fades and its
pmos takes over, and at ss and -40 C that peak is narrow enough to fall
between two 50 mV levels. The deck therefore keeps the level of each VIN
gate's largest reading and reads the VIN gates again in 1 mV steps over the
50 mV on each side of each such level, without the coarse levels (98 points
about a level inside the range, 49 about an end). The RAMP gate is read the
same way. A smooth peak lies between the two coarse neighbours of the
largest coarse reading, so the fine steps reach it within 0.5 mV. In the
run below at ss and -40 C, the readings 1 mV from the worst point of BB4's
VIN gate and of the RAMP gate are at most 0.013 % below it (switch_ron.csv
of that run), so the figures are well within 0.2 % of the peaks.

The post script (blocksizer/bench/switch.py) takes the plates, the groups
and their units from the group table of adc_cdac, and refers each group's
resistance to an 8-unit group (the port's group size) by its units over 8.
It derives the fine levels again from the coarse readings and fails a fine
record that is missing, extra or outside those levels, and a record of no
state or one that cannot be read. It takes the worst over all levels,
coarse and fine, and over the groups, and fails a state whose plate
currents do not reach its intended pin within 1 % and 50 nA (a second
closed switch carries microamperes, while the pins' junctions leak tens of
nanoamperes at ff and 125 C). It writes every reading to switch_ron.csv in
its run folder. The rows run at -40 C and 125 C at every corner (``at =
{temp = [-40, 125]}``), on the schematic until adc_switches is laid out. The
figures of ``signoff sim signoff/adc.toml switches_ron --schematic`` at
commits b6a8073 and 83169ba, which agree to the digits printed, are given
in the following table, with the limits of section 9.2.

.. list-table:: On-resistance on the schematic (Ohm, groups referred to 8 units)
   :header-rows: 1

   * - Corner
     - VIN
     - VREFP
     - VREFN
     - RAMP
     - TOP and REF
   * - tt, -40 C
     - 8977
     - 4734
     - 3144
     - 33485
     - 870
   * - tt, 125 C
     - 9090
     - 4070
     - 3338
     - 34547
     - 1612
   * - ss_hot, -40 C
     - 22529
     - 6437
     - 6448
     - 92573
     - 1617
   * - ss_hot, 125 C
     - 14936
     - 5401
     - 6122
     - 58721
     - 2512
   * - ff_cold, -40 C
     - 5518
     - 3514
     - 1829
     - 20730
     - 617
   * - ff_cold, 125 C
     - 6112
     - 3161
     - 2135
     - 23738
     - 1211
   * - limit
     - 27300
     - 7070
     - 7070
     - 141000
     - 3210

Every row is met with at least 8.8 % to spare (VREFN at ss and -40 C). The
fine sweeps change only the VIN and RAMP figures. The same command at commit
ee85cc1, with the 50 mV levels alone, gave the VIN and RAMP figures in the
following table for the corners where one of them differs.

.. list-table:: VIN and RAMP figures from the 50 mV levels alone (Ohm)
   :header-rows: 1

   * - Corner
     - VIN
     - RAMP
   * - tt, -40 C
     - 8821
     - 33370
   * - tt, 125 C
     - 9090
     - 34465
   * - ss_hot, -40 C
     - 22256
     - 87528
   * - ss_hot, 125 C
     - 14910
     - 58547
   * - ff_cold, -40 C
     - 5518
     - 20601

At ss and -40 C the worst VIN gate (BB4) peaks at 0.612 V, 1.2 % above its
reading at 0.60 V, and the RAMP gate at 0.624 V, 5.8 % above. At ff_cold
the worst VIN readings lie at the top of the range (0.90 V), as does the
RAMP reading at 125 C (1.0 V), so those figures did not move.

The narrow switches of the binary groups are weaker for their width than
the table's 1 um device, so they set the worst figures of the reference
switches. BB1's VREFP switch of 0.34 um reads 6437 Ohm referred to 8 units,
while BU1's of 2.68 um reads 5795 Ohm against 5881 Ohm from the table (ss,
-40 C, plate at 0.10 V, from switch_ron.csv of the run at commit b6a8073).

tools/switch_fine_check.sp is the second simulation of the fine sweep. It
reads the VIN gates of every group in 1 mV steps over the whole range from
VREFN to VREFP, and the RAMP gate from 0 V to 1.0 V, 1802 operating points
behind the header of the ss_hot, -40 C run of the table above (the corner
of the worst VIN figure), on the same schematic netlist. Run by hand at
commit b6a8073, it gave 22528.7 Ohm for BB4's VIN gate at 0.612 V and
92572.9 Ohm for the RAMP gate at 0.624 V, the bench's figures to the last
digit, and no failed reading.

Each operating point takes about 50 ms of CPU, so the fine sweeps, 98 to
245 points a run, make the bench slower. Each run.sp of the two runs above,
run again alone on one core with /usr/bin/time, took 79.8 s of CPU for the
six runs at commit b6a8073 (1516 points), against 21.7 s at commit ee85cc1
(438 points).

9.5 Checks of the figures
-------------------------

The top-plate switch at tt, 27 C and VCM reads 1129 Ohm on the bench. By
hand, its nmos at Vgs = 0.79 V has Id = 74.9 uA/um with Vth = 0.290 V at its
source at ground (blocksizer/data/mos_table.csv), so beta = 2 Id / (Vgs -
Vth)^2 = 598 uA/V^2 for 1 um. With its source at VCM the threshold is
0.315 V (blocksizer/data/switch_vth.csv), and 1 / (beta W (Vgs - Vth)) =
1266 Ohm for W = 2.78 um, 12 % above the bench. The test
test_top_switch_on_the_bench_against_hand of tests/test_switches.py runs the
deck on the generated netlist and holds the two within 25 %.

tools/dac_settling.py runs the slice at ss_hot with the generated
adc_switches and the extracted adc_cdac and adc_comparator of a signoff run.
The plates rest at VREFN, track 0.9 V for 125 ns, then go to VREFP (the ramp
unit to VREFN), and group U1 then steps to VREFN with the top plate floating.
Run on the netlists of commit 60f8d20 (``python3 tools/dac_settling.py
--signoff`` on that run), the sampled charge, referred to VIN, came within
1/4 LSB 80.9 ns after TRK rose, against 8.32 time constants of 8.85 ns by
hand (73.6 ns, the VIN gate at 0.9 V with its group and the top-plate switch
with 2307 fF). The group step moved the top plate by 96.6 mV and settled to
1/4 LSB at VIN in 4.04 ns, against 6.27 time constants by hand of 0.34 ns
(the VREFN switch's small-signal resistance at 0.1 V) to 1.35 ns (its
largest chord), 2.1 ns to 8.5 ns, within the 14.6 ns of section 9.2. A
maximum time step of 25 ps instead of 50 ps moved the two times by 0.01 ns.
Each run took 39 s and 77 s of CPU. Read from the waveforms of the 50 ps run
at 240 ns, after the groups went to VREFP, the top plate stood 2.0 mV below
the 398.3 mV that the code gives with the nominal attenuation of 0.94, and
the reference plate 1.8 mV below VCM, so the two switches' charge injection
differs by about 0.2 mV at the pins. No row holds it yet, and the offset
bench on adc_slice will.

9.6 Crossings
-------------

The bench runs outside CI at the crossings that the specification's ranges
allow, defined in signoff/crossings.toml. The figures of ``signoff sim
signoff/crossings.toml switches_ron --schematic --corner NAME`` at commit
b6a8073, each at -40 C and 125 C, are given in the following table.

.. list-table:: On-resistance at the crossings (Ohm, groups referred to 8 units)
   :header-rows: 1

   * - Crossing
     - VIN
     - VREFP
     - VREFN
     - RAMP
     - TOP and REF
   * - ss, 1.08 V, -40 C
     - 22529
     - 6437
     - 6448
     - 92573
     - 1617
   * - ff, 1.08 V, 125 C
     - 8693
     - 2796
     - 3648
     - 31823
     - 1845
   * - ss, 1.08 V, res and cap bcs, -40 C and 125 C (worst)
     - 22529
     - 6437
     - 6448
     - 92573
     - 2512
   * - ff, 1.32 V, res and cap wcs, -40 C and 125 C (worst)
     - 6112
     - 3514
     - 2135
     - 23738
     - 1211

Every crossing meets every row. The bench holds no resistor or capacitor,
so the crossings of the passive corners read as their MOS corners. The slow
and cold crossing is the worst, as the plan's section 4.6 expects, and is
also run in CI as ss_hot at -40 C.

10 Slice adc_slice
==================

adc_slice places adc_cdac, adc_switches and adc_comparator as instances, from
blocksizer/cells/column.py. The top plate drives INP of the comparator and
the reference plate INN. Its ports are the pins of the plan's section 1,
which are VIN, VREFP, VREFN, VCM, RAMP, CLK, the logic inputs TRK, SMP, DU1
to DU7, DB4, DB2, DB1 and RMP of section 9.1, OUTP, OUTN, VDD and VSS. The
slice checks that the switches serve the DAC's groups. It has a netlist only,
and its layout and LEF are release 3.

The bench benches/slice_logic_pins.sp drives TRK and SMP of adc_slice each
from a kit sg13g2_buf_1 on the slice's VDD. VIN is at 0.5 V and RAMP at
0.1 V, VREFP, VREFN and VCM come from the bias parameters, and CLK, the D
inputs and RMP are low. TRK is high for 20 ns from 10 ns, and SMP is low for
20 ns from 50 ns. Each pin is read 4 ns after each edge of its driver's
input, and the row slice_logic_pins holds its distance from the driven rail
within 0.1 of VDD. The row runs on the schematic of adc_slice, with the kit
cell extracted from its layout, until the slice is laid out. The readings of
``signoff sim signoff/adc.toml slice_logic_pins`` at commit 83169ba are given
in the following table.

.. list-table:: TRK and SMP driven by sg13g2_buf_1, 4 ns after each edge
   :header-rows: 1

   * - Corner
     - TRK high
     - TRK low
     - SMP low
     - SMP high
     - Worst distance from the rail
   * - tt
     - 1.2 V
     - 0.11 uV
     - 0.09 uV
     - 1.2 V
     - 9.1e-8 of VDD
   * - ss_hot
     - 1.08 V
     - 0.69 uV
     - 0.67 uV
     - 1.08 V
     - 6.4e-7 of VDD
   * - ff_cold
     - 1.32 V
     - 0.14 uV
     - 0.12 uV
     - 1.32 V
     - 1.05e-7 of VDD

Every pin reaches its rail, and each pin's only load is its buffer's first
inverter (section 9.1). On the schematic of the kit cell (``--schematic``)
the readings differ by 4 nV or less, and there a maximum time step of 5 ps
instead of 10 ps moved every reading by less than 10 nV, far below 0.05 LSB
(39 uV).

11 Sign-off
===========

``signoff run signoff/adc.toml`` runs the kit's DRC and LVS on the built
cells, extracts the comparator and the DAC with wire resistance, runs the benches of sections 6, 7 and 8.4 on the extracted
cells at tt, ss_hot and ff_cold, runs the switch bench of section 9.4 on the
schematic of adc_switches at -40 C and 125 C at each corner, runs the
logic-pin bench of section 10 on the schematic of adc_slice, and plants
three faults. adc_switches and adc_slice stand in the configuration with no
layout, so signoff notes them as not laid out, and each switch row and the row slice_logic_pins
fail as met on the schematic until their cells are laid out. The patch of
guard_ring_deleted (tests/faults/guard_ring_deleted.patch) removes every tap
ring piece and keeps the Metal1 frame over them, and LVS of adc_comparator
catches it, because the transistor bodies are left off VDD and VSS. The patch
of tail_current_doubled draws the input pair and the tail switch twice as
wide, and the row comparator_t1 catches it (section 7.2). The patch of
unary_group_short turns one place of unary group 7 into a spare and gives the
group 7 units, so that netlist and layout agree on a group of 7 units, and
lowers the array's unit count to 63 in the same copy, since the cell refuses
groups that do not add up to 64 units. The row cdac_dnl catches it. On the patched and extracted cell, cdac_weights gives a worst DNL of
1 LSB and 16 missing codes at ss_hot and ff_cold, and 15 at tt, where the
short group's step is just above zero. The plan's own fault must fail the
locked row dnl_worst, which waits for the dnl bench. signoff builds the
faults at once, and the kit's PCell library writes its preprocessed modules
under fixed names in the temp folder, so the generator loads it with a temp
folder of its own (one CI run lost a fault build to that race). The
project's own rows are given in the following table. Each limit of the
comparator comes from a budget of the plan, referred to the pins through the
attenuation of 0.9.

.. list-table:: Own rows of signoff/adc.toml
   :header-rows: 1

   * - Row
     - Figure
     - Bound
     - Reason
   * - comparator_trip
     - comparator_trip.trip_mv
     - -0.35 mV to 0.35 mV
     - +/-0.5 LSB at VIN, since a balanced layout leaves only the mismatch
   * - comparator_offset
     - sigma of comparator_offset.offset_mv, 40 samples at each corner
     - at most 2.10 mV
     - the offset target of 3 LSB at VIN (plan section 4.3)
   * - comparator_offset_samples
     - comparator_offset.offset_mv of each sample (stretch)
     - none
     - lists each sample in values.csv for the mean
   * - comparator_noise
     - comparator_noise.sigma_uv
     - at most 281 uV
     - the comparator's 0.40 LSB at VIN (plan section 4.2)
   * - comparator_noise_ratio
     - comparator_noise.noise_ratio
     - 0.8 to 1.25
     - .noise against the device sigma, which a factor of 2 fails
   * - comparator_t1
     - comparator_noise.t1_ns
     - at least 0.81 ns
     - the t1 at which the noise budget is met at ss_hot, less 5%
   * - comparator_trnoise
     - comparator_trnoise.p_one, at ss_hot
     - 0.764 to 0.919
     - 0.8413 within three binomial sigmas of 200 decisions
   * - comparator_decide
     - comparator_meta.t_decide_ns
     - at most 15.6 ns
     - the half clock (plan section 4.7)
   * - comparator_meta
     - comparator_meta.p_meta (stretch)
     - at most 1.67e-8
     - the study's figure, the specification's stretch value
   * - comparator_kickback
     - comparator_kickback.kickback_sum_lsb
     - at most 0.05 LSB
     - a systematic DNL term beside those of plan section 4.1
   * - comparator_current
     - comparator_current.current_ua
     - at most 16 uA
     - the comparator's allocation (plan section 4.4)
   * - comparator_width
     - adc_comparator.width_um
     - at most 20 um
     - the comparator is placed in the slice of 20 um pitch
   * - cdac_dnl
     - cdac_weights.dnl_lsb
     - at most 0.05 LSB
     - the systematic term from extracted routing and edges (plan section 4.1)
   * - cdac_plate
     - cdac_weights.plate_ratio
     - 0.98 to 1.02
     - 10 % moves the trip point by 1.6 LSB at VIN (plan section 4.3), 2 % by 0.3 LSB
   * - cdac_attenuation
     - cdac_weights.attenuation
     - at least 0.95
     - leaves 5.9 % of the array to the comparator and wiring within the 0.9 of plan section 4.2
   * - switch_vin
     - switches_ron.vin_ron_ohm, at -40 C and 125 C
     - at most 27.3 kOhm
     - tracking settles to 1/4 LSB in 125 ns (section 9.2)
   * - switch_vrefp, switch_vrefn
     - switches_ron.vrefp_ron_ohm and vrefn_ron_ohm, at -40 C and 125 C
     - at most 7.07 kOhm
     - a SAR step settles to 1/4 LSB in 14.6 ns (section 9.2)
   * - switch_ramp
     - switches_ron.ramp_ron_ohm, at -40 C and 125 C
     - at most 141 kOhm
     - leaves 0.01 LSB of the first ramp step in 25 ns (section 9.2)
   * - switch_top, switch_ref
     - switches_ron.top_ron_ohm and ref_ron_ohm, at -40 C and 125 C
     - at most 3.21 kOhm
     - tracking settles to 1/4 LSB in 125 ns (section 9.2)
   * - slice_logic_pins
     - slice_logic_pins.pin_error
     - at most 0.1 of VDD
     - a kit logic cell drives TRK and SMP to their rails (section 10)

At the design point of commit 2c2d0ed the row comparator_trnoise misses and
stands in signoff/pending, and every other row of the comparator is met
(section 7.8). The three rows of the DAC are met at every
corner (section 8.4). The six switch rows are met on the schematic and stand
in signoff/pending until the layout exists (section 9.4). The row slice_logic_pins is
met on the schematic and stands there until adc_slice is laid out
(section 10). The locked rows of the slice are open and listed there too,
since none of their benches and no slice layout exist yet.

12 CI
=====

CI (.ci/run) installs the package, builds every view, runs the tests and
signoff, prints the offset summary and the bench times, and prints
signoff/pending. On a clean clone of main at commit bb53a96 with an empty
HOME and a copy of the shared folder beside it, held to 2 cores
(``CI=true taskset -c 0,1 bash .ci/run`` under /usr/bin/time on
2026-12-23, with no other run on the machine), it took 1548 s of wall time
and ended with SIGNOFF OPEN and 3 of 3 faults caught. The tests (1244
passed, 3 listed misses) took 111 s and the spec group 1414 s. The benches
took 2261 s of CPU in all, of which 861 s were the trnoise run, 700 s the
offset samples and 41 s the three runs of slice_logic_pins
(``python3 -m blocksizer.bench.times``). The run is under the 45 minutes
that the plan sets for the final suite. Bench times differ between sessions
by up to a factor of 1.8. The trnoise run took 1533 s of CPU at commit
7973d5c and 861 s in the run above. The same CI at commit 9e97cd6, beside a
second clean clone on the other 6 cores, took 3393 s, and there
comparator_trnoise passed its 30 minutes and gave no value.
