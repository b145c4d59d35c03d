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
                 XIN <---------------------------[mirror_1to5] 5 diode units + 25 nA trickle, 1 out
 CLK EN TEST --[sequencer, 1.8 V]--[level_shifter]--> RST MEM SUB KA SMP DUMP TSEL, EN5
 [bias] beta multiplier on res_high_po, start-up, power-down --> every block
```

## Results

RESULTS_TABLE

## Tools

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice, Icarus Verilog and Yosys. `signoff run signoff/heskim.toml` runs every bench at the five corners and the mismatch samples, holds each figure to the specification, and plants the project's faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## Commands

You run one frame pattern of the channel at typical, and print its figures, with:

```
make frame
```

You run what CI runs (the sequencer build, the Python tests, `signoff run` whole, and the open items) with:

```
make test
```

The user guide (doc/user_guide.rst) describes the pins, frame, cells and testbenches. The design review table (doc/design_review.rst) and the design notes (doc/design_notes.rst) record the faults found and what was done about them.
