# heskim

heskim is a long-wave infrared readout channel for a cooled detector, in SKY130 with 5 V devices. A current-mirroring integration input stage holds the detector at its bias, a self-cascode PMOS skim removes about half of the background, and a current memory stores five times the rest and returns it through a cascode 1:5 mirror while a 3 pF integrator collects the signal. A sampled PMOS source follower drives the output. The main figure is a residual background within 2 % of a 1 uA background.

```
 VSKIM --[skim]-------------------------+
                                        v
 DET ---Sdet---+------------------- XIN +--MIN--ND--[cmi_mirror]--x1--> VINT --[integrator]--> OUT
 TESTIN -0.5M-Stest-+               |   ^                |x5          3 pF, reset, 300 fF sample,
   (TEST: 1M to VREF)  keep-alive   |   NG           MEM v            PMOS follower, keep-alive copy
                       sink         |   |         [memory] 1 pF, CMOS switch, half dummies
 VREF -------------------[cmi_amplifier]                 | SUB
                                                         v
                 XIN <---------------------------[mirror_1to5] 5 diode units + 50 nA trickle, 1 out
 CLK EN TEST --[sequencer, 1.8 V]--[level_shifter]--> RST MEM SUB KA SMP DUMP TSEL, EN5
 [bias] beta multiplier on res_high_po, start-up, power-down --> every block
```

## Results

These figures come from `.ci/run` on a clean clone of commit f38ec5d on 2026-12-21, that is `signoff run signoff/heskim_core.toml` and `signoff run signoff/heskim.toml`, at the five corners (tt, ss_cold, ff_hot, sf_cold, fs_cold), with 30 fixed-seed mismatch samples a corner for the sigma row. Every frame bench starts from a zero state. The table is the spec/table.md that signoff wrote for that run. Every row ran with the core cells (cmi_mirror, memory, mirror_1to5) on their Magic-extracted netlists and the other cells as schematics with estimated wire loads, so the residual rows marked (E) are judged on the extracted core, as the specification asks. signoff labels every status of this configuration "on the schematic", because its kind, models, has no extracted status. The model rows (M) come from the model bench, the sequencer rows from its Icarus testbench, and the flow rows from the OpenROAD flow at its slow and fast corners. Every row is met and signoff/pending is empty, so the verdict is SIGNOFF PASS, and both planted faults of this configuration (MEM opening two steps late in the sequencer, and keep-alive copy units drawn at a sixteenth of their area) were caught.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole channel with sequencer: 500 nA signal over each background of a 1 uA, 100 nA, 500 nA pattern (skim at half), against the same signal over 50 nA with the skim off | at most 10 | 0.96141 | % | tt | 0.010965 | 0.96141 | met on the schematic |
| The same frame pattern at every corner | at most 10 | 0.96141 | % | tt | 0.010965 | 0.96141 | met on the schematic |
| (E) Residual background, less the keep-alive current, over the larger of 2% of background and 3 nA; coarse skim at half the background, no trim | at most 1 | 0.45918 |  | ff_hot background=200n | 0.078467 | 0.45918 | met on the schematic |
| (S) Residual at 500 nA background, as a share of background, fixed-seed mismatch | at most 1 | 0.80547 | % | fs_cold, sigma of 30 samples | 0.74759 | 0.80547 | met on the schematic |
| (S) Signal current to output, shunt included, 0 to 500 nA | at most 0.3 | 0.11635 | % of full scale | ss_cold vdd=4.5 | 0.028893 | 0.11635 | met on the schematic |
| (S) Detector bias change for detector current 0 to 1.5 uA | at most 2 | 1.1192 | mV | fs_cold | 1.0149 | 1.1192 | met on the schematic |
| (S) Input-stage feedback loop | at least 55 | 82.395 | degrees | ff_hot iin=20n | 82.395 | 126.61 | met on the schematic |
| (S) Output noise at 500 nA background and 500 nA signal, an estimate from .noise plus sampled kT/C | at most 1.5 | 1.4729 | mV rms | ff_hot | 1.1198 | 1.4729 | met on the schematic |
| (S) Channel power with 1 uA background | at most 250 | 69.791 | uW | tt | 69.791 | 69.791 | met on the schematic |
| (M) FPN across 16 pixels with 8% dark-current nonuniformity at 300 nA, without over with suppression | at least 6 | 7.1489 | x | ff_hot | 7.1489 | 8.9866 | met on the schematic |
| (E) Stretch: residual within the larger of 1% of background and 1.5 nA | at most 0.5 | 0.45918 |  | ff_hot background=200n | 0.078467 | 0.45918 | met on the schematic (stretch) |
| Bias reference within 2% of its final current after EN rises, from a zero state | at most 10 | 6.5047 | us | ss_cold | 1.617 | 6.5047 | met on the schematic |
| (M) Model residual minus transistor residual, over the larger of 0.5% of background and 0.5 nA | at most 1 | 0.56115 |  | tt | 0.093787 | 0.56115 | met on the schematic |
| Self-checking bench around the model of the frame and TEST sequences | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs that are unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and antenna violations after the OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, printed once for each flow corner | at least 0 | 297.04 | ns | tt | 297.04 | 298.86 | met |
| Worst hold slack, printed once for each flow corner | at least 0 | 0.16 | ns | tt | 0.16 | 0.621 | met |
| Every self-biased node within 2% of its final value after EN rises, from a zero state: bias core, NB, NC, PB, PC, the memory's cascode bias, the amplifier's PD and FLOOR (PMOS nodes counted from VDD) | at most 10 | 6.5047 | us | ss_cold | 1.617 | 6.5047 | met on the schematic |
| (E) The residual row at 150 nA, between the backgrounds that it names, where a sweep of eight backgrounds found the worst point | at most 1 | 0.62217 |  | ff_hot background=150n | 0.013321 | 0.62217 | met on the schematic |
| Frames after enable, from a zero state, that miss the residual limit before every later frame meets it; the user guide says to read no frame before the third | at most 2 | 1 |  | tt background=100n | 0 | 1 | met on the schematic |
| Frames from a background step on, the step frame first, that miss the residual limit: 1 uA to 650 nA in mid-integration and back three frames later, coarse skim left at 500 nA | at most 2 | 1 |  | tt | 1 | 1 | met on the schematic |
| cmi_mirror gate-drive follower loop, opened at SENSE, at the least and the most mirror current of a frame (1.5 uA with the 100 nA keep-alive) | at least 55 | 59.526 | degrees | sf_cold mirror_current=1.6u | 59.526 | 79.055 | met on the schematic |
| Output swing from the reset level over which detector charge to OUT stays within 0.3% of that swing from its end-point line | at least 2 | 2.58 | V | sf_cold vdd=4.5 | 2.58 | 2.76 | met on the schematic |
| TEST mode, TESTIN driven as a voltage through 50 pF: memory error that a tester reads from OUT, less the one probed at XIN, over the larger of 0.5% of the forced background and 0.5 nA | at most 1 | 0.46092 |  | fs_cold | 0.32153 | 0.46092 | met on the schematic |

The residual row names four backgrounds, so the range between them was swept at eight backgrounds at tt, ss_cold and ff_hot (design notes). Its worst point, 150 nA, is held in a row of the project's own. The datasheet (doc/datasheet.rst) gives the electrical table, the curves and the TEST procedure.

The core configuration ended SIGNOFF PASS in the same run: zero DRC errors in KLayout and Magic and an LVS match for each of the three cells, its three block rows met at tt, ss_cold and ff_hot, and both of its planted faults caught (an extra output unit in the mirror_1to5 schematic, and a unit gate left off the common gate line in the layout). The cells are 2166, 2884 and 2081 um2.

That CI run took 22 min 34 s on 8 cores and 154 CPU-minutes (user plus system time); the 150 mismatch runs of the sigma row take about half of it, and the model bench with its planted fault about a seventh. The user guide gives each bench's CPU time.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts ($FLOW_HOME), KLayout with its Python module, Magic and Netgen, and Python with the packages in requirements.txt. `signoff run signoff/heskim.toml` runs every bench at the five corners and the mismatch samples, holds each figure to the specification, and plants the project's faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## Commands

You run one frame pattern of the channel at typical, and print its figures, with:

```
make frame
```

You draw the core cells (cmi_mirror, memory and mirror_1to5) into build/gds, and make the picture of them in doc/, with:

```
make layout
make layout-picture
```

You run each block's shortest bench at the corner crossings, outside CI, with:

```
make crossings
```

You put the sequencer through the OpenROAD flow on sky130hd into build/flow, with:

```
make flow
```

You turn a tester's readings into a memory error and a coarse-skim setting (the user guide gives the file's columns) with:

```
python3 tester/readings.py READINGS.csv --background 500
```

You rerun the benches behind the datasheet's curves, outside CI, and plot them into doc/ with:

```
make datasheet-data
make datasheet-plots
```

You run what CI runs (the sequencer build, the layout, the Python tests, `signoff run` whole on signoff/heskim_core.toml and signoff/heskim.toml, and the open items) with:

```
make test
```

The datasheet (doc/datasheet.rst) is written for a designer who integrates the channel. The user guide (doc/user_guide.rst) describes the pins, frame, cells, testbenches, TEST mode, sequencer and layout. The design review table (doc/design_review.rst) and the design notes (doc/design_notes.rst) record the faults found and what was done about them.
