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
0.40 LSB. These are hand figures. The noise bench of the comparator will
replace them.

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

The decision at ss_hot takes 5.62 ns of the 15.6 ns half clock. The
comparator's allocation in the plan's current budget (section 4.4 of the
plan) is 16 uA, within a column budget of 48.5 uA against the specification's
50 uA. At tt the excess of 0.90 uA is taken by the budget's margin, which
leaves the column at 49.40 uA. At ff_cold the comparator draws 19.23 uA, 3.23 uA
over its allocation, and no allocation of the plan has been shown to absorb
that. This stays open in signoff/pending (plan:comparator_current) for the
optimiser, whose current model is calibrated on these figures.

The mirrored layout draws 46 fC more a decision than the one before, although
its switched wiring is smaller (p1 and p2 11 fF less, x1 and x2 7 fF less,
clki 12 fF more and clkb 12 fF less). Taking out the capacitors on clki lowered
the charge at tt from 625.7 fC to 502.6 fC, three times the 42.5 fC of clki's
own wiring at 1.2 V. A clock output inverter of twice the width, tried once on
an intermediate layout that drew 627.4 fC and not kept, raised the charge to
636.8 fC, so the clki edge rate is not the cause. The
coupling of clki to p1 and p2 (7.3 fF each) is the next suspect, and was not
tried. The noise
after extraction holds its allocation (0.333 LSB at ss_hot, section 4.2).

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

7 Sign-off
==========

``signoff run signoff/adc.toml`` runs the kit's DRC and LVS on the built cell,
extracts it with wire resistance, runs the bench comparator_trip on the
extracted cell at tt, ss_hot and ff_cold, and plants the fault
guard_ring_deleted. The fault's patch (tests/faults/guard_ring_deleted.patch)
removes every tap ring piece and keeps the Metal1 frame over them, and LVS of
adc_comparator catches it, because the transistor bodies are left off VDD and
VSS. The project's own rows are given in the following table.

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
   * - comparator_width
     - adc_comparator.width_um
     - at most 20 um
     - the comparator is placed in the slice of 20 um pitch

The locked rows of the slice are open and listed in signoff/pending, since no
slice bench and no slice exists yet.

8 CI
====

CI (.ci/run) installs the package, builds every view, runs the tests and
signoff, and prints signoff/pending. On a clean clone of main with an empty
HOME and a copy of the shared folder beside it, on this machine of 8 cores
with the Python packages already installed, it took 179 s of wall time and
526 s of CPU (measured with ``time`` around ``CI=true bash .ci/run`` at commit
1e70a74 on 2026-12-22). The 343 tests took 51 s, most of it the sizing Monte Carlo of
doc/sizing.rst, whose tables a test recomputes. signoff took about 2 minutes,
most of it the bench comparator_trip, whose three corners run side by side
and take 109 s to 121 s of CPU each (section 6.4). On 2 cores the run would
take about 5 minutes, an estimate from the CPU time that was not measured. The
plan sets 45 minutes on 2 cores for the final suite.
