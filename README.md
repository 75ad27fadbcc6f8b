# blocksizer

blocksizer sizes analog blocks from design equations and Monte Carlo, and then
draws them with a typed generator: a dataclass goes in, and a SPICE netlist and
a GDS layout come out of the same decision. Its first block is a 10-bit
single-ended hybrid SAR-ramp column converter on IHP SG13G2. The design
equations of the converter's source study and the mismatch Monte Carlo of its
DAC are written as code (doc/sizing.rst). The cells laid out so far are the
strong-arm comparator adc_comparator and the segmented MIM DAC adc_cdac. The
switches adc_switches and the column slice adc_slice exist as netlists
(doc/datasheet.rst).

## 1 Set-up

The design point is held in design/adc.toml, which every generator reads. The
package is installed and every view of that design is built into build/ by the
first command. Beside each netlist it writes the cell's device sizes as SPICE
parameters (build/spice/CELL.param) and the design's VCM
(build/spice/adc_bias.param), which the benches read. The tests are run by the
second.

```
make
make test
```

The design file is written by the optimiser, an optuna study with a fixed
seed and trial count (doc/sizing.rst, section 4), which also sizes the
switches from their settling (doc/datasheet.rst, section 9). A change of
sizing is then a diff of that one file. The study is run by hand, not in CI,
and takes about 6 minutes on one core. Under the present calibration it
writes another point than the committed one (signoff/pending, plan:study;
doc/sizing.rst, section 4.1).

```
python -m blocksizer size
```

The tables of doc/sizing.rst are printed by two commands, which need the kit
for its MIM mismatch.

```
python -m blocksizer.report equations
python -m blocksizer.report montecarlo
```

## 2 Tools

The project needs the following tools on the machine.

| tool | use |
|------|-----|
| signoff | the project's sign-off: DRC, LVS, extraction, benches against the locked limits |
| ngspice 45 | simulation of the benches |
| KLayout 0.30 (and its Python module klayout) | layout generation with the kit's PCells |
| IHP SG13G2 kit under PDK_ROOT | devices, PCells, models and rule decks |
| Python 3.11 | jinja2, klayout, numpy, optuna and pytest (installed by `make`) |

The Makefile and CI export PDK=ihp-sg13g2.

## 3 Sign-off

`signoff run signoff/adc.toml` judges what `make` has built. Only a last line
of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every
failing item is listed in signoff/pending, which CI prints. The limits file
signoff/adc.limits.toml is locked and is never edited.

The benches of signoff/adc.toml run on the extracted cells, and on the
schematic of a cell that is not laid out yet. They are listed in the
following table with the rows that their figures feed (doc/datasheet.rst,
sections 6, 7, 8.4, 9.4 and 10).

| bench | cell | what it measures | rows of signoff/adc.toml |
|-------|------|------------------|--------------------------|
| comparator_trip | adc_comparator | trip point at the pins, and decision time and supply charge at 0.1 mV beyond it | comparator_trip |
| comparator_offset | adc_comparator | trip point of each of 40 mismatch samples at each corner | comparator_offset, comparator_offset_samples |
| comparator_noise | adc_comparator | integration time t1, and input-referred noise by .noise over t1 against the device sigma | comparator_noise, comparator_noise_ratio, comparator_t1 |
| comparator_trnoise | adc_comparator | share of ones in 200 decisions at one device sigma, with transient noise sources | comparator_trnoise (ss_hot only) |
| comparator_meta | adc_comparator | decision time, tau and metastability probability at 0.25 LSB beyond the trip point | comparator_decide, comparator_meta |
| comparator_kickback | adc_comparator | kicks of 20 decisions added on a floating 0.9 pF plate | comparator_kickback |
| comparator_current | adc_comparator | supply current at 27 decisions a 1 us conversion | comparator_current |
| cdac_weights | adc_cdac | plate capacitances by AC, group weights, systematic DNL, plate ratio and attenuation | cdac_dnl, cdac_plate, cdac_attenuation |
| switches_ron | adc_switches | on-resistance of every switch over its voltage range, at -40 C and 125 C | switch_vin, switch_vrefp, switch_vrefn, switch_ramp, switch_top, switch_ref |
| slice_logic_pins | adc_slice | TRK and SMP, each driven by a kit sg13g2_buf_1, 4 ns after each edge | slice_logic_pins |

The corner crossings of the specification are run by hand, not in CI, with
signoff/crossings.toml, which adds them as corners to signoff/adc.toml:

```
signoff sim signoff/crossings.toml switches_ron --schematic --corner ss_low_supply
```

After sign-off, CI prints the sigma and the mean of the comparator's offset
samples at each corner and the run time of each bench, from the run that
signoff has just made:

```
python3 -m blocksizer.bench.offset --summary build/signoff/adc/spec/values.csv
python3 -m blocksizer.bench.times build/signoff/adc/spec
```

## 4 Layout of the repository

The repository is laid out as follows.

| path | contents |
|------|----------|
| blocksizer/ | the package: kit facts, design equations, Monte Carlo, the design file's reader and writer, the optimiser and its comparator and ramp models, devices, cells/ (one module a cell and the registry that `make` builds), layout/, netlist/, extracted-netlist figures, device figures read from the tables in data/ that tools/mos_table.py, tools/switch_table.py and tools/switch_ron.py write, the comparator's bench figures in data/ that tools/comparator_calibration.py writes, its held-out offset samples that tools/offset_calibration.py writes, the extracted figures of the sizing that tools/extracted_figures.py writes, and bench/ (the benches' post scripts) |
| design/ | adc.toml, the design point that `blocksizer size` writes |
| signoff/ | adc.toml, the locked adc.limits.toml, crossings.toml for runs outside CI and the pending list |
| benches/ | ngspice decks that signoff runs on the extracted cells (comparator trip point, offset, noise, transient noise, metastability, kickback and current; DAC plate capacitances; switch on-resistance; the slice's TRK and SMP driven by kit logic cells), and in benches/parts/ the deck parts that several decks include |
| tests/ | pytest, tests/cases, tests/fixtures and the planted faults in tests/faults |
| tools/ | ngspice decks and scripts run by hand for the kit's device facts, schematic checks and hand checks of bench figures |
| benchmarks/ | timing scripts run by hand, each figure recorded in doc/sizing.rst |
| doc/ | datasheet.rst, sizing.rst and design_review.rst |
| .ci/run | CI: install, build, test, sign off, print the pending list |
