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

These figures come from `signoff run signoff/heskim.toml` in CI on 2026-12-20, on the schematics at the five corners (tt, ss_cold, ff_hot, sf_cold, fs_cold), with 30 fixed-seed mismatch samples a corner for the sigma row. The table is the spec/table.md that signoff writes for that run. With every missed row listed in signoff/pending, the verdict is SIGNOFF OPEN. The core is not drawn yet, so the rows marked (E) are judged on the schematics, and the model rows (M) and the flow rows wait for their parts.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole channel with sequencer: 500 nA signal over each background of a 1 uA, 100 nA, 500 nA pattern (skim at half), against the same signal over 50 nA with the skim off | at most 10 | 0.72638 | % | tt | 0.20942 | 0.72638 | met on the schematic |
| The same frame pattern at every corner | at most 10 | 0.84588 | % | ff_hot | 0.030343 | 0.84588 | met on the schematic |
| (E) Residual background, less the keep-alive current, over the larger of 2% of background and 3 nA; coarse skim at half the background, no trim | at most 1 | 1.8535 |  | ss_cold background=1u | 0.047661 | 1.8535 | missed on the schematic |
| (S) Residual at 500 nA background, as a share of background, fixed-seed mismatch | at most 1 | 4.435 | % | fs_cold, sigma of 30 samples | 0.54931 | 4.435 | missed on the schematic |
| (S) Signal current to output, shunt included, 0 to 500 nA | at most 0.3 | 1.1468 | % of full scale | ff_hot vdd=4.5 | 0.039665 | 1.1468 | missed on the schematic |
| (S) Detector bias change for detector current 0 to 1.5 uA | at most 2 | 1.2433 | mV | fs_cold | 1.1984 | 1.2433 | met on the schematic |
| (S) Input-stage feedback loop | at least 55 | 62.974 | degrees | ff_hot iin=20n | 62.974 | 93.102 | met on the schematic |
| (S) Output noise at 500 nA background and 500 nA signal, an estimate from .noise plus sampled kT/C | at most 1.5 | 4.9685 | mV rms | ff_hot | 3.8467 | 4.9685 | missed on the schematic |
| (S) Channel power with 1 uA background | at most 250 | 61.656 | uW | tt | 61.656 | 61.656 | met on the schematic |
| (M) FPN across 16 pixels with 8% dark-current nonuniformity at 300 nA, without over with suppression | at least 6 |  | x |  |  |  | not measured |
| (E) Stretch: residual within the larger of 1% of background and 1.5 nA | at most 0.5 | 1.8535 |  | ss_cold background=1u | 0.047661 | 1.8535 | missed on the schematic (stretch) |
| Bias reference within 2% of its final current after EN rises, from a zero state | at most 10 | 1.0807 | us | ff_hot | 0.79662 | 1.0807 | met on the schematic |
| (M) Model residual minus transistor residual, over the larger of 0.5% of background and 0.5 nA | at most 1 |  |  |  |  |  | not measured |
| Self-checking bench around the model of the frame and TEST sequences | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs that are unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and antenna violations after the OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, printed once for each flow corner | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, printed once for each flow corner | at least 0 |  | ns |  |  |  | not measured |

That CI run took 34 min 16 s on 8 cores (237 CPU-minutes), above the 30-minute aim; the 150 mismatch runs of the sigma row take most of it. One frame of the whole channel takes about 7 s of CPU on one thread (user guide, CPU time).

## Tools

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice, Icarus Verilog, Yosys, KLayout with its Python module, Magic and Netgen. `signoff run signoff/heskim.toml` runs every bench at the five corners and the mismatch samples, holds each figure to the specification, and plants the project's faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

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

You run what CI runs (the sequencer build, the layout, the Python tests, `signoff run` whole on signoff/heskim_core.toml and signoff/heskim.toml, and the open items) with:

```
make test
```

The user guide (doc/user_guide.rst) describes the pins, frame, cells, testbenches and layout. The design review table (doc/design_review.rst) and the design notes (doc/design_notes.rst) record the faults found and what was done about them.
