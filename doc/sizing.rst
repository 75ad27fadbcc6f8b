===============================================
blocksizer: Sizing of the Column Converter
===============================================

1 Design Equations
==================

The sizing of every cell rests on the design equations of the study that the
converter is ported from ("An 11-bit 2MS/s column parallel SAR-RAMP ADC for
ToF imager readout", chapters 1 to 3). They are blocksizer's own code in
blocksizer/equations.py, and the mismatch Monte Carlo of the DAC and of the
whole transfer is in blocksizer/montecarlo.py. Each equation is tested in
pytest against a hand value (tests/test_equations.py and
tests/test_montecarlo.py). The equations and their sources are listed in the
following table.

.. list-table:: Design equations
   :header-rows: 1

   * - Equation
     - Function
     - Source
   * - code-width variance of a transition that toggles n units, n (16 sigma_u)^2 LSB^2 single ended, half of it differential
     - ``transition_variance``
     - study, section 2.2, and architecture, section 4.1
   * - binary mid-code variance and DNL sigma
     - ``binary_midcode_variance``, ``binary_dnl_sigma``
     - study, equations 2.6 and 2.7
   * - segmented DNL sigma at the unary carries, as stated and with the unary group
     - ``segmented_dnl_sigma``
     - study, equation 2.8
   * - ramp gain, redundant unit against the LSB unit
     - ``ramp_gain_sigma``
     - architecture, section 4.1
   * - chance that the worst DNL of 40 samples exceeds a limit, from the normal tail
     - ``worst_of_samples_chance``
     - architecture, section 4.1
   * - cycles of a single and a two-step ramp, and their ratio R
     - ``ramp_cycles``, ``two_step_cycles``, ``cycle_ratio``, ``best_split``
     - study, equation 1.4
   * - latch integration time t1 = Vth C / I and noise 4 k T gamma / (gm t1)
     - ``latch_t1``, ``latch_noise_sigma``, ``latch_t1_for_sigma``
     - study, equations 3.3 and 3.4
   * - metastability probability and MTTF
     - ``metastability_probability``, ``regeneration_constants``, ``mttf``
     - study, equations 3.5 and 3.6
   * - quantisation, sampling and total noise
     - ``quantisation_noise``, ``sampling_noise``, ``top_plate_noise``, ``rss``
     - study, equations 2.9 to 2.12, and architecture, section 4.2

In the latch equations, gm is that of one input device during t1, and I is
the current that discharges the latch node's capacitance C. At balance each
node takes half of the tail current, so t1 from the tail current is half the
true t1. The study's I is that of its device M3, which its text places at the
tail (its figure is lost), so the comparator benches must state which current
they measure.

The unit mismatch of the port is the kit's. The function ``mim`` of
blocksizer/kit.py reads the cap_cmim mismatch (agauss of 1 % over the square
root of the area in um^2), the area density of the typical corner
(1.5 fF/um^2) and the perimeter term (0.04 fF/um) from the kit's model
libraries. A garbled or missing library fails. The test
test_mim_facts_against_ngspice of tests/test_kit.py checks these figures in
ngspice on 200 units of 2.4 um x 3.75 um drawn by the kit's mismatch library.
The test's deck, written out and run by hand in ngspice 45 on 2026-12-22, gave
a mean of 13.988 fF against 13.992 fF from the library's figures, and a sigma
of 0.359 % against 0.333 % (the standard error of a sigma of 200 units is
5 %).

Every table of sections 2 and 3 is printed by the command in its title and is
copied here unchanged. The test tests/test_sizing_doc.py fails when a table of
this document differs from what its command prints. Both commands use fixed
seeds, so their figures repeat.

2 The Study's Numbers
=====================

2.1 Equations
-------------

The study's equations give the study's figures, as listed in the following
tables. The binary DNL sigma of 89.80 sigma_u is the study's 90 sigma_u, and
the segmented one of 29.93 sigma_u its 30 sigma_u.

.. list-table:: Linearity of the study's DACs (python -m blocksizer.report equations)
   :header-rows: 1

   * - Quantity
     - Study
     - blocksizer
   * - binary mid-code variance (sigma_u^2 V_SARLSB^2)
     - 31.5
     - 31.50
   * - binary mid-code variance (sigma_u^2 LSB^2)
     - 8064
     - 8064
   * - binary DNL sigma (sigma_u)
     - 90
     - 89.80
   * - binary 3 sigma DNL at 0.5 % (LSB)
     - 1.35
     - 1.347
   * - segmented DNL sigma, 7 binary units (sigma_u)
     - 30
     - 29.93
   * - segmented DNL sigma, with the unary group of 8 (sigma_u)
     -
     - 43.82
   * - segmented 3 sigma DNL at 0.5 %, 7 units (LSB)
     - 0.45
     - 0.449
   * - segmented 3 sigma DNL at 0.5 %, 15 units (LSB)
     - 0.67 (Monte Carlo)
     - 0.657
   * - 15 units over 7 units, sigma
     - 1.4 (Monte Carlo over 30 sigma_u)
     - 1.464

.. list-table:: Cycles of a two-step ramp (python -m blocksizer.report equations)
   :header-rows: 1

   * - Quantity
     - Study
     - blocksizer
   * - two-step ramp cycles, a = 5, b = 6
     - 96
     - 96
   * - single ramp cycles, 11 bits
     - 2048
     - 2048
   * - cycle ratio R, a = 5, b = 6
     -
     - 21.33
   * - split with the largest R, 11 and 12 bits (a, b)
     - a = b
     - (5, 6), (6, 6)

The study does not state the temperature of its sampling figure. At 300 K the
equation gives 142.2 uV, and the study's 141 uV corresponds to 294.9 K. The
total of the study's three figures (quantisation, sampling and its simulated
comparator noise of 180 uV) is the study's 385 uV. The MTTF of 18 s follows
from the probability 1.67e-8 at 3.3 MS/s, the rate at which the study states
its figure of merit (study, section 4.1). At 2 MS/s it would be 29.9 s. The
study gives neither Tamp nor tau, so only their combination (T/2 - Tamp) / tau
is derived from its probability.

.. list-table:: Noise and metastability of the study's converter (python -m blocksizer.report equations)
   :header-rows: 1

   * - Quantity
     - Study
     - blocksizer
   * - LSB, 2.2 V over 11 bits (uV)
     -
     - 1074.2
   * - quantisation noise (uV rms)
     - 310
     - 310.1
   * - sampling noise, 2 kT over 409.6 fF at 300 K (uV rms)
     - 141
     - 142.2
   * - temperature that gives the study's sampling figure (K)
     -
     - 294.9
   * - total with the comparator's 180 uV (uV rms)
     - 385
     - 385.7
   * - total of the study's three figures (uV rms)
     - 385
     - 385.2
   * - total (LSB rms)
     - 0.35
     - 0.359
   * - (T/2 - Tamp) / tau for P = 1.67e-8
     -
     - 24.93
   * - MTTF at 3.3 MS/s (s)
     - 18
     - 18.1

2.2 DAC Linearity by Monte Carlo
--------------------------------

The Monte Carlo draws every unit as 1 + sigma_u N(0, 1), independently, with
sigma_u = 0.5 %. A differential DAC is two such arrays, and its levels are the
mean of the two arrays' levels. The SAR level of code K is the capacitance of
the groups at VREFP over the whole array, including the redundant unit. The
DNL of the step from code K to K + 1 is 16 (w_K / w_mean - 1) LSB, where w_K
is the step and w_mean the mean of the instance's 63 steps (an end-point
normalisation). The ramp is ideal here, so these are the DNLs at the 63 SAR
boundaries, and every other code has none.

The statistic that gives the study's 3 sigma DNL is three times the largest
standard deviation of one transition's DNL across the 1000 instances, over the
63 transitions. The 99.73rd percentile of each instance's worst abs DNL does
not give the study's segmented figure, as shown in the following table.

The tolerance is derived from the Monte Carlo's own sampling error. The
standard error of a sample sigma of N normal values is sigma / sqrt(2 (N - 1)),
which is 2.2 % at N = 1000. Against the study's figure, which is a Monte Carlo
of as many instances, both errors count, so the tolerance is 3 sqrt(2) standard
errors plus half a unit of the study's last digit. Against a formula only this
Monte Carlo's error counts (3 standard errors). The seven unary carries share
the binary units, so the error of their pooled sigma is found from the spread
of each instance's share of the pooled variance, which holds for correlated
transitions. For the percentile, the band is that of the order statistics
3 binomial sigmas of rank either side.

.. list-table:: 3 sigma DNL of the study's DACs, 1000 instances, seed 2022 (python -m blocksizer.report montecarlo)
   :header-rows: 1

   * - DAC and statistic
     - Reference
     - Monte Carlo
     - Tolerance
     - Agrees
   * - binary: 3 times the largest sigma of one transition
     - 1.35 (study)
     - 1.370 at 31 to 32
     - 0.135
     - yes
   * - binary: 99.73rd percentile of the worst abs DNL of an instance
     - 1.35 (study)
     - 1.162 to 1.358
     - 0.103
     - yes
   * - binary: the mid-code transition
     - 1.347 (90 sigma_u)
     - 1.370
     - 0.085
     - yes
   * - segmented: 3 times the largest sigma of one transition
     - 0.67 (study)
     - 0.691 at 23 to 24
     - 0.071
     - yes
   * - segmented: 99.73rd percentile of the worst abs DNL of an instance
     - 0.67 (study)
     - 0.692 to 0.873
     - 0.096
     - no
   * - segmented: the 7 unary carries, pooled
     - 0.449 (30 sigma_u, as stated)
     - 0.665
     - 0.028
     - no
   * - segmented: the 7 unary carries, pooled
     - 0.657 (43.8 sigma_u, with the unary group)
     - 0.665
     - 0.028
     - yes
   * - segmented: the study's 0.67 over 30 sigma_u
     - 1.464 (sqrt(15 / 7))
     - 1.492
     - 0.114
     - yes

The segmented DAC's seven unary carries toggle the seven binary units and the
unary group of 8 together. Their pooled sigma (no worst is picked) agrees with
the full expression of 43.8 sigma_u and not with the 30 sigma_u that the study
states, which counts the binary units alone. The study's gap of 1.49 between
its Monte Carlo (0.67 LSB) and its formula (0.45 LSB) is therefore the ratio
sqrt(15 / 7) = 1.464 of the two expressions, within the sampling error. The
study explains the gap by the unary unit with the worst mismatch. Picking the
worst of the seven carries adds only 0.691 - 0.665 = 0.026 LSB in this Monte
Carlo, so it accounts for a small part.

2.3 Ramp Redundancy
-------------------

A SAR code wider than its mean step leaves a residue above the 16 nominal ramp
steps, and the ramp needs steps above the residue range to cover it. The
widest SAR step of each of 1000 instances is given in the following table, in
units of the instance's mean step. The column "Steps above" is 16 (widest - 1),
and the last column is what is left of two spare steps at the widest
instance.

.. list-table:: Widest SAR code over the mean step, 1000 instances, seed 2022 (python -m blocksizer.report montecarlo)
   :header-rows: 1

   * - DAC
     - sigma_u (%)
     - Median
     - 99th
     - 99.9th
     - Widest
     - Steps above at the widest
     - Left of 2 steps
   * - study: segmented, differential
     - 0.500
     - 1.0146
     - 1.0388
     - 1.0483
     - 1.0511
     - 0.82 (5.1 %)
     - 1.18
   * - binary, differential
     - 0.500
     - 1.0170
     - 1.0653
     - 1.0778
     - 1.0831
     - 1.33 (8.3 %)
     - 0.67
   * - segmented, single ended
     - 0.500
     - 1.0210
     - 1.0548
     - 1.0632
     - 1.0668
     - 1.07 (6.7 %)
     - 0.93
   * - binary, single ended
     - 0.500
     - 1.0246
     - 1.0957
     - 1.1106
     - 1.1225
     - 1.96 (12.2 %)
     - 0.04
   * - port: segmented, single ended, 9 um^2
     - 0.333
     - 1.0140
     - 1.0365
     - 1.0421
     - 1.0445
     - 0.71 (4.5 %)
     - 1.29

For the study's differential segmented DAC, the widest code of 1000 instances
needs 0.82 of a ramp step (5.1 %), so a 25 % overrange (4 steps) covers it with
a margin of about 20 %. The study states that 25 % is enough with about 10 %
of additional margin. That margin is not reproduced by its own DAC. Of the
DACs in the table, the single-ended binary one comes closest (12.2 %, which
leaves 12.8 %). The study's Figure 2.7 did not survive the text conversion,
so which DAC its script drew cannot be read from the study.

The port splits its 4 spare steps into 2 below the residue range and 2 above
it (architecture, section 1). The mismatch needs steps only above, and at
9 um^2 the widest code of 1000 instances needs 0.71 of a step. A wrong SAR
decision moves the residue by as much as the comparator's noise at that
decision, in either sense. At the comparator's allocation of 0.40 LSB (section 3.1), a
3 sigma error is 1.2 LSB, which is 1.2 ramp steps. Above the range, the widest
code and a 3 sigma error need 1.91 of the 2 steps, and below it the error
needs 1.2 of the 2 steps. One spare step a side (12.5 % in all) would not
cover the error, so 25 % is the least whole-step overrange that covers both
with equal steps on each side. It leaves 0.09 of a step above at the widest
instance and 0.8 of a step below.

3 The Port
==========

3.1 Equations
-------------

The same equations, evaluated for the single-ended 10-bit DAC with a 0.8 V
full scale, a unit of 2.4 um x 3.75 um (9 um^2) and the kit's mismatch, give
the numbers of architecture sections 4.1 and 4.2, as listed in the following
tables. The single-ended DAC is worse by sqrt(2) than the differential DAC of
the study for the same unit, and its unary carry sigma of 61.97 sigma_u is the
62 sigma_u of the architecture.

.. list-table:: Linearity of the port (python -m blocksizer.report equations)
   :header-rows: 1

   * - Quantity
     - Architecture
     - blocksizer
   * - LSB (uV)
     - 781
     - 781.2
   * - unit of 2.4 x 3.75 um (fF)
     - about 14
     - 13.99
   * - array of 64 units (pF)
     - 0.9
     - 0.895
   * - unit sigma, kit mismatch over sqrt(9 um^2) (%)
     -
     - 0.333
   * - unary carry DNL sigma, 15 units single ended (sigma_u)
     - 62
     - 61.97
   * - unary carry DNL sigma (LSB)
     - 0.21
     - 0.207
   * - the same unit in a differential DAC (sigma_u)
     -
     - 43.82
   * - ramp gain, redundant unit against the LSB unit (LSB)
     - 0.07
     - 0.071
   * - the ramp unit's own part of it, 15 sigma_u (LSB)
     -
     - 0.050
   * - worst of 40 above 0.8 LSB, normal tail of 7 carries a sample (%)
     - 2.5
     - 3.0
   * - the same with 0.1 LSB systematic (%)
     - 15
     - 17.8
   * - the same with 0.17 LSB systematic (%)
     - 44
     - 47.4

With Cp = 100 fF the 9 um^2 array of 0.8955 pF gives an attenuation of
0.8995, just under the 0.9 that the noise budget assumes. It reaches 0.9 with
Cp up to 99.5 fF, and with the capacitors at their least (cap_bcs, 0.809 pF)
only with Cp up to 89.9 fF. The Cp budget is therefore set from the chosen unit
at cap_bcs (design review, finding 24).

The ramp gain figure of 0.071 LSB is that of 15 (C_ramp - C_LSB). The LSB
unit's part of it is already in the SAR step's own DNL, so the ramp unit adds
only 15 sigma_u (0.050 LSB) to a code at a SAR boundary, which is what the
whole transfer shows (section 3.3).

The noise budget is met with the comparator at its allocation of 0.40 LSB,
which is 281 uV rms at the pins with the attenuation of 0.9. The least product
gm t1 that this allows at 125 C is given in the table, and it is the value
that the comparator's t1 row will be held against once the comparator's noise
bench measures gm and t1. The metastability row needs at least 25.35 time
constants of regeneration between Tamp and half a clock at the pins' LSB.

.. list-table:: Noise and metastability of the port (python -m blocksizer.report equations)
   :header-rows: 1

   * - Quantity
     - Architecture
     - blocksizer
   * - attenuation with Cp = 100 fF
     - at least 0.9
     - 0.8995
   * - largest Cp for an attenuation of 0.9, typical capacitors (fF)
     - 100
     - 99.5
   * - the same with the capacitors at their least, cap_bcs (fF)
     -
     - 89.9
   * - quantisation (LSB)
     - 0.289
     - 0.289
   * - top-plate kT/C at 125 C, referred to VIN (LSB)
     - 0.11
     - 0.106
   * - comparator allocation (LSB)
     - 0.40
     - 0.40
   * - ramp ladder, references and VCM (LSB)
     - 0.05
     - 0.05
   * - total (LSB)
     - 0.51
     - 0.507
   * - comparator allocation at the pins (uV rms)
     -
     - 281
   * - least gm t1 for that sigma at 125 C, gamma = 1 (uS ns)
     -
     - 278
   * - V_LSB at the pins (uV)
     -
     - 703
   * - least (T/2 - Tamp) / tau for P below 1.67e-8
     -
     - 25.35

3.2 Worst of 40 Samples
-----------------------

The locked DNL row holds only when every one of 40 samples holds at every
corner, so the unit is sized on the chance that the worst of 40 samples
exceeds 0.8 LSB. The following table gives that chance from 2000 behavioural
sets of 40 samples, beside the normal-tail estimate of equations.py. The column
"SAR steps" takes each sample's worst DNL from its SAR steps (section 2.2), and
the column "Whole transfer" from its whole transfer, in which the ramp unit
has its own mismatch (section 3.3). Both columns use the same draws. A
systematic error is added to every code's abs DNL, in the sense that raises
it, as in architecture section 4.1. Each figure is followed by the binomial
standard error of the chance.

.. list-table:: Chance that the worst of 40 samples exceeds 0.8 LSB, 2000 sets, seed 1024 (python -m blocksizer.report montecarlo)
   :header-rows: 1

   * - Unit (um^2)
     - sigma_u (%)
     - Systematic (LSB)
     - SAR steps (%)
     - Whole transfer (%)
     - Normal tail (%)
   * - 9
     - 0.333
     - 0.00
     - 2.40 +/- 0.34
     - 3.90 +/- 0.43
     - 2.97
   * - 9
     - 0.333
     - 0.10
     - 15.20 +/- 0.80
     - 21.40 +/- 0.92
     - 17.85
   * - 9
     - 0.333
     - 0.17
     - 44.00 +/- 1.11
     - 51.30 +/- 1.12
     - 47.35
   * - 16
     - 0.250
     - 0.00
     - 0.00 +/- 0.05
     - 0.00 +/- 0.05
     - 0.01
   * - 16
     - 0.250
     - 0.10
     - 0.20 +/- 0.10
     - 0.25 +/- 0.11
     - 0.17
   * - 16
     - 0.250
     - 0.17
     - 1.05 +/- 0.23
     - 1.85 +/- 0.30
     - 1.33
   * - 20
     - 0.224
     - 0.00
     - 0.00 +/- 0.05
     - 0.00 +/- 0.05
     - 0.00
   * - 20
     - 0.224
     - 0.10
     - 0.00 +/- 0.05
     - 0.05 +/- 0.05
     - 0.01
   * - 20
     - 0.224
     - 0.17
     - 0.20 +/- 0.10
     - 0.25 +/- 0.11
     - 0.15

At 9 um^2 the SAR steps give the chances of architecture section 4.1 (2.5 %,
15 % and 44 %). The architecture counts the ramp gain (0.07 LSB) in its
0.17 LSB of systematic error, while the whole transfer draws it from the ramp
unit's mismatch, so the whole transfer with 0.10 LSB (21.4 %) is the closer
model of the same terms. At 16 um^2 with 0.17 LSB, the architecture's 1.8 % is
the whole transfer's 1.85 % and not the SAR steps' 1.05 %, so the
architecture's figures do not come from one model. The optimiser is to be
sized on the whole transfer. At 20 um^2 both columns give 0.20 % to 0.25 %
against the architecture's 0.1 %.

The normal tail counts only the 7 unary carries of each sample and ignores the
normalisation to the mean step, so it lies 8 % to 27 % above the SAR-step
column where the chance is not small. It is the hand estimate that the Monte
Carlo is compared with, and a factor of 2 in sigma moves it far outside that
band (test test_port_worst_of_40_against_the_normal_tail). Adding the
systematic error in the sense that raises the abs DNL is pessimistic, because
it raises one side of the distribution and lowers the other.

3.3 Whole Transfer
------------------

The transfer Monte Carlo converts inputs from VREFN - 0.01 FS to
VREFP + 0.01 FS through the SAR levels and the ramp. The SAR word K holds the
inputs from level K to level K + 1. The ramp unit of each instance, with its
own mismatch, then steps the top plate from tap 1 to tap 20 (one step below
VREFN to 18 steps above it), and R counts the decisions that find the input
above. The result 16 K + R - 2 is saturated to 0..1023. The width of every
output code is found exactly from the thresholds, not from a sampled input.
The DNL is taken over codes 1 to 1022 against their mean width, and the INL
against the end-point line. A SAR step wider than 17 ramp steps would end its
SAR word on a code above the first code of the next word, so that codes
repeat. The code widths do not show this, so it is counted on its own. The figures for the port at 9 um^2 are listed in
the following table.

.. list-table:: Whole 10-bit transfer of the port, 9 um^2 units, seed 1024 (python -m blocksizer.report montecarlo)
   :header-rows: 1

   * - Quantity
     - Value
   * - instances, unit sigma
     - 1000, 0.333 %
   * - worst abs DNL of an instance, mean (LSB)
     - 0.344
   * - the same from the SAR steps alone (LSB)
     - 0.336
   * - worst abs DNL, median and 99th percentile (LSB)
     - 0.325, 0.711
   * - worst abs DNL, largest of the instances (LSB)
     - 0.943
   * - instances above 0.8 LSB
     - 1
   * - worst abs INL of an instance, mean and largest (LSB)
     - 0.378, 0.941
   * - instances with a missing code
     - 0
   * - instances whose codes repeat (not monotonic)
     - 0

The mean worst DNL of 0.336 LSB from the SAR steps is the 0.33 LSB of
architecture section 4.1. The whole transfer adds the ramp unit's own
mismatch (0.008 LSB on the mean). Two tests check the transfer by a second
computation. In test_transfer_agrees_with_the_sar_steps, with the ramp unit
set to the mean unit, every code at a SAR boundary of 50 instances carries the
DNL of its SAR step to within 1e-9 LSB. In test_transfer_matches_input_sweep
of tests/test_sizing_guards.py, a bit-by-bit SAR search and ramp count over
2^19 input points gives the same code widths to within two sweep steps.

The Monte Carlo leaves out, for now, what later benches measure: gradients and
edge effects of the drawn array, the ladder's tap errors and step lags, and
decision errors from noise, offset and settling. The transfer takes the
ladder's taps as an input, and the optimiser adds the measured terms.

3.4 The Chosen Unit
-------------------

The unit of adc_cdac is chosen by the optimiser of section 4, on the chance
of the whole transfer with the systematic terms of every corner. The design
point of commit 2c2d0ed has a unit of 2.4 um x 8.155 um (19.572 um^2, sigma_u
0.226 %). Before the optimiser, the unit was set by hand to 2.4 um x 8.335 um
(20.004 um^2), the least area of the table of section 3.2 whose chance with
0.17 LSB of systematic error was under 1 %.

4 The Optimiser
===============

4.1 The Study
-------------

The optimiser is an optuna study in blocksizer/optimise.py with a TPE sampler,
a fixed seed (2026) and a fixed count of 600 trials, the first 60 of them
drawn at random. It chooses the unit's length, the input pair, integration
capacitors, tail and both latch pairs of the comparator, VCM, and the
ladder's total resistance and tap-gate width. Its objective is the column's
supply current at ff_cold, where the current is largest. The design point is
written to design/adc.toml, which ``make`` reads to build every cell. The
study follows from its seed, its trial count and the data files of
blocksizer/data, which hold the calibration of the comparator model
(section 4.3), the extracted figures of the array and the comparator's input,
and the device tables. Its command repeats the file only while these and
the code are unchanged.

::

   python -m blocksizer size

The committed file is the one that the command wrote at commit 2c2d0ed. It
was not what the command wrote at commit ee85cc1, where a run on a copy of
the design file wrote a unit of 2.4 um x 7.05 um (16.92 um^2). The cause was
not traced.

With the offset calibrated on held-out samples (section 4.3) the command no
longer writes a point that meets the comparator's rows after extraction. At
commit 79fa620 it wrote a point in 375 s of wall time and 374 s of CPU time
on one core (``taskset -c 5``), with 183 of its 600 trials meeting every
constraint, and a rerun at commit 4ed94b8 wrote the same file in 438 s. That
point failed the row comparator_kickback after extraction (section 4.4), and
the design file was set back to the point of 2c2d0ed at commit 4f32d52. The
command therefore writes another file than the committed one, and the
pending row plan:study says so.

4.2 Constraints
---------------

Each constraint is a function of the design in blocksizer/optimise.py that
returns its figure against its bound. The constraints are listed in the
following table. The figures of the comparator come from the model of
section 4.3, and each of them keeps 5 % of margin from its row, because the
model is calibrated at one point.

.. list-table:: Constraints of the study
   :header-rows: 1

   * - Constraint
     - Bound
     - Source of the bound
   * - 95 % upper bound of the chance that the worst DNL of 40 samples exceeds 0.8 LSB, each corner
     - at most 1 %
     - architecture section 4.1
   * - comparator noise at the pins, each corner
     - at most 281 uV less 5 %
     - row comparator_noise
   * - total noise at 125 C, quantisation, 2 kT/C of the array, the comparator and 0.05 LSB for the ladder and references
     - at most 0.52 LSB
     - architecture section 4.2
   * - attenuation of the array at cap_bcs with the other capacitance of the top plate (56.4 fF, blocksizer/data/extracted.toml) and the comparator model's input
     - at least 0.9
     - Cp budget of architecture section 4.2, finding 24
   * - comparator offset sigma, each corner
     - at most 2.10 mV less 5 %
     - row comparator_offset, architecture section 4.3
   * - comparator t1, each corner
     - at least 0.81 ns plus 5 %
     - row comparator_t1
   * - comparator kickback over 20 decisions, each corner
     - at most 0.05 LSB less 5 %
     - row comparator_kickback
   * - comparator current, each corner
     - at most 16 uA less 5 %
     - row comparator_current
   * - decision time at ss_hot
     - at most 15.6 ns less 5 %
     - row comparator_decide, architecture section 4.7
   * - worst ramp step residue after 25 ns at ss_hot
     - at most 1/8 LSB
     - architecture section 4.5
   * - worst less least residue of the 20 taps at ss_hot
     - at most 0.05 LSB
     - ramp step lag of architecture section 4.1
   * - top-plate switch overdrive at ss, -40 C, 1.08 V
     - at least 150 mV
     - architecture section 4.6
   * - VCM less and plus the top plate's swing of 0.36 V at 1.08 V
     - within the rails
     - datasheet section 2
   * - width of the comparator's drawn cell
     - at most 20 um
     - slice width of the specification
   * - column supply current, each corner
     - at most 50 uA
     - specification

The DNL chance is that of 1000 sets of 40 whole transfers (section 3.3) with
a systematic error added in the sense that raises each set's worst DNL. The
systematic error of a corner is 0.05 LSB for the drawn array's routing and
edges, the comparator's kickback of that corner, and the tap-to-tap spread of
the ramp's residue. The set figures are made once, at a reference sigma_u,
and scaled to each unit. A code's width is linear in sigma_u for the fixed
draws, and a direct transfer at 16 um^2 agrees with the scaled one to 1e-6
(test_scaled_sets_agree_with_a_direct_transfer). The same chance against
0.6 LSB is printed beside it.

The constraint holds an upper bound of the chance, not the share of the sets
that exceed, because a share of a few sets in 1000 is not resolved. The bound
is the upper end of the two-sided 95 % Clopper-Pearson interval of the count
(chance_bound in blocksizer/montecarlo.py), the chance at which the count
seen or fewer would occur with a probability of 2.5 %. A one-sided bound
with 5 % in the tail would suffice for a greatest value. The tail of 2.5 % is
kept because it is the customary 95 % interval and the stricter of the two.
For 1000 sets the bound is 0.368 % for no set, 0.556 % for one, 0.874 % for
three and 1.021 % for four, so the constraint accepts three sets or fewer,
where the share alone accepted ten. The study prints the count of each
corner beside its bound, and the design file's figure lines carry it. The
bound is tested against its closed forms for no set, 1 - 0.025^(1/n), and
for all sets but one, 0.975^(1/n), against the binomial tail summed in exact
fractions, and with garbled counts (tests/test_chance.py).

The chance is checked against the normal tail of seven unary carries of
61.97 sigma_u in each of 40 samples (about 280 transitions). At 9 um^2 the
study's dnl_chance gives 3.4 % against 3.0 % by the tail (dnl_hand_chance),
and with 0.15 LSB of systematic error 40.6 % against 37.0 %, both printed by
those functions at commit 2c2d0ed. A unit sigma twice as large would give 100 % by
the tail (test_dnl_chance_against_the_normal_tail).

The ramp's load and its settling into the 20.5 mm line are those of
blocksizer/ramp.py, checked against a second simulation of the line in
ngspice (tools/ramp_settling.sp, within 0.1 %). The source of a tap is the
ladder's Thevenin resistance at that tap and the tap gate. A transmission gate
at mid-rail at ss_hot has little overdrive (mos_ron.csv gives 14.6 kOhm um at
0.6 V for L = 0.13 um), so each tap gate takes the lesser of a transmission
gate and a bootstrapped nmos whose gate is VDD above the tap
(mos_boot.csv, 1.28 kOhm um at 0.6 V). At the design point every tap is
bootstrapped. The top-plate switch's threshold with its source at VCM comes
from tools/switch_table.py, which runs tools/vcm_overdrive.sp.

4.3 The Comparator Model and its Calibration
---------------------------------------------

The comparator model in blocksizer/strongarm.py works from the device tables
of tools/mos_table.py (gm/Id, Vth, Cgg and gamma against the gate-source
voltage and L at tt, ss_hot, ff_cold and ss, -40 C). The input pair's Vgs is
solved with the tail switch's drop. The capacitance of p1 is the integration capacitor's gate, the
junctions on the node (0.5 fF a um of width) and the extracted wiring of p1.
x1 carries the latch gates, the buffer gate, the junctions and its wiring,
and the clock nets the tail and reset gates, the clock inverters and their
wiring. The figures are then as follows:

- t1 = Vth C / I, with Vth of the latch nmos and I of one input device.
- noise sigma^2 = 4 k T gamma / (gm t1).
- offset sigma from the kit's 3.9 mV um of the input pair and of the latch
  nmos, the latter divided by twice (gm/Id) Vth.
- charge a decision VDD (2 C_p1 + C_x1 + C_clock).
- decision time t1 plus seven time constants C_x / gm of the latch.
- kickback in proportion to the input pair's area.

Each figure is then scaled to the extracted figures of the comparator
benches. tools/comparator_calibration.py reads the values of a whole
``signoff run signoff/adc.toml``, the extracted wiring and the run's sizes
into blocksizer/data/comparator_benches.toml. The model is calibrated on the
last run of that file, a factor for each figure and corner, and an added
charge. The offset is the exception, and is calibrated on held-out samples.

The row comparator_offset is judged on the sigma of 40 mismatch samples with
the seeds 1 to 40. A factor taken from those samples would carry their draw
into the margin of the design point. tools/offset_calibration.py therefore
reads the values of a ``signoff sim`` of the offset bench with a seed
argument other than 0 into blocksizer/data/comparator_heldout.toml, together
with the sizes, the extracted devices and the extracted wiring of that run.
The tool and the model's reader fail on a sample seed that ``--seed 0`` can
draw, on fewer than 100 samples at a corner and on extracted devices that
differ from the sizes. The offset factor at each corner is the held-out
sigma over the model's sigma at the held-out sizes. The sigma of 100 samples
is uncertain by about 7 % against the true sigma, and that of 40 samples by
about 11 %.

The offset sigma of the gate's samples and of the held-out samples is given
in the following table. The held-out samples were run at commit ee85cc1 with
``signoff sim signoff/adc.toml comparator_offset --corner tt,ss_hot,ff_cold
--samples 100 --seed 7 -j 3`` (seeds 70001 to 70100) on the extracted
comparator. Its sizes are those of 2c2d0ed, which ee85cc1 keeps. The gate's
figures are those of ``signoff run signoff/adc.toml`` at each commit.

.. list-table:: Offset sigma of the gate's and the held-out samples
   :header-rows: 1

   * - Samples
     - Sizes of
     - tt (mV)
     - ss_hot (mV)
     - ff_cold (mV)
   * - 40 (seeds 1 to 40), run at c76e67a, the last run of the bench data
     - c76e67a
     - 1.631
     - 1.728
     - 1.664
   * - 40 (seeds 1 to 40), run at 2c2d0ed
     - 2c2d0ed
     - 1.804
     - 1.865
     - 1.762
   * - 100 (seeds 70001 to 70100), run at ee85cc1, held out
     - 2c2d0ed
     - 2.185
     - 2.292
     - 2.185

The held-out mean is +0.04 mV at tt, +0.09 mV at ss_hot and +0.03 mV at
ff_cold, and the samples lie from -5.22 mV to +5.22 mV at each corner. At the
sizes of 2c2d0ed the held-out sigma is above the 2.10 mV of the row
comparator_offset at every corner. The row itself is judged on the 40 samples
of ``--seed 0``.

From commit 604fb60 the study's model is calibrated on these held-out
samples. Its offset factor is 1.074 at tt, 1.097 at ss_hot and 1.075 at
ff_cold, where the gate's samples of c76e67a gave 0.921, 0.948 and 0.941. At
the sizes of 2c2d0ed the model gives the held-out sigma, in place of the
1.873 mV, 1.980 mV and 1.913 mV that it gave before.

The charge a decision shows the calibration. At the hand-set sizes of commit
91da9f5 the model gives 395.7 fC at tt, and the extracted cell drew 564.9 fC
(15.25 uA at 27 decisions a conversion). With the extracted wiring of p1, x1
and the clock nets already in the model, 169 fC (30 %) remained, which is the
charge of the buffers, the SR latch, the outputs and the crossing currents.
The schematic alone drew 412 fC at tt (design review finding 18), so a model of the schematic would read the
current 40 % low. The calibration of the last run (commit c76e67a) adds
176 fC at tt, 193 fC at ss_hot and 185 fC at ff_cold.

The study was run on seven calibrations, each made from the runs before it.
The attempts are given in the following table, with the figures of
``signoff run signoff/adc.toml`` at each commit.

.. list-table:: Attempts of the study
   :header-rows: 1

   * - Commit
     - Calibrated on
     - Result
   * - 91da9f5
     - (hand-set sizes)
     - offset 2.22 mV to 2.33 mV against 2.10 mV, current 17.13 uA at ff_cold against 16 uA
   * - c76e67a
     - 91da9f5
     - offset and current met (1.73 mV and 13.95 uA at worst), kickback 0.053 LSB at ss_hot against 0.05 LSB
   * - (none)
     - 91da9f5 and c76e67a, offset on their geometric mean
     - no trial of 600 met every constraint: the offset of the mean was 10 % above that of c76e67a, and with the kickback it left no input pair
   * - 2c2d0ed
     - c76e67a
     - every comparator row met except comparator_trnoise, which was open before (0.945 against at most 0.919), and the stretch row comparator_meta reads 1.88e-8 at ss_hot against 1.67e-8
   * - (none)
     - c76e67a, offset on the held-out samples of ee85cc1
     - no trial of 600 met every constraint (``python -m blocksizer size`` on a copy of the design file at 604fb60), and the design point of 2c2d0ed misses the study's comparator_offset bound of 1.995 mV by 9.5 % at tt, 14.9 % at ss_hot and 9.5 % at ff_cold
   * - 79fa620
     - 7973d5c (the comparator and DAC of 2c2d0ed), offset on the held-out samples of ee85cc1
     - 183 of 600 trials met every constraint; after extraction comparator_kickback read 0.0524 LSB at ss_hot against 0.05 LSB, comparator_trnoise ran past its 30 minutes, and the fault tail_current_doubled made the noise bench's post fail instead of comparator_t1, so the design file went back to the point of 2c2d0ed
   * - (none)
     - 79fa620, offset on the held-out samples of ee85cc1
     - no trial of 600 met every constraint (``python -m blocksizer size`` at commit 4ed94b8 with the run of 79fa620 added to the bench data, 404 s of wall time)

Under the held-out calibration the comparator's own rows comparator_offset
and comparator_kickback were not met together in three attempts, the last
three of the table. The offset falls with the input pair's area and the
kickback on the 0.9 pF plate rises with it, and at the committed point the
held-out sigma is 2.19 mV to 2.29 mV against the row's 2.10 mV while the
kickback is 0.032 LSB at ss_hot against 0.05 LSB. The model put the kickback
of the point of 79fa620 at 0.0439 LSB at ss_hot, 16 % below the 0.0524 LSB
that was measured, so the kickback does not scale with the pair's area alone.
The row comparator_offset is met on its 40 samples at the committed point, so
the miss of the held-out samples stands as the project's own pending row
plan:study.

The model against the extracted comparator of the point of 79fa620, from
``signoff run signoff/adc.toml`` at that commit, is given in the following
table. The offset is the sigma of the gate's 40 samples.

.. list-table:: The model against the extracted comparator at 79fa620
   :header-rows: 1

   * - Figure
     - Corner
     - Model
     - Extracted
   * - current (uA)
     - tt, ss_hot, ff_cold
     - 12.62, 11.65, 14.31
     - 13.87, 12.83, 15.88
   * - t1 (ns)
     - tt, ss_hot, ff_cold
     - 1.397, 1.484, 1.092
     - 1.497, 1.749, 1.156
   * - noise (uV)
     - tt, ss_hot, ff_cold
     - 193.4, 262.4, 158.1
     - 182.4, 239.3, 150.4
   * - offset sigma (mV)
     - tt, ss_hot, ff_cold
     - 1.831, 1.912, 1.827
     - 1.954, 2.029, 1.918
   * - kickback (LSB)
     - tt, ss_hot, ff_cold
     - 0.0404, 0.0439, 0.0438
     - 0.0342, 0.0524, 0.0437
   * - decision time (ns)
     - ss_hot
     - 11.24
     - 9.18

The model's error at the design point of 2c2d0ed, from the figures of the
run at 2c2d0ed against those that the model predicted on the calibration of
c76e67a, is given in the following table.

.. list-table:: The model against the extracted comparator at 2c2d0ed
   :header-rows: 1

   * - Figure
     - Corner
     - Model
     - Extracted
   * - current (uA)
     - tt, ss_hot, ff_cold
     - 12.44, 11.87, 13.79
     - 11.65, 10.84, 13.16
   * - t1 (ns)
     - tt, ss_hot, ff_cold
     - 1.567, 1.953, 1.129
     - 1.551, 1.857, 1.114
   * - noise (uV)
     - tt, ss_hot, ff_cold
     - 205.9, 263.9, 173.1
     - 214.5, 280.3, 179.9
   * - offset sigma (mV)
     - tt, ss_hot, ff_cold
     - 1.873, 1.980, 1.913
     - 1.804, 1.865, 1.762
   * - kickback (LSB)
     - tt, ss_hot, ff_cold
     - 0.026, 0.041, 0.036
     - 0.030, 0.032, 0.032
   * - decision time (ns)
     - ss_hot
     - 8.21
     - 8.27

The noise reads 3 % to 6 % low, more than its 5 % of margin at ss_hot, so
the row comparator_noise is met by 0.7 uV. The calibration of 79fa620 adds
the run of 7973d5c, whose comparator and DAC are those of 2c2d0ed.

4.4 The Design Point
--------------------

The committed design point is that of commit 2c2d0ed, which design/adc.toml
holds again from commit 4f32d52. The point that the study wrote at commit
79fa620 under the held-out calibration failed the row comparator_kickback
after extraction (section 4.3) and is not committed. Both are given in the
following table. The switches follow the unit and the input pair (datasheet
section 9.3).

.. list-table:: The study's point of 79fa620 and the committed point of 2c2d0ed (design/adc.toml at each commit)
   :header-rows: 1

   * - Variable
     - 79fa620
     - 2c2d0ed
   * - unit of adc_cdac
     - 2.4 um x 7.62 um (18.288 um^2)
     - 2.4 um x 8.155 um (19.572 um^2)
   * - reference plate
     - 11.28 um x 109.255 um
     - 11.28 um x 116.665 um
   * - input pair MI1, MI2 (W x L)
     - 8.5 um x 1.3 um
     - 4.9 um x 1.65 um
   * - integration capacitors MC1, MC2
     - 8.9 um x 0.5 um
     - 7.9 um x 0.5 um
   * - tail MT1 and MT2 together
     - 1.0 um x 0.13 um
     - 3.94 um x 0.13 um
   * - latch nmos ML1, ML2
     - 5.6 um x 0.65 um
     - 5.9 um x 0.3 um
   * - latch pmos ML3, ML4
     - 2.2 um x 0.48 um
     - 1.3 um x 0.3 um
   * - VCM
     - 0.37 V
     - 0.41 V
   * - ladder, whole, at res_typ and 27 C
     - 610 Ohm
     - 630 Ohm
   * - tap gates, bootstrapped at every tap
     - 45.5 um x 0.13 um
     - 90.5 um x 0.13 um

The input pair of 79fa620 has 11.05 um^2 of gate against 8.085 um^2, because
the offset factors of the held-out samples put the point of 2c2d0ed 9.5 % to
14.9 % over the study's offset bound (section 4.3). The pair's offset sigma
falls as the inverse square root of its area, and the larger pair brings the
offset within its bound at every corner. The unit is 6.6 % smaller.

The margin of each constraint at the point of 79fa620 is given in the
following table. The study printed these figures for the file it wrote, and
``python3 tools/unit_margins.py --step 0.043`` printed the same figures for
that file at commit 4ed94b8. The margins of the comparator are those of the model against its
bound with 5 % kept back.

.. list-table:: Margins of the study's point of 79fa620 (python -m blocksizer size, the run that wrote it)
   :header-rows: 1

   * - Constraint
     - Where
     - Figure
     - Bound
     - Margin
   * - dnl_chance
     - tt
     - 0.005559
     - <= 0.01
     - +44.41 %
   * - dnl_chance
     - ss_hot
     - 0.008742
     - <= 0.01
     - +12.58 %
   * - dnl_chance
     - ff_cold
     - 0.005559
     - <= 0.01
     - +44.41 %
   * - comparator_noise
     - tt
     - 193.4 uV
     - <= 266.9 uV
     - +27.55 %
   * - comparator_noise
     - ss_hot
     - 262.4 uV
     - <= 266.9 uV
     - +1.69 %
   * - comparator_noise
     - ff_cold
     - 158.1 uV
     - <= 266.9 uV
     - +40.77 %
   * - noise_total
     - ss_hot
     - 0.484 LSB
     - <= 0.52 LSB
     - +6.93 %
   * - attenuation
     - cap_bcs
     - 0.9192
     - >= 0.9
     - +2.14 %
   * - comparator_offset
     - tt
     - 1.831 mV
     - <= 1.995 mV
     - +8.23 %
   * - comparator_t1
     - tt
     - 1.397 ns
     - >= 0.8526 ns
     - +63.83 %
   * - comparator_kickback
     - tt
     - 0.04036 LSB
     - <= 0.0475 LSB
     - +15.02 %
   * - comparator_current
     - tt
     - 12.62 uA
     - <= 15.2 uA
     - +16.96 %
   * - comparator_offset
     - ss_hot
     - 1.912 mV
     - <= 1.995 mV
     - +4.14 %
   * - comparator_t1
     - ss_hot
     - 1.484 ns
     - >= 0.8526 ns
     - +74.02 %
   * - comparator_kickback
     - ss_hot
     - 0.04385 LSB
     - <= 0.0475 LSB
     - +7.68 %
   * - comparator_current
     - ss_hot
     - 11.65 uA
     - <= 15.2 uA
     - +23.36 %
   * - comparator_offset
     - ff_cold
     - 1.827 mV
     - <= 1.995 mV
     - +8.44 %
   * - comparator_t1
     - ff_cold
     - 1.092 ns
     - >= 0.8526 ns
     - +28.03 %
   * - comparator_kickback
     - ff_cold
     - 0.04379 LSB
     - <= 0.0475 LSB
     - +7.81 %
   * - comparator_current
     - ff_cold
     - 14.31 uA
     - <= 15.2 uA
     - +5.84 %
   * - comparator_decide
     - ss_hot
     - 11.24 ns
     - <= 14.82 ns
     - +24.13 %
   * - ramp_residue
     - ss_hot
     - 0.04736 LSB
     - <= 0.125 LSB
     - +62.11 %
   * - ramp_spread
     - ss_hot
     - 0.04736 LSB
     - <= 0.05 LSB
     - +5.29 %
   * - switch_overdrive
     - ss_cold
     - 0.2966 V
     - >= 0.15 V
     - +97.71 %
   * - top_plate_floor
     - ss_hot
     - 0.37 V
     - >= 0.36 V
     - +2.78 %
   * - top_plate_ceiling
     - ss_hot
     - 0.73 V
     - <= 1.08 V
     - +32.41 %
   * - slice_width
     - layout
     - 19.64 um
     - <= 20 um
     - +1.80 %
   * - supply_current
     - tt
     - 46.47 uA
     - <= 50 uA
     - +7.06 %
   * - supply_current
     - ss_hot
     - 45.46 uA
     - <= 50 uA
     - +9.08 %
   * - supply_current
     - ff_cold
     - 48.21 uA
     - <= 50 uA
     - +3.57 %

The least margins are those of the comparator's noise at ss_hot (1.7 %), the
slice width (1.8 %), which the lengths of the drawn devices set, the
attenuation (2.1 %) and the top plate's floor at VCM = 0.37 V (2.8 %). The
DNL chance at ss_hot counts three sets of 1000, the most that its bound
accepts.

The count of sets behind the DNL chance at each corner is given in the
following table, against 0.8 LSB and against 0.6 LSB, with the same
systematic terms. One set of the 1000 exceeds 0.8 LSB at tt and at ff_cold,
and three sets exceed it at ss_hot. At the point of 2c2d0ed one set exceeded
0.8 LSB at every corner.

.. list-table:: Sets of 40 samples above the limit at the study's point of 79fa620, of 1000 (python -m blocksizer size, the run that wrote it)
   :header-rows: 1

   * - Corner
     - Above 0.8 LSB
     - Bound (%)
     - Above 0.6 LSB
     - Share (%)
     - Bound (%)
   * - tt
     - 1
     - 0.556
     - 228
     - 22.80
     - 25.53
   * - ss_hot
     - 3
     - 0.874
     - 387
     - 38.70
     - 41.80
   * - ff_cold
     - 1
     - 0.556
     - 184
     - 18.40
     - 20.94

The constraints that bound the unit's area are found by changing the unit's
length of the file of 79fa620 in steps of 0.043 um, which divide the range
from 3.75 um to 10.415 um on either side of the unit. The reference plate
and the switches follow the unit as in a trial of the study, and every other
size is kept. Where a constraint first fails, the steps are repeated on the
study's grid of 0.005 um. The length at which each constraint first fails is
given in the following table. No other constraint fails between 9.0 um^2 and
25.0 um^2, and the total noise keeps 5.1 % of margin at 9.0 um^2.

.. list-table:: First failure of each constraint as the unit changes (python3 tools/unit_margins.py --step 0.043 at 4ed94b8)
   :header-rows: 1

   * - Constraint
     - Unit
     - Fails at (um)
     - Area (um^2)
     - Figure there
   * - ramp_spread, ss_hot
     - larger
     - 7.790
     - 18.696
     - 0.05003 LSB
   * - dnl_chance, ss_hot
     - smaller
     - 7.325
     - 17.580
     - 4 sets of 1000, bound 1.021 %
   * - dnl_chance, tt
     - smaller
     - 6.630
     - 15.912
     - 4 sets of 1000, bound 1.021 %
   * - dnl_chance, ff_cold
     - smaller
     - 6.535
     - 15.684
     - 4 sets of 1000, bound 1.021 %
   * - share of the sets above 1 %, ss_hot
     - smaller
     - 6.030
     - 14.472
     - 11 sets of 1000
   * - attenuation, cap_bcs
     - smaller
     - 6.010
     - 14.424
     - below 0.9
   * - share of the sets above 1 %, tt
     - smaller
     - 5.665
     - 13.596
     - 11 sets of 1000
   * - share of the sets above 1 %, ff_cold
     - smaller
     - 5.640
     - 13.536
     - 11 sets of 1000

Every constraint is met at the steps from 17.592 um^2 to 18.684 um^2 of unit.
Below that window the bound of the DNL chance at ss_hot fails first, where a
fourth set of 1000 exceeds 0.8 LSB. Above it the ramp's tap-to-tap spread
fails, which grows with the ramp's load, the array. The unit of 79fa620 of
18.288 um^2 lies 0.70 um^2 above the lower end and 0.40 um^2 below the upper
end, so neither constraint sets it. The column current at ff_cold rises by
0.071 uA per um^2 of unit, the current that charges the array. The least unit
of the window (2.4 um x 7.33 um) would draw 48.164 uA against the 48.214 uA of
the point of 79fa620, which is 0.049 uA less (optimise.column_current of
optimise.with_unit at 7.33 um on the design file of 4ed94b8). At 2c2d0ed the
unit sat at the upper end of its window, set by the ramp's spread. The share
of the sets alone, which the study held before the bound, passes 1 % at
14.47 um^2 at ss_hot, and the attenuation fails at 14.42 um^2.

4.5 The Current Budget
----------------------

The column's current at each corner of the committed point is given in the
following table, in uA, from the study's model (optimise.current_budget on
design/adc.toml at commit 4f32d52). The model is calibrated on the run of
7973d5c, whose comparator is that of the committed point, so its comparator
line is the current that the extracted comparator drew in that run. The
drivers and the logic are the architecture's estimates of section 4.4, which
the slice's current bench will replace. The reference line is the array
swung by 0.8 V once a conversion, and the ladder line its current over 1024
columns.

.. list-table:: Column current of the committed point (uA)
   :header-rows: 1

   * - Line
     - tt
     - ss_hot
     - ff_cold
   * - comparator
     - 11.65
     - 10.84
     - 13.16
   * - drivers
     - 8.80
     - 8.80
     - 8.80
   * - reference
     - 1.55
     - 1.70
     - 1.40
   * - logic
     - 22.00
     - 22.00
     - 22.00
   * - ladder
     - 1.55
     - 1.38
     - 1.74
   * - total
     - 45.55
     - 44.72
     - 47.09

The study's point of 79fa620 would have drawn 48.21 uA at ff_cold by the
model, and its extracted comparator drew 15.88 uA there.

5 Performance
=============

The whole-transfer Monte Carlo of 1000 instances must run in under 2 s on one
core. It is timed by benchmarks/transfer_mc.py, which pins numpy's thread pools
to one thread. The run covers the draws, the SAR levels, the code widths, the
DNL, INL and missing codes, and the check for repeated codes. On this machine
(2026-12-22, pinned to one core), the command below gave a median of 0.085 s
wall and 0.085 s of CPU over 7 repeats, the largest 0.102 s.

::

   PYTHONPATH=. taskset -c 0 python3 benchmarks/transfer_mc.py
