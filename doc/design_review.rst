=================================================
blocksizer: Design Review of the Column Converter
=================================================

1 Scope
=======

This table follows each finding of the design review of the plan through to
its check. A row gives the failing case, its severity, the fix and the test or
run that covers it. Where that test belongs to a part that is not built yet,
the row names the part that will carry it.

The findings were made by reading and hand calculation. No simulation or
layout stood behind them. At the time of writing, the comparator cell
(adc_comparator) and the DAC cell (adc_cdac) are built. Both are generated,
and ``signoff run signoff/adc.toml`` judges their DRC, LVS, extraction and the
figures of their benches after extraction in CI (datasheet sections 6, 7 and
8). The switches (adc_switches) and the slice (adc_slice) exist as netlists,
and the switch rows are judged on the schematic (datasheet sections 9 and
10). The ramp and the logic do not exist yet.

2 Findings of the Design Review
===============================

The twelve findings are listed in the following table, with the severity that
the design review of the plan gave them.

.. list-table:: Findings of the design review of the plan
   :header-rows: 1
   :widths: 4 8 34 30 24

   * - No
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - The cmim PCell places TopVia1 and TopMetal1 on each MIM (MIM.h). A sheet over MIM dummies ties 54 to 56 of them to the top plate (0.76 pF). The attenuation drops from 0.94 to 0.52, and the offset and total noise read 5.5 LSB and 0.79 LSB.
     - The dummy ring is drawn as Metal5 plates with no MIM, tied to VSS. Cp is held under 100 fF, which keeps the attenuation at 0.9 or more.
     - partly: adc_cdac draws its ring and spares without MIM (tests/test_cdac.py counts 65 MIMs, the 64 units and the reference plate), and cdac_weights gives the array's own Cp of 57.4 fF, 0.970 to 0.975 of attenuation, held at 0.95 or more by the row cdac_attenuation (datasheet section 8.4). Not built yet: the noise bench on adc_slice with the slice's extracted attenuation
   * - 2
     - high
     - An offset bench on adc_comparator alone gives 2.25 mV, or 2.9 LSB at the pins. The offset at VIN is that figure divided by the attenuation, and kickback and meta carry the same error.
     - The offset, kickback and meta benches run on adc_slice, and each LSB figure is referred to VIN. The locked offset row names adc_slice.
     - not built yet: offset bench on adc_slice, with one sample checked by hand as the pin offset over the attenuation
   * - 3
     - high
     - A ramp unit that goes from VIN directly onto the RAMP line at the start of the SAR phase steps the line, loaded by 1024 columns, by 0.42 V to 0.48 V. The first decisions then see 8 to 10 LSB of unsettled ramp.
     - The ramp unit rests at VREFN through the SAR phase and joins the RAMP line at tap 0 when the ramp starts. The line then carries only steps that do not depend on the input.
     - not built yet: ramp bench on adc_ramp into the 1024-column load, with the first two-tap drop
   * - 4
     - medium
     - With the ramp unit at tap 0 during the SAR phase, the residue occupies taps 0 to 16 and leaves no overrange below. A SAR error of +0.7 LSB at 509.4 LSB gives code 510, and a settling error of 1.5 LSB loses code 509.
     - The ramp unit rests at tap 2 (VREFN), the residue lies in taps 2 to 18, and two spare steps remain at each side.
     - not built yet: convert bench on adc_slice at both edges of a SAR code, and the dnl loop with decision errors
   * - 5
     - high
     - At ss, -40 C and 1.08 V, Vtn plus Vtp exceeds VDD at L = 0.13 um. A transmission gate then conducts through neither device from about 0.4 V to 0.67 V, which covers VCM, mid-scale VIN and ramp taps 7 to 12.
     - Mid-rail switches use longer channels (Vth near 0.35 V at L = 0.5 um) and a bootstrapped drive where that is short. VCM is set for 150 mV of overdrive.
     - partly: VCM and the input pair type are chosen for 150 mV of top-plate switch overdrive at ss, -40 C, 1.08 V (datasheet, section 2). The VIN and RAMP gates and the VCM switches of adc_switches have L = 0.5 um, and the switch rows hold every switch's on-resistance at -40 C and 125 C at every corner, met on the schematic with no bootstrapped gate (datasheet sections 9.3 and 9.4). Not built yet: the layout of adc_switches, after which the rows are held on the extracted cell.
   * - 6
     - high
     - The benches as first drawn (convert on 16 codes at three corners, a slow-ramp offset search on 40 samples) need about 257 CPU minutes, or 130 minutes on 2 cores, against a CI limit of 60 minutes.
     - CI runs short forms (three convert inputs and one beyond each end, offset by bisection). The long forms run outside CI. The measured CPU time stays under 45 minutes on 2 cores.
     - not built yet: CPU time of each bench in the datasheet, and the time of the CI run
   * - 7
     - high
     - The sum 16 K + R - 2 ranges from -2 to 1026. An input at VREFP gives 1024, which wraps to 0 in a 10-bit word.
     - The result is saturated to 0..1023, and the DNL sweep runs beyond both ends of the range.
     - not built yet: convert bench inputs beyond each end, and a pytest of the adder at -2, 0, 1023 and 1026
   * - 8
     - medium
     - A doubled tail current raises sigma by 2^(1/4) at most. A patch that doubles a triode tail switch adds only about 6% of current, so the total noise goes from 0.51 LSB to 0.57 LSB at most and the fault passes.
     - The patch doubles the current itself, and the bench prints it. The fault is gated on comparator_t1 and is listed as a miss if it still passes. The design is not sized closer to a limit.
     - caught: the fault tail_current_doubled draws the input pair and the tail switch twice as wide, the bench comparator_noise prints 2.22 to 2.25 times the tail current, and the row comparator_t1 (at least 0.81 ns) fails at tt (0.664 ns) and ff_cold (0.493 ns). At ss_hot alone it would pass (0.857 ns), because the clock kick at the start of t1 does not scale with the current (datasheet section 7.2).
   * - 9
     - medium
     - The XSPICE logic draws no current. A simulated 36 uA passes while the column takes about 51.6 uA with logic and ladder.
     - supply_ua adds the logic estimate from toggles and Liberty energies and the ladder share to the slice current. The logic estimate is checked once against one kit flip-flop at transistor level.
     - not built yet: current bench on adc_slice and its pytest
   * - 10
     - medium
     - An overrange patch that keeps the offset loses code 16 K + 15 by truncation, and a clean removal passes because the DNL loop holds no decision errors.
     - The patch removes the overrange cleanly. The loop takes the comparator noise, the offset difference between phases and the settling residue. A clean removal that still passes is listed as a miss.
     - not built yet: [[fault]] overrange removed, gated on missing codes from the dnl loop with decision errors
   * - 11
     - medium
     - At ss_hot a 1.8 kOhm ladder, 340 Ohm tap gates and 20 pF of load give a time constant of 20.6 ns. The lag is 0.31 LSB at tap 10 and 0.06 LSB at tap 1, which adds 0.11 LSB of DNL at each SAR transition.
     - The ladder is 0.8 kOhm, tap gates are 250 Ohm or less at ss_hot, and the line is on TopMetal2. The measured lags go into the DNL loop.
     - not built yet: ramp bench on adc_ramp (settle_lsb), and the dnl loop reading its lags
   * - 12
     - medium
     - A 3.81 um pitch leaves 0.21 um between 3.6 um Metal5 plates where M5.e asks 0.24 um, and the kit deck does not flag it. A sheet to the slice edge leaves 1.04 um to the next sheet where TM1.b asks 1.64 um.
     - The pitch is 3.84 um with three active columns, and the sheet ends 0.82 um or more inside the slice edge. adc_slice_pair carries the edge into DRC.
     - partly: test_metal5_plates_keep_the_wide_space of tests/test_cdac.py holds 0.24 um between the generator's Metal5 plates, and the cell of 17.68 um leaves 1.16 um of TopMetal1 to each edge of a 20 um slice (datasheet section 8.3). Not built yet: DRC of adc_slice_pair

3 Cases from the Second Review of the Plan
==========================================

A second review of the plan found three cases in which a bench could pass a
failing design. They are listed in the following table. Each is open until the
part in the status column is built to the rule given there.

.. list-table:: Cases from the second review of the plan
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - Case
     - Severity
     - Failing case
     - Fix
     - Status
   * - 1
     - high
     - The noise check is circular. A strong-arm latch has no DC operating point while it amplifies, so a .noise run rests on a bias chosen by hand. The trnoise sources are sized from that .noise result and the input sits at +1 sigma of it, so both scale together. A noise that is wrong by a factor of 2 still gives about 84% ones.
     - The .noise run is biased from the transient, and the trnoise check is sized from an independent device noise. The input pair, reset and latch terms follow "An 11-bit 2MS/s column parallel SAR-RAMP ADC for ToF imager readout", section 3.4.
     - built for the comparator (datasheet sections 7.2 and 7.3): .noise at the held mid-t1 state, with hold currents within 1% of the transient's, and trrandom sources sized from twin devices. The two sigmas agree within 3.2%. The count at ss_hot is 0.925 against 0.764 to 0.919 (finding 28). Not built yet on adc_slice. Rule: .noise is biased at the node voltages and currents that the transient shows during t1. The trnoise sources are sized from a separate calculation of the input pair, latch and reset device noise, and the two sigmas are compared with a tolerance that a factor of 2 exceeds.
   * - 2
     - high
     - The offset search range is too small. One unit's bottom plate moves the top plate by 16 LSB at most (+/-8 LSB when centred, 24 LSB rail to rail), while a sigma of 5 LSB reaches +/-12 LSB in 40 samples. A bisection that does not bracket the trip point ends at the range limit, and a sigma of 5.9 LSB can read 4.99 LSB.
     - The search range is widened and each trip point must be bracketed.
     - built for the comparator (datasheet section 7.1): comparator_offset tries +/-25 LSB first and an unbracketed sample prints no figure. Not built yet on adc_slice. Rule: the search spans +/-25 LSB or more (more units or the sampled VIN are moved), both ends are tested first, and a sample whose trip point is not bracketed fails.
   * - 3
     - high
     - The three mismatch rows (worst DNL, missing codes and offset sigma) run with mismatch at the typical corner only, while the binding rows of the specification hold at each corner.
     - Mismatch runs at all three CI corners, and the worst corner gates.
     - built for the comparator offset, whose 40 samples run at each corner (datasheet section 7.1). Not built yet: offset bench and dnl loop on adc_slice. Rule: the 40 offset samples run at tt, ss_hot and ff_cold. The 40 sets of capacitor weights are reused in the DNL loop with the ramp lags, settling and decision errors of each corner, and the worst corner is gated.

4 Later Findings
================

Measurements after the first cell found eight more cases (16 to 23), which
the plan took in. The equations and the Monte Carlo of release 1 found two
more (24 and 25, sizing sections 3.1 and 3.2), and the comparator benches
after extraction four more (26 to 29, datasheet section 7). They are listed
in the following table with their status in this project.

.. list-table:: Later findings
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - No
     - Severity
     - Failing case
     - Fix
     - Status
   * - 16
     - high
     - A margin on the mean worst DNL still lets the worst of 40 samples exceed 0.8 LSB in 15% to 44% of sample sets at 9 um2.
     - The unit (9 um2 to 25 um2) is sized so that this chance is at most 1% at every corner, from 1000 or more behavioural sets of 40.
     - met in the study: the optimiser sizes the unit on the chance of 1000 sets of 40 whole transfers with the systematic terms of each corner, at most 1 % (sizing, section 4.2). The design point's unit of 19.57 um2 gives 0.1 % at every corner. The row spec:dnl_worst itself waits for the dnl bench on adc_slice.
   * - 17
     - high
     - The extracted comparator's latch nodes differed by 4.3 fF of wiring, which moved its trip point to -3.7 mV at tt while the schematic trips at 0.0 mV. No row saw it.
     - Mirror the strong-arm core and its routing, and hold the nominal trip point with an own row at +/-0.5 LSB.
     - met: the cell is drawn mirror symmetric (datasheet section 5), p1 and p2 agree within 0.01 fF, and the row comparator_trip reads 0.195 mV, 0.229 mV and 0.195 mV at tt, ss_hot and ff_cold against +/-0.35 mV (datasheet section 6.2).
   * - 18
     - medium
     - The extracted comparator drew 581 fC a decision against 412 fC on its schematic, so the column budget did not close.
     - Calibrate the optimiser's current model on the extracted comparator and rebalance the budget.
     - met: the study's charge model holds the extracted wiring and is calibrated on the extracted benches (sizing, section 4.3). At the design point of 2c2d0ed the cell draws 11.65 uA, 10.84 uA and 13.16 uA at tt, ss_hot and ff_cold against 16 uA (datasheet section 7.8).
   * - 19
     - high
     - The slice benches at three corners come to about 567 CPU minutes at a fixed 20 ps step.
     - One transient an offset sample, error-based step control checked against 10 ps, C-only extraction where it moves no figure, a CPU table from the first extracted slice.
     - open (plan:cpu_table): the seven comparator benches exist, with their CPU times and step checks in datasheet section 7.7. The slice benches do not.
   * - 20
     - high
     - With a 20 um2 unit the ramp settles to 0.26 LSB instead of 1/8 LSB at ss_hot.
     - The optimiser sizes the ladder and tap gates from the unit.
     - sized, not built: the study sizes a ladder of 630 Ohm with bootstrapped tap gates of 90.5 um, which leave 0.05 LSB after 25 ns at ss_hot in its model (sizing, section 4.2). The ladder itself is not drawn (plan:adc_ramp and plan:ramp).
   * - 21
     - high
     - The first comparator's n-well left 0.40 um to the next slice, where NW.b asks 0.62 um.
     - Draw the wells to the slice edge, or keep them inside by those spacings.
     - not built yet: plan:adc_slice_pair. The mirrored comparator is 19.34 um wide with its n-well, which leaves 0.66 um between the n-wells of two slices of 20 um pitch if it is centred.
   * - 22
     - medium
     - A ladder top at 1.05 V leaves 30 mV to its driver at 1.08 V.
     - Ladder from VSS to 1.00 V, taps 2 and 18 held at VREFN and VREFP.
     - not built yet: plan:adc_ramp and plan:ramp.
   * - 23
     - medium
     - A dark row after a bright one draws 1.7 nC from VCM, and the comparator's other input is the same pin.
     - A refs bench with the 1024-column load and a stated driver model.
     - not built yet: plan:refs.
   * - 24
     - medium
     - The 9 um2 array is 0.8955 pF, so the Cp budget of 100 fF gives an attenuation of 0.8995, and with the capacitors at cap_bcs (0.809 pF) 0.9 needs Cp of 89.9 fF or less. Offset, noise and meta figures referred to VIN would read about 1 % high at ff_cold against a budget that assumed 0.9.
     - Set the Cp budget from the chosen unit at cap_bcs (Ctot / 9), and hold it where the extracted slice gives Cp.
     - met in the study: its attenuation constraint takes the array at cap_bcs with 56.4 fF of the drawn array's other capacitance (blocksizer/data/extracted.toml) and the comparator model's input, and gives 0.919 at the design point of commit 79fa620 (sizing, section 4.4).
   * - 25
     - medium
     - The chance that the worst of 40 samples exceeds 0.8 LSB is 2.4 % from the SAR steps and 3.9 % from the whole transfer at 9 um2, because the ramp unit's own mismatch adds to every code at a SAR boundary. The architecture's figures match the SAR steps at 9 um2 and the whole transfer at 16 um2.
     - Size the unit on the whole transfer, with the systematic terms other than the ramp gain added.
     - met in the study: the chance is that of the whole transfer (sizing, section 4.2).
   * - 26
     - medium
     - With INP on a floating 0.9 pF plate and INN on a stiff VCM source, the input pair's gate capacitance grows from about 21 fF to 114 fF when the tail conducts, and the charge comes from the plate. The trip point moves to +11.8 mV to +12.6 mV at the pins (17 LSB at VIN), against 0.2 mV with ideal sources. No row sees it, since comparator_trip drives INP from a source and the offset row is a sigma about the mean.
     - It is the same for every decision, so it is an offset that the imager's digital subtraction removes, but it costs about 17 codes of range. Options not tried: a matched plate on INN, a smaller input pair, or a preamplifier.
     - open (plan:plate_offset): measured by comparator_kickback (datasheet section 7.5). The offset and dnl benches on adc_slice must show it.
   * - 27
     - low
     - The plate floats through the 20 ramp decisions, and the kicks of same-sense decisions add, which acts as a ramp gain error at each SAR transition. The DNL budget of the plan has no kickback term.
     - The row comparator_kickback holds the sum over 20 decisions within 0.05 LSB at VIN, a systematic term that the unit's sizing must carry beside the 0.17 LSB of the plan.
     - met at 200 ps (0.030 LSB at tt, 0.043 LSB at ss_hot), and 0.018 LSB and 0.009 LSB with a 10 ps step (datasheet section 7.5). The study adds the kickback of each corner to the DNL's systematic error, and the design point reads 0.030 LSB to 0.032 LSB (datasheet section 7.8).
   * - 28
     - medium
     - At one device sigma above the trip point, 185 of 200 decisions at ss_hot are ones (0.925) against 0.841. The noise of p2 - p1 at the end of t1 agrees with the device sigma, so the decision goes on integrating after t1. The study's expression and .noise over t1 then read 1.4 times the noise that decides at ss_hot.
     - The noise figures stand as upper bounds, and the row is kept as written.
     - open (adc:spec:comparator_trnoise, datasheet section 7.3). The slice noise bench must decide whether t1 is the right window.
   * - 29
     - low
     - comparator_trip times the rise of the winning output. In a toggling decision both outputs are then high until the latch resolves, 0.49 ns later at tt and 1.09 ns later at ss_hot, so the decision time of datasheet section 6.3 reads short.
     - comparator_meta times the resolved outputs, and the row comparator_decide holds it within the half clock.
     - met: 6.67 ns at ss_hot against 15.6 ns (datasheet section 7.4).

The review of the revised plan, after the comparator benches, found five
more (30 to 34). They are listed in the following table with their status in
this project.

.. list-table:: Findings of the review of the revised plan
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - No
     - Severity
     - Failing case
     - Fix
     - Status
   * - 30
     - high
     - From the measured 2376 CPU s of the comparator benches, the slice's short forms and the time-varying noise sweep come to 88 to 100 minutes on 2 cores, against 60.
     - Measure a slice decision's cost first, move kickback and meta to the slice, run the noise sweep on the comparator with the slice's top-plate network, extract C only where harmless, and time a 2-core CI at each landing of a bench.
     - open (plan:cpu_table). The DAC is extracted with capacitance only, and its bench is one AC run a plate (datasheet section 8.4). No slice bench exists yet.
   * - 31
     - high
     - The current budget was summed at tt while the row holds at every corner, and at ff_cold the column comes to about 53 uA.
     - Set every line at ff_cold, give the comparator what the others leave, and let the optimiser minimise the total at ff_cold.
     - partly: the study minimises the column current at ff_cold and holds it within 50 uA at every corner, 47.7 uA at ff_cold with the model's comparator (sizing, section 4.5). The current bench on adc_slice is not built.
   * - 32
     - high
     - Over 200 decisions the trnoise count accepts a time-varying sigma from 0.72 to 1.40 times the true one, and its sources leave out the reset noise and the latch devices' noise in regeneration.
     - The gating term stays the bound, a long form of about 2000 decisions must confirm the time-varying figure within 10 %, and the sources follow each device's gm through reset.
     - not built yet (plan:trnoise).
   * - 33
     - high
     - The input pair's gate charge of about 11 fC a decision, which moves a floating INP by 12 mV, is drawn by INN from the VCM line in every column within 1.5 ns of each decision.
     - INN sits on a reference plate of the top plate's capacitance, reset to VCM by its own switch, and an own row holds the slice's mean offset within +/-5 LSB.
     - partly: adc_cdac draws the reference plate, and the row cdac_plate holds its capacitance to VSS within 2 % of the top plate's at every corner (0.995 to 1.004, datasheet section 8.4). Not built yet: its switch, and the offset and refs benches on adc_slice (plan:plate_offset, plan:refs).
   * - 34
     - high
     - With ladder taps 2 and 18 forced from the reference pins, the ramp's step charge flows in the nets that hold the bottom plates, so the top plates move with the tap and the SAR word.
     - The ladder's taps are forced from their own lines, RAMP_REFP and RAMP_REFN, and the refs bench loads them with the ladder's step currents.
     - not built yet (plan:adc_ramp, plan:refs).

Rerunning the comparator's offset on samples other than the 40 that gate its
row found one more fault in the method (35). It is listed in the following
table with its status in this project.

.. list-table:: Finding of the held-out reruns
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - No
     - Severity
     - Failing case
     - Fix
     - Status
   * - 35
     - medium
     - The comparator model was calibrated on the offset bench's runs, whose 40 fixed seeds also gate the row comparator_offset, so the design point's margin was partly the luck of those draws.
     - Calibrate mismatch on a separate seed set, and keep each extracted constant once with its run.
     - met in the study: the offset factor comes from 100 samples a corner with the seeds 70001 to 70100 (blocksizer/data/comparator_heldout.toml), which gave 2.19 mV to 2.29 mV at the sizes of 2c2d0ed, where the gate's 40 gave 1.76 mV to 1.87 mV; the extracted figures of the sizing are in blocksizer/data/extracted.toml (sizing, section 4.3).

The first bench to drive a logic pin of the slice from a kit logic cell
found one more fault (36), and conversions with resistive sources a gap in
the datasheet (37). They are listed in the following table with their status
in this project.

.. list-table:: Findings of the logic-pin bench and of resistive sources
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - No
     - Severity
     - Failing case
     - Fix
     - Status
   * - 36
     - high
     - The TRK and SMP buffers drove nets named trk and smp, joined to their pins by ngspice, so sg13g2_buf_1 could not drive them.
     - Name the buffered nets apart from every port.
     - met on the schematic (datasheet section 10).
   * - 37
     - medium
     - Conversions through 20 kOhm of VIN source were reported to carry about 80 LSB of the previous input, and no document said the switch limits assume stiff sources.
     - State it below the settling table.
     - met (datasheet section 9.2).

5 Pending Rows
==============

The items above stay in the pending list of sign-off until they are met. The
rows that carry them are given in the following table.

.. list-table:: Pending rows
   :header-rows: 1
   :widths: 30 70

   * - Pending row
     - Items carried
   * - adc:spec:offset_sigma
     - finding 2, cases 2 and 3
   * - adc:spec:dnl_worst
     - findings 4 and 11, case 3
   * - adc:spec:missing_codes
     - findings 4, 7 and 10, case 3
   * - adc:spec:noise_total
     - finding 1, case 1
   * - adc:spec:comparator_trnoise
     - case 1, finding 28
   * - plan:trnoise
     - case 1 on adc_slice, finding 32
   * - plan:mismatch_corners
     - case 3
   * - plan:adc_slice
     - findings 1, 2 and 9
   * - plan:adc_slice_pair
     - finding 12
   * - plan:fault_unary_group
     - the plan's fault of a unary group of 7 units
   * - plan:adc_switches and adc:spec:switch_vin to adc:spec:switch_ref
     - finding 5
   * - plan:adc_ramp and plan:ramp
     - findings 3 and 11
   * - plan:convert
     - findings 4 and 7
   * - plan:cpu_table
     - findings 6 and 30
   * - plan:fault_overrange
     - finding 10
   * - adc:spec:supply_current
     - finding 31
   * - plan:plate_offset
     - findings 26 and 33
   * - plan:refs
     - findings 23, 33 and 34
