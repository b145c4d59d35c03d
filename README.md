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
                 XIN <---------------------------[mirror_1to5] 5 diode units + 75 nA trickle, 1 out
 CLK EN TEST --[sequencer, 1.8 V]--[level_shifter]--> RST MEM SUB KA SMP DUMP TSEL, EN5
 [bias] beta multiplier on res_high_po, start-up, power-down --> every block
 [bias_filter] PB through 250 kOhm and 7 pF onto PBF --> cmi_mirror's follower
```

## Results

These figures come from `.ci/run` on a clean clone of commit 63ca685 on 2026-12-21, that is `signoff run signoff/heskim_core.toml` and `signoff run signoff/heskim.toml`, at the five corners (tt, ss_cold, ff_hot, sf_cold, fs_cold), with 30 fixed-seed mismatch samples a corner for the sigma row and at tt and ff_hot for the spread row. Every frame bench starts from a zero state. The table is the spec/table.md that signoff wrote for that run. Every row ran with the core cells (cmi_mirror, memory, mirror_1to5) on their Magic-extracted netlists and the other cells as schematics with estimated wire loads, so the residual rows marked (E) are judged on the extracted core, as the specification asks. signoff labels every status of this configuration "on the schematic", because its kind, models, has no extracted status. The model rows (M) come from the model bench, the sequencer rows from its Icarus testbench, and the flow rows from the OpenROAD flow at its slow and fast corners.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole channel with sequencer: 500 nA signal over each background of a 1 uA, 100 nA, 500 nA pattern (skim at half), against the same signal over 50 nA with the skim off | at most 10 | 0.65684 | % | tt | 0.0013501 | 0.65684 | met on the schematic |
| The same frame pattern at every corner | at most 10 | 0.69794 | % | ss_cold | 0.0013501 | 0.69794 | met on the schematic |
| (E) Residual background, less the keep-alive current, over the larger of 2% of background and 3 nA; coarse skim at half the background, no trim | at most 1 | 0.59064 |  | fs_cold background=200n | 0.072575 | 0.59064 | met on the schematic |
| (S) Residual at 500 nA background, as a share of background, fixed-seed mismatch | at most 1 | 0.56593 | % | fs_cold, sigma of 30 samples | 0.49232 | 0.56593 | met on the schematic |
| (S) Signal current to output, shunt included, 0 to 500 nA | at most 0.3 | 0.18791 | % of full scale | ss_cold vdd=4.5 | 0.075066 | 0.18791 | met on the schematic |
| (S) Detector bias change for detector current 0 to 1.5 uA | at most 2 | 1.1044 | mV | fs_cold | 0.9833 | 1.1044 | met on the schematic |
| (S) Input-stage feedback loop | at least 55 | 78.253 | degrees | ff_hot iin=20n | 78.253 | 126.74 | met on the schematic |
| (S) Output noise at 500 nA background and 500 nA signal, an estimate from .noise plus sampled kT/C | at most 1.5 | 1.1248 | mV rms | ff_hot | 0.7644 | 1.1248 | met on the schematic |
| (S) Channel power with 1 uA background | at most 250 | 70.469 | uW | tt | 70.469 | 70.469 | met on the schematic |
| (M) FPN across 16 pixels with 8% dark-current nonuniformity at 300 nA, without over with suppression | at least 6 | 12.302 | x | fs_cold | 12.302 | 14.566 | met on the schematic |
| (E) Stretch: residual within the larger of 1% of background and 1.5 nA | at most 0.5 | 0.59064 |  | fs_cold background=200n | 0.072575 | 0.59064 | missed on the schematic (stretch) |
| Bias reference within 2% of its final current after EN rises, from a zero state | at most 10 | 4.3917 | us | ss_cold | 3.6597 | 4.3917 | met on the schematic |
| (M) Model residual minus transistor residual, over the larger of 0.5% of background and 0.5 nA | at most 1 | 0.51213 |  | fs_cold | 0.088731 | 0.51213 | met on the schematic |
| Self-checking bench around the model of the frame and TEST sequences | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs that are unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and antenna violations after the OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, printed once for each flow corner | at least 0 | 297.04 | ns | tt | 297.04 | 298.86 | met |
| Worst hold slack, printed once for each flow corner | at least 0 | 0.16 | ns | tt | 0.16 | 0.621 | met |
| Every self-biased node within 2% of its final value after EN rises, from a zero state: bias core, NB, NC, PB, PC, the filtered PBF, the memory's cascode bias, the amplifier's PD and FLOOR (PMOS nodes counted from VDD) | at most 10 | 4.3917 | us | ss_cold | 3.6597 | 4.3917 | met on the schematic |
| As startup_nodes, with EN already high from 1.2 us while VDD ramps from 0 V at 2 us in 1 us or 500 us, timed from VDD up against the levels after a later EN cycle; a core that has not started reads as the whole 50 us window | at most 10 | 4.0691 | us | ss_cold t_enable=1.2u t_vdd=2u vdd_ramp=1u | 0 | 4.0691 | met on the schematic |
| As startup_nodes, with VDD dipping to 1 V for 5 us 30 us after EN while EN stays high, timed from the end of the dip | at most 10 | 3.4721 | us | ss_cold vdd_dip=1.0 | 2.7843 | 3.4721 | met on the schematic |
| As startup_nodes, with VDD up first and VDDD ramping from 2 us in 1 us with EN tied to it, timed from VDDD up | at most 10 | 3.9458 | us | ff_hot en_rise=1u t_enable=2u t_vddd=2u vddd_ramp=1u | 3.1559 | 3.9458 | met on the schematic |
| (E) The residual row at 150 nA, between the backgrounds that it names, where a sweep of eight backgrounds found the worst point | at most 1 | 0.82828 |  | ff_hot background=150n | 0.21159 | 0.82828 | met on the schematic |
| (E) The residual row, frames 2 and 3, at slow transistors, 4.5 V and 70 C, with the passives high and VDDD at 1.62 V | at most 1 | 0.57287 |  | ss_cold background=110n temp=70 | 0.45325 | 0.57287 | met on the schematic |
| (E) Residual at 150 nA background, mean and three sigma of 30 fixed-seed mismatch samples within the 3 nA floor of the residual limit | at least -3, at most 3 | -7.6016 | nA | ff_hot background=150n, 3sigma of 30 samples | -7.6016 | 4.4024 | missed on the schematic |
| Frames after enable, from a zero state, that miss the residual limit before every later frame meets it; the user guide says to read no frame before the third | at most 2 | 1 |  | tt background=100n | 0 | 1 | met on the schematic |
| Frames from a background step on, the step frame first, that miss the residual limit: 1 uA to 650 nA in mid-integration and back three frames later, coarse skim left at 500 nA | at most 2 | 1 |  | tt | 1 | 1 | met on the schematic |
| cmi_mirror gate-drive follower loop, opened at SENSE, at the least and the most mirror current of a frame (1.5 uA with the 75 nA keep-alive) | at least 55 | 60.254 | degrees | sf_cold mirror_current=1.6u | 60.254 | 80.245 | met on the schematic |
| (S) Input-stage feedback loop in the memorise state, the least MIN current of a frame: keep-alive off and 45 nA on DET leave 33 to 38 nA in MIN, against 38 to 42 nA at h9 of memorise at 100 nA of background; detector and TEST connections | at least 55 | 76.379 | degrees | ff_hot iin=45n keepalive=0 | 76.379 | 105.24 | met on the schematic |
| Output swing from the reset level over which detector charge to OUT stays within 0.3% of that swing from its end-point line | at least 2 | 2.58 | V | sf_cold vdd=4.5 | 2.58 | 2.76 | met on the schematic |
| TEST mode, TESTIN driven as a voltage through 50 pF: memory error that a tester reads from OUT, less the one probed at XIN, over the larger of 0.5% of the forced background and 0.5 nA | at most 1 | 0.50167 |  | ss_cold | 0.4314 | 0.50167 | met on the schematic |
| 10 mV of sine on VDD from h10 of frame 3, VSKIM following VDD, 500 nA background: largest change of the OUT reading of frames 3 to 5 from frame 2 on a clean supply (20 dB of rejection); 800 kHz is the worst point of the sweep | at most 1 | 3.412 | mV | ff_hot ripple_frequency=800k | 0.701 | 3.412 | missed on the schematic |

The verdict is SIGNOFF OPEN. Every row of the specification is met, and two rows of the project's own are missed and stand in signoff/pending with their figures:

- Residual spread at 150 nA (residual_spread_150n): over 30 mismatch samples the mean less and plus three sigma spans -6.72 to +4.40 nA at tt and -7.60 to +3.85 nA at ff_hot, against 3 nA either way. The sigma is 1.9 nA and the mean -1.2 and -1.9 nA. What is left is x1 against its diode, which acts on the 75 nA keep-alive, and the memory's over-subtraction (design notes).
- Supply rejection (supply_rejection): 10 mV of ripple on VDD moves a frame's reading by 0.70 and 0.78 mV at 100 kHz but by 2.59 and 3.41 mV at 800 kHz (tt, ff_hot), against 1.0 mV. The rest enters through the gate drive of cmi_mirror and at XIN.

The stretch row, which gates nothing, is missed at fs_cold and 200 nA (0.591 against 0.5). The residual is also held at slow transistors, 4.5 V and 70 C with the passives high, a crossing of the specification's ranges that the five corners leave out (residual_slow_hot, 0.45 to 0.57). The bias starts from any order of VDD, VDDD and EN. The start-up rows time every bias node with EN raised after VDD, with EN high while VDD ramps in 1 us or 500 us, with VDDD last and EN tied to it, and after a 5 us dip of VDD to 1 V, and read 4.39 us at worst. The model is not yet built from block benches alone (model_from_blocks in signoff/pending). Both planted faults of this configuration (MEM opening two steps late in the sequencer, and keep-alive copy units drawn at an eightieth of their area) were caught.

The residual row names four backgrounds, so the range between them was swept at eight backgrounds at tt, ss_cold and ff_hot (design notes). Its worst point, 150 nA, is held in a row of the project's own. The datasheet (doc/datasheet.rst) gives the electrical table, the curves and the TEST procedure.

The core configuration ended SIGNOFF PASS in the same run: zero DRC errors in KLayout and Magic and an LVS match for each of the three cells, its three block rows met at tt, ss_cold and ff_hot, and both of its planted faults caught (an extra output unit in the mirror_1to5 schematic, and a unit gate left off the common gate line in the layout). The cells cmi_mirror, memory and mirror_1to5 are 2463, 2886 and 2133 um2.

That CI run took 21 min 25 s on 8 cores and 139 CPU-minutes (user plus system time), against 154 CPU-minutes for commit dc6ac43 earlier the same day and 73 CPU-minutes for commit 9f4f7cc in an earlier session. The start-up bench's 25 runs account for about 8 of those minutes. One residual run and two sigma runs took the same CPU time on commit 20ca387 (the circuit of 9f4f7cc) and on dc6ac43, side by side on the machine of the dc6ac43 run (31 and 42 s each), about one and a half to two times the user guide's per-run figures, so most of that rise was the machine's. The user guide gives each bench's CPU time.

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

You sweep 10 mV of supply ripple from 30 kHz to 3 MHz at tt and ff_hot, outside CI, with:

```
make supply-sweep
```

You put the sequencer through the OpenROAD flow on sky130hd into build/flow, with:

```
make flow
```

You turn a tester's readings into a TEST-mode memory error, which is not the residual of normal frames, and a coarse-skim setting (the user guide gives the file's columns) with:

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
