heskim datasheet
================

heskim is one readout channel for a cooled long-wave infrared photodiode, in SKY130 with
5 V devices. A current-mirroring integration input stage holds the detector node at VREF
and copies the detector current into a 3 pF reset integrator, sampled onto 300 fF and read
by a PMOS source follower. The background is removed in two steps before each integration.
A self-cascode PMOS source set by VSKIM supplies about half of it, and a current memory
stores five times the rest and returns one fifth of it through a cascode 1:5 mirror while
the channel integrates. The residual background stays within 2 % of a 1 uA background, or
3 nA, over the corners and without trim. An on-chip sequencer runs the frame from a 1 MHz
clock, and a TEST mode lets a production tester set each channel's coarse skim and read a
memory error through the TEST path.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - analog supply, 4.5 to 5.5 V
   * - VDDD
     - supply
     - logic supply for the sequencer and the level shifters' inputs, 1.62 to 1.98 V
   * - DET
     - analog in
     - detector node, held at VREF
   * - VREF
     - analog in
     - 0.6 V bias reference, driven through at most 1 kOhm, and the integrator's reset level
   * - VSKIM
     - analog in
     - coarse skim voltage, a PMOS gate voltage referred to VDD
   * - TESTIN
     - analog in
     - tester voltage input; in TEST mode it drives XIN through an on-chip 0.5 MOhm in place
       of DET
   * - CLK, EN, TEST
     - logic in
     - 1 MHz clock; enable (low resets the sequencer and powers the bias down); TEST mode,
       taken at each frame start
   * - OUT
     - analog out
     - PMOS source-follower output, drives 2 pF; it holds the sample from h0 to h11 of the
       same frame, then carries the reset level until h12 (see Frame timing)

Frame timing
------------

A frame is 16 clocks (16 us). Steps are half clocks, h0 being the rising edge of clock 0.

.. list-table::
   :header-rows: 1

   * - Step
     - Event
   * - h0
     - SMP opens and the sample of the last frame is held on OUT; SUB and KA open
   * - h1
     - DUMP falls and MEM closes, so the memory is diode-connected on the x5 output; RST closes
   * - h9
     - MEM opens after 4 us: the memory holds five times the remaining background
   * - h10
     - SUB and KA close and DUMP rises; the detector signal is expected from here
   * - h11
     - SMP closes and the 300 fF follows the integrator, which RST still holds at the reset
       level, so OUT carries the reset level from here
   * - h12
     - RST opens: 10 us of integration until the next h0

The channel memorises its input in every frame from h1 to h9, so only current that arrives
from h10 to the next h0 is read as signal. A signal that is present while the memory samples
is subtracted as background.

OUT is valid from h0 to h11. At h11 it drops to the reset level, and from h12 it follows the
integration, so the window closes at h11 and not at the next reset. In the calibration frame
of ``signoff sim signoff/heskim.toml residual --corner tt --at background=100n`` on commit
56316e9, rerun with OUT written out, the 600 mV sample of the calibration signal was within
1 mV of its final value 0.2 us after h0, and the sample before it stayed within 0.6 mV of its
value at that time until h11.

After EN rises, or
after a step in background, frame 1 is not valid. Read no frame before the third to keep a
margin of one frame; the frames after a background step are counted the same way.

VDD, VDDD and EN may come up in any order, and EN may be tied to VDDD. The bias reference
starts by itself once all three are up, and again after a dip of VDD with EN high, and
every bias node is within 2 % of its level 4.4 us later at worst (the start-up rows of the
electrical table). Frames are counted from that point.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - VDD
     - 4.5
     - 5.0
     - 5.5
     - V
   * - VDDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Clock
     -
     - 1
     -
     - MHz
   * - Background current
     - 100
     -
     - 1000
     - nA
   * - Signal current
     - 20
     -
     - 500
     - nA
   * - Detector shunt resistance, capacitance
     -
     - 1, 1
     -
     - MOhm, pF

The coarse skim must be set to about half the background. Below 50 nA of background the
input device starves while memorising.

Electrical characteristics
--------------------------

Min and max are taken over the five corners, and Typ is tt. The corners are tt (5.0 V,
27 C), ss_cold (slow, 4.5 V, 0 C, resistors and capacitors high), ff_hot (fast, 5.5 V,
70 C, passives low), sf_cold (fast NMOS, slow PMOS, 4.5 V, 0 C) and fs_cold (slow NMOS, fast
PMOS, 5.5 V, 0 C). Every figure comes from ``signoff run signoff/heskim.toml`` in the CI run on a clean clone
of commit 63ca685.
Every transistor figure was simulated with the drawn core (cmi_mirror, memory and
mirror_1to5) on its extracted netlist and the other cells as schematics with estimated wire
loads. Basis names what the specification judges each row on (the extracted core, the
schematic or the model), and "transistors" marks a row of the project's own. The residual,
model and TEST rows are given over their limits, so 1.0 is the limit. For the residual that
is the larger of 2 % of the background and 3 nA. Power is held at tt only. At the other
corners the power bench gave 48.5 to 106.6 uW on commit 8a0ff33 (user guide), with a 50 nA
keep-alive, where the channel now has 75 nA.

Two rows of the project's own are missed, and the table gives their figures as run. The
supply rejection row (at most 1.0 mV) reads up to 3.41 mV at 800 kHz (see Supply
rejection). The residual spread row, which holds the mean and three sigma of 30 mismatch
samples at 150 nA within 3 nA, reads -6.72 to +4.40 nA at tt and -7.60 to +3.85 nA at
ff_hot (sigma 1.9 nA, mean -1.2 and -1.9 nA), so at low backgrounds a channel of an
array can miss the residual limit that the nominal channel meets. The stretch residual row
(1 % or 1.5 nA) is missed at fs_cold and 200 nA with 0.591 of its limit. The residual is
also held at slow transistors, 4.5 V and 70 C with the passives high, at 100 and 110 nA,
a crossing of the supply and temperature ranges that the five corners leave out.

.. include:: electrical.rst

The nonlinearity row is read at 500 nA of background only, from single points of OUT, with
the linearity bench's largest time step of 100 ns, at which the figure has not converged.
The row is met within its 0.3 % of full scale, but its figure is not a worst case.

The input loop carries its least current while the channel memorises, with the keep-alive
off. At 100 nA of background MIN then carries 32.1 (ff_hot) to 38.6 nA (ss_cold) at h9
(residual bench in the same CI run). A row of the project's own holds the loop there, with
45 nA on DET and the keep-alive off, which leaves 27.4 to 33.8 nA in MIN. Its phase margin
is 76.4 degrees at worst (ff_hot) and up to 105.2 degrees with the TEST connection (the
electrical table).

The FPN reduction row divides the FPN without suppression by the FPN with it, across 16
pixels at 300 nA with 8 % dark-current nonuniformity (24 nA rms). The FPN without
suppression is the spread of the channel's own output with the skim and the memory off, so
it holds x1's mismatch as well as the dark-current spread. Against the dark-current spread
alone the reduction is lower (model.fpn_reduction_dark, which no row holds):

.. list-table::
   :header-rows: 1

   * - Corner
     - FPN without suppression (nA)
     - FPN with suppression (nA)
     - Reduction, the row
     - Reduction against 24 nA
   * - tt
     - 27.86
     - 2.02
     - 13.79
     - 11.87
   * - ss_cold
     - 27.82
     - 1.97
     - 14.09
     - 12.16
   * - ff_hot
     - 27.91
     - 2.21
     - 12.62
     - 10.85
   * - sf_cold
     - 27.77
     - 1.91
     - 14.57
     - 12.59
   * - fs_cold
     - 28.46
     - 2.31
     - 12.30
     - 10.38

These are the model bench's figures in the CI run on a clean clone of commit 63ca685. The
model's pixels take their mismatch from the block benches, so the FPN with suppression
holds the keep-alive sink against its copy but not x1 against its diode, which the
residual spread row shows on the transistors.

The residual background of frame 2 against the background at the five corners, with the
coarse skim at half the background (``make datasheet-data`` on commit e1ccb61):

.. image:: residual.png

The output swing against the signal over a 500 nA background at 4.5 V, and its deviation
from the end-point line (same run):

.. image:: transfer.png

The output noise at 500 nA of background and 500 nA of signal, split by contributor (same
run). The sampled terms are the noise that the memory holds from the memorise window, split
by block, the integrated term is the noise of the integrating channel over 10 us, and kT/C
of the reset and sample capacitors is added. Every capacitance is the kit's at the corner.

.. image:: noise.png

The row leaves out the background's own shot noise, which the memory samples and holds like
any other noise of the input current. It is printed apart (term_sampled_shot_mv), and with
it the channel's output noise is higher. Both are estimates from .noise plus sampled kT/C
(noise bench in the CI run on a clean clone of commit 63ca685):

.. list-table::
   :header-rows: 1

   * - Corner
     - Channel (mV rms)
     - Background shot, sampled (mV rms)
     - Channel with shot noise (mV rms)
   * - tt
     - 0.93
     - 1.00
     - 1.37
   * - ss_cold
     - 0.76
     - 0.85
     - 1.14
   * - ff_hot
     - 1.12
     - 1.15
     - 1.61
   * - sf_cold
     - 0.93
     - 1.04
     - 1.40
   * - fs_cold
     - 0.96
     - 1.05
     - 1.42

For a camera's noise budget use the last column. The shot term scales with the square root
of the background.

Supply rejection
----------------

The memory samples whatever reaches MIN while it memorises, supply ripple among it, and
holds it through the integration. 10 mV of sine on VDD (VSKIM following VDD, 500 nA of
background) moves a frame's reading by the amounts below, against 1.0 mV in the project's
own row, which is open. The figures are from ``make supply-sweep`` on commit e1ccb61, whose
100 kHz and 800 kHz points equal those of that commit's CI run.

.. list-table::
   :header-rows: 1

   * - Ripple
     - tt (mV)
     - ff_hot (mV)
   * - 30 kHz
     - 0.43
     - 0.55
   * - 100 kHz
     - 0.70
     - 0.78
   * - 300 kHz
     - 2.42
     - 2.82
   * - 600 kHz
     - 2.17
     - 2.65
   * - 800 kHz
     - 2.59
     - 3.41
   * - 1 MHz
     - 2.59
     - 2.86
   * - 1.37 MHz
     - 2.69
     - 3.04
   * - 2 MHz
     - 0.45
     - 1.59
   * - 3 MHz
     - 0.91
     - 1.08

The reading moves in proportion to the ripple, so keep the ripple on VDD under 2.9 mV
between 200 kHz and 1.5 MHz to hold the error under 1 mV, for example with a linear
regulator or an LC filter after a switching supply.

TEST procedure
--------------

In TEST mode the detector is disconnected and TESTIN drives XIN through an on-chip 0.5 MOhm,
with a 1 MOhm to VREF in place of the detector shunt. Drive TESTIN as a voltage from a
low-impedance source (V = 0.6 V - I x 0.5 MOhm, 0.35 V for 500 nA) and read the current
that the tester draws at each level, so the resistor's spread drops out. Set TEST high
before EN rises. The first TEST frame after enable or after a normal frame closes SUB as
usual and shows the memory error, and every second one keeps SUB open, so OUT then shows the forced current less
everything removed ahead of the memory. In each frame that you read, take OUT at the reset
level (between h11 and h12) and again after the sample (from 2 us after the next h0 to the
next h11).

.. list-table::
   :header-rows: 1

   * - Frame
     - Kind
     - TESTIN
     - VDD - VSKIM
     - Reading
   * - 0, 1
     - normal, SUB open
     - background
     - setting a
     - not read
   * - 2
     - normal
     - background
     - a
     - memory error
   * - 3
     - SUB open
     - background
     - a
     - removal at a
   * - 4
     - normal
     - step level from h10 to between the next h0 and h1
     - a
     - gain
   * - 5
     - SUB open
     - background
     - a, then b from h10, back to a before the next h1
     - removal at b

Write the readings to a CSV file (the user guide gives its columns) and run
``python3 tester/readings.py FILE --background NA``. The routine returns the memory error in
nA and the VDD - VSKIM that removes half of the given background ahead of the memory, and it
refuses a missing, repeated, out-of-order, non-numeric or out-of-range reading. The removal
includes the 1:5 mirror's trickle share on XIN (13.7 to 21.7 nA in the test_mode runs of the
CI run on a clean clone of commit 63ca685), so the skim itself is set that much under half.
In the test_mode bench, with 50 pF of cable on TESTIN at every corner, the memory error that
the routine reads from OUT agrees with the one probed at XIN in the same TEST frame to within
0.43 to 0.50 of the larger of 0.5 % of the forced background and 0.5 nA (row
test_memory_error in the table above).

The memory error read in TEST mode holds a systematic part from the TEST path, which the
probe at XIN holds too. The forced current through 0.5 MOhm, with the 1 MOhm shunt beside
it, follows XIN wherever XIN sits differently between memorise and integration, and that
part changes with the forced level. The reading is therefore not the channel's residual in
normal frames, and it is not to be held to the residual limit.

Area
----

The drawn core is three cells, each DRC clean in KLayout and Magic and matched in netgen.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - cmi_mirror (input mirror with x1 and x5)
     - 57.03 x 43.18
     - 2463
   * - memory (memory cell, switch, steering and cascode bias)
     - 83.96 x 34.38
     - 2886
   * - mirror_1to5
     - 41.13 x 51.85
     - 2133

The areas are CELL.area_um2 of ``signoff run signoff/heskim_core.toml`` in the CI run on a clean clone of commit 63ca685. The
amplifier, input stage, skim, integrator, bias, level shifters and sequencer are not drawn.

.. image:: core_layout.png

What is not verified
--------------------

- Only the core (cmi_mirror, memory and mirror_1to5) is drawn and extracted. The other cells
  are schematics with estimated wire loads, and no pad, ESD structure or substrate coupling
  is modelled.
- Mismatch is simulated in the sigma row (30 fixed-seed samples a corner), the spread row at
  150 nA (30 samples at tt and ff_hot) and the model's 16 pixels. Every other row is nominal.
- The noise figure is an estimate from .noise at two operating points plus sampled kT/C.
  ngspice has no periodic noise analysis.
- Whole frames run at the five corners only. The corner crossings (slow and cold at 4.5 V,
  fast and hot at 4.5 V, and the passives at the other extreme) ran block benches only.
- Supply ripple is simulated as one 10 mV sine at a time, at 500 nA. Clock jitter, ground
  bounce and a signal present while the memory samples are not simulated.
- TEST mode was simulated at one forced background (500 nA). About 1 uA at the high-resistance
  corner needs TESTIN near 0 V, and that was not simulated.
- The sequencer is checked as RTL by its Icarus testbench and timed after the OpenROAD flow
  at its slow (1.60 V, 100 C) and fast (1.95 V, -40 C) libraries. The kit has no fast library at 1.98 V.
