heskim user guide
=================

heskim reads one cooled long-wave infrared photodiode. The detector node is held at the bias
reference by a current-mirroring integration (CMI) input stage, and the detector current is
copied into a 3 pF integrator. Before each integration the background is removed in two
steps. A self-cascode PMOS source on the coarse skim voltage supplies about half of it. A
current memory stores five times the rest, and a cascode 1:5 mirror returns one fifth of the
stored current to the input node while the channel integrates. A matched copy of the input
stage's keep-alive sink removes the keep-alive current from the integrator, so OUT carries
the signal and the residual background only.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 5.0 V analog, 4.5 to 5.5 V
   * - VDDD
     - supply
     - 1.8 V logic for the sequencer and the shifters' input stage, 1.62 to 1.98 V
   * - DET
     - analog in
     - detector node, held at VREF
   * - VREF
     - analog in
     - 0.6 V bias reference, driven through at most 1 kOhm; also the integrator's reset level
   * - VSKIM
     - analog in
     - coarse skim voltage, a PMOS gate voltage referred to VDD
   * - TESTIN
     - analog in
     - tester voltage input; in TEST mode it drives XIN through an on-chip 0.5 MOhm in place
       of DET
   * - CLK, EN, TEST
     - logic in
     - 1 MHz clock; enable (low resets the sequencer and powers the bias down); test mode
   * - OUT
     - analog out
     - PMOS source-follower output, valid from h0 to h11 of the same frame

Frame
-----

A frame is 16 clocks. Steps are half clocks, and h0 is the rising edge of clock 0. Each event
is registered on one clock edge, and events that share a step arrive through matched level
shifters.

.. list-table::
   :header-rows: 1

   * - Step
     - Event
   * - h0
     - SMP opens (the sample is taken), SUB and KA open; TSEL takes TEST
   * - h1
     - DUMP falls and MEM closes, so the memory is diode-connected on x5 (x5 stays on the dump
       until then, so the memory drain never floats); RST closes and Cint is reset
   * - h9
     - MEM opens after 4.0 us: the memory holds five times the remaining background less the
       75 nA trickle
   * - h10
     - SUB and KA close, DUMP rises; the detector signal is expected from here
   * - h11
     - SMP closes, so the 300 fF follows VINT, which RST holds at the reset level: OUT
       carries the reset level from here until h12
   * - h12
     - RST opens: 10 us of integration until h0 of the next frame

The signal is memorised in no frame, because it arrives after MEM opens. After enable, or
after a step in background, read no frame before the third. In TEST mode Sdet opens and the
tester input closes from the next frame start. The first TEST frame after enable or after a
normal frame is a memory-error frame, and every second TEST frame after it keeps SUB open, so
OUT then shows the forced current less the skim.

Cells
-----

Every leaf is one SPICE subcircuit in cells/, and cells/heskim.sp only wires them. The core
cells cmi_mirror, memory and mirror_1to5 are drawn (see Layout), and every channel bench
simulates their extracted netlists.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - bias
     - beta multiplier on res_high_po (about 250 nA in the core by design), start-up from any
       order of VDD, VDDD and EN, power-down from EN; unit
       nets NB, NC, PB, PC for 25 nA NMOS and PMOS units; 1 pF from the core's PMOS gate to VDD
       and from its NMOS gate to VSS, so the copies follow their rails under supply ripple
   * - bias_filter
     - PB through 250 kOhm and 7 pF returned to VDD onto PBF, the follower bias of cmi_mirror,
       with a clamp that brings PBF down after enable
   * - cmi_amplifier
     - PMOS-input folded cascode with a wide input pair in weak inversion and long, low-gm
       sinks, 2 pF compensation with a 150 kOhm zero resistor, and a follower that holds NG
       where a copy of MIN on VREF would carry about 4 nA
   * - cmi_input
     - MIN, the switched 75 nA keep-alive sink on four 75 um2 units, Sdet, the test path through 0.5 MOhm and the
       1 MOhm TEST shunt; Sdet's gate follows TSELB5 through 500 kOhm and 2 pF to VSS, so it
       closes within about 1 us when test mode ends and opens at once
   * - cmi_mirror
     - seven 30 um2 PMOS units, each two halves in series, with cascodes (diode side, x1,
       five for x5); the unit gates are driven by a PMOS follower from ND (its gate is the
       port SENSE, tied to ND in the channel) biased at 2 uA from PBF, with a 0.17 pF pole
       capacitor from ND to VDD
   * - skim
     - self-cascode PMOS, 0 to 1 uA into XIN, with a narrow output device (w=8) to keep its
       capacitance to the VDD well off XIN
   * - memory
     - memory transistor with cascode and shield, 1 pF MIM, CMOS switch with half-size
       dummies, x5 steering, dump diode and SUB switch, and a 400 nA cascode-bias generator
   * - mirror_1to5
     - five PMOS diode units, one output unit on XIN, 75 nA cascoded trickle
   * - integrator
     - 3 pF MIM, reset switch, CMOS sample switch onto 300 fF with half-size dummies that two
       local inverters switch after it, PMOS follower in its own well, keep-alive copy on VINT
       (four units matched to the sink's)
   * - level_shifter
     - 1.8 V to 5 V cross-coupled shifter with buffered true and complement outputs

The sequencer is rtl/sequencer.sv. In the benches it runs in Icarus through ngspice's
d_cosim, behind bridges at the VDDD levels, and every 5 V edge comes from a level_shifter.

Sequencer
---------

The sequencer's testbench (``make -s sequencer-bench``) checks every output 250 ns after
each clock edge against a reference model built from the frame table. While EN is low, the
model holds the idle state: RST closed, DUMP high and every other switch open. EN_OUT rises
on the second rising edge after EN, and frame 0 starts on the third. The bench runs a reset
with EN low and no clock edge, plain frames and four TEST frames, TEST left after three
frames and after two and entered again, 40 frames with TEST changed at random steps from a
fixed seed, EN dropped at each of the 32 steps of a plain frame and of a TEST frame, EN
dropped before frame 0, and an enable straight into TEST. A run also fails when an output
changes between clock edges or more than once on one edge, when MEM and DUMP are high
together, or when SUB closes or DUMP rises before MEM has opened on an earlier edge. It
prints failures and unknown_outputs.

You put the sequencer through the kit's stock OpenROAD-flow-scripts flow with ``make flow``,
which works in build/flow. It runs on sky130hd at 30 % core utilisation with CORNERS = slow
fast (ss_100C_1v60 and ff_n40C_1v95; the kit has no fast library at 1.98 V). The
constraints are a 1 us clock with 0.2 ns setup and 0.05 ns hold uncertainty, 5 % early and
late derates on cells and nets, 200 ns port budgets and a 0.1 ns hold margin. EN is
asynchronous, so its path is bounded to half a period with no hold check. After the flow,
the script times the routed block with its extracted parasitics at each corner in turn and
counts routing violations, unrouted nets and antenna violations. The block has 18 flip-flops
in 120 instances on a 53 um square die. In ``signoff sim signoff/heskim.toml flow`` on
commit e9dc522 it had no violation, a setup slack of 297.0 ns (slow) and 298.9 ns (fast),
and a hold slack of 0.62 ns and 0.16 ns.

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - What it runs
   * - frame
     - error_pct
     - 500 nA of signal over 1 uA, 100 nA and 500 nA (skim at half) against 50 nA with the
       skim off, ten frames; the third frame at 50 nA and 100 nA and the second at 1 uA and
       500 nA are read
   * - residual
     - residual_ratio, invalid_frames
     - one background, frames 0 to 3 plain and frame 4 with a known 200 nA signal for the gain
   * - sigma
     - residual_pct, residual_na and the residual's terms
     - three frames at 500 nA (or the background of the row), frame 2 read with the gain
       expected from the capacitors and the follower, whose gain is read over a 200 nA signal
       in frame 0, one mismatch sample a run
   * - linearity
     - nonlinearity_pct
     - 0 to 500 nA of signal over 500 nA in six frames, at 4.5 V
   * - range
     - linear_range_v
     - one integration of 800 nA with the sample switch closed, at 4.5 V
   * - recovery
     - invalid_frames, xin_h9_mv
     - eight frames, the background stepping from 1 uA to 650 nA in mid-integration of frame
       2 and back three frames later, coarse skim left at its 1 uA setting
   * - bias
     - change_mv
     - DC sweep of the detector from 0 to 1.5 uA in 50 nA steps, skim off, keep-alive on
   * - loop
     - phase_margin_deg, min_current_na
     - input loop opened at the amplifier's XIN input, detector and TEST connections, with
       the keep-alive on as while integrating (keepalive=1) or off as while memorising
       (keepalive=0)
   * - mirror_loop
     - phase_margin_deg
     - cmi_mirror gate-drive loop opened at SENSE, at 20 nA and at 1.6 uA
   * - noise
     - output_mv and its terms, output_with_shot_mv
     - .noise at the memorise and integrate operating points with the kit's capacitors read
       at the corner; measure/noise.py integrates the spectra over the window, adds sampled
       kT/C, splits the sampled term by block, and prints the background's shot noise apart
   * - supply
     - ripple_change_mv
     - 10 mV of sine on VDD from h10 of frame 3 at 500 nA, VSKIM following VDD; the largest
       change of frames 3 to 5 from frame 2, read on a clean supply
   * - power
     - power_uw
     - both supplies over one frame at 1 uA
   * - startup
     - settle_us, core_ratio
     - every self-biased node from a zero state, the worst of them, timed from the last of
       VDD, VDDD and EN against its level after a later EN cycle; supplies before EN, EN
       high while VDD ramps in 1 us or 500 us, VDDD last with EN tied to it, and a 5 us dip
       of VDD to 1 V with EN high
   * - model
     - agreement_ratio, fpn_reduction, fpn_reduction_dark
     - block characterisation, the residual model against four whole-channel runs, and 16
       pixels for the FPN (model/bench.py)
   * - test_mode
     - error_difference_ratio, and the tester readings
     - six TEST frames with TESTIN driven as a voltage through 50 pF of cable; the memory error
       read from OUT by tester/readings.py against the one probed at XIN
   * - sequencer
     - failures, unknown_outputs
     - the Icarus testbench of the sequencer
   * - core_mirror, core_memory, core_return
     - ratio and held errors
     - each drawn block alone on ideal bench sources (signoff/heskim_core.toml)
   * - shifter, memory
     - delay, edges; held error, cascode voltage
     - block benches that no row uses

The frame benches share benches/channel.inc (detector model, reference, output load) and
benches/sequenced.inc (clock, enable, sequencer). Every frame bench starts from a zero
state. The channel's supplies, reference and detector current rise from 0 V in 1 ns at the
start of the transient, so its operating point is the unpowered channel. VSKIM comes from a
diode-connected replica skim carrying the target current, on a supply of its own that is
already up at that operating point, because the cosimulated sequencer cannot run a DC sweep
and a transient in one process and a replica that starts from zero takes tens of
microseconds to settle.

A frame bench voids its run when the first h12 does not fall within 50 ns of 9 us. The
residual bench also voids its run when the gain that its calibration frame shows is more
than 5 % off the gain expected from the follower gain, the integration time and the kit's
capacitors on VINT and the hold node (plus 52 fF of wiring), or when frames 2 and 3 differ
by more than the residual limit.

The start-up bench opens its window once VDD, VDDD and EN are all up, or at the end of a
dip, and cycles EN 50 us later. Each node is timed into 2 % of its level after that second
start, so a core that never starts reads as the whole window instead of as settled at zero.

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are
silent in transient, so the bench takes the noise of the integrating channel from .noise and
integrates it over the 10 us window, takes the noise that the memory holds from a .noise at
the memorise operating point, and adds kT/C of the reset, sample and memory capacitors.

You run the corner crossings (slow and cold at 4.5 V, fast and hot at 4.5 V, and the
passives at the other extreme of each) with ``make crossings``. They use their own
configuration, benches/crossings.toml, and are not part of CI.

Model
-----

The residual model, model/heskim_model.py, is a numpy and scipy model of the residual
background. In it the memory stores x5 while the 1:5 output carries its trickle share,
holds that current with its errors, and the 1:5 mirror returns a fifth of it, plus the
trickle, to XIN. Each error is a term of its own: the x5 and 1:5 mirror ratios, the trickle
share, the memory's settling in the 4 us window, the switch charge when MEM opens, the
coupling from the memory drain when SUB closes, the droop of the held current, the settling
of the 1:5 output and of the input loop after h12, the x1 ratio, and the keep-alive sink
against its copy on VINT. The memory's sampled kT/C noise is printed as well.

The model bench (``signoff sim signoff/heskim.toml model --corner CORNER``) measures every
parameter at the corner it runs at. Operating points of cmi_mirror, mirror_1to5, the
keep-alive sink and copy, the skim and the memory give the static terms. A memorise block,
which runs the input stage, memory and return mirror through frames 0 to 2 on ideal phases
with the skim as an ideal current and VINT held at 0.6 V, gives the memory's gate steps and
the settling terms. The integrator runs beside it in reset on a node of its own, because its
keep-alive copy switches at h0 and h10 on the bias lines that the memorise depends on. The bench compares the model with frame 2 of the whole channel at
100 nA, 200 nA, 500 nA and 1 uA, with the gain checked by a calibration frame, and prints
the worst as model.agreement_ratio. For model.fpn_reduction it draws 16 pixels at 300 nA
with 8 % dark-current nonuniformity from a fixed seed, each with its own mismatch from
seeded block simulations, with the coarse skim shared at half the mean. The FPN without
suppression is the channel's own output spread with the skim and the memory off, so it holds
the x1 gain mismatch as well as the dark-current spread. The bench also prints
model.fpn_reduction_dark, the 24 nA of the dark-current spread alone over the FPN with
suppression, which no row holds.

TEST mode
---------

A production tester sets each channel's coarse skim and reads a memory error through the
TEST path in TEST mode. With TEST high at a frame start, Sdet opens and TESTIN drives XIN
through an on-chip 0.5 MOhm, with a 1 MOhm to VREF in place of the detector shunt. TESTIN
must be driven as a voltage from a low-impedance source, because a current forced through
0.5 MOhm and the cable's capacitance (50 pF) settles in tens of microseconds. The level V =
0.6 V - I x 0.5 MOhm sets the forced current (0.35 V for 500 nA), and the tester reads the
current it draws at each level, so the resistor's spread drops out. Every second TEST frame
keeps SUB open, so OUT then shows the forced current less everything removed ahead of the
memory.

Set TEST high before EN rises and count frames from the first frame after EN. In each frame
that you read, take OUT at the reset level (between h11 and h12) and again after the
sample (between 2 us after the next h0 and the next h11); the difference is out_mv.

.. list-table::
   :header-rows: 1

   * - Frame
     - Kind
     - TESTIN
     - VDD - VSKIM
     - Reading
   * - 0, 1
     - normal, sub_open
     - background
     - setting a
     - not read
   * - 2
     - normal
     - background
     - a
     - memory error
   * - 3
     - sub_open
     - background
     - a
     - removal at a
   * - 4
     - normal
     - step level from h10 to between the next h0 and h1
     - a
     - gain
   * - 5
     - sub_open
     - background
     - a, then b from h10 (back to a before the next h1)
     - removal at b

Frames 2 to 5 can be repeated and averaged, and more SUB-open settings can be added. Write
the readings to one CSV file and run ``python3 tester/readings.py FILE --background NA``. It
prints the memory error in nA and the VDD - VSKIM that removes half of the given background
ahead of the memory. That removal is the skim plus the 1:5 mirror's trickle share on XIN
(13.7 to 21.7 nA in the test_mode runs of the CI run on a clean clone of commit 63ca685), so
the skim itself is set that much under half. The routine refuses a missing, repeated,
out-of-order, non-numeric or out-of-range reading with an error and returns nothing.

The memory error read in TEST mode holds a systematic part from the TEST path. The forced
current through 0.5 MOhm, with the 1 MOhm shunt beside it, follows XIN wherever XIN sits
differently between memorise and integration, and that part changes with the forced level.
The reading is therefore not the channel's residual in normal frames, and it is not to be
held to the residual limit. The test_mode bench compares it with the memory error probed at
XIN in the same TEST frame, which holds the same part.

Lines that start with # and blank lines are skipped. The header must hold exactly these six
columns, in this order.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Content
     - Accepted
   * - frame
     -
     - frame number from the first frame after EN rises
     - whole number, 2 or more, rising, no repeats
   * - kind
     -
     - normal or sub_open
     - must follow the parity (even frames are normal)
   * - vskim_v
     - V
     - VDD - VSKIM from h10 to the sample
     - 0 to 5.5, the same within 1 mV in every normal frame
   * - background_na
     - nA
     - DC current drawn from TESTIN at the background level
     - 50 to 1500, every row within 1 % of the first
   * - step_na
     - nA
     - change in that current at the level applied from h10, 0 for no step
     - -1000 to 1000, 0 or at least 20 in size, 0 in sub_open frames
   * - out_mv
     - mV
     - OUT after the sample less OUT at the reset level
     - -500 to 2000

The file must also hold a normal frame without a step and one with a step, and SUB-open
frames at two or more settings. The gain must lie between 2.0 and 4.0 mV/nA, the removal
must be positive and rise with vskim_v, and half the given background must lie inside the
range of removals read.

Layout
------

layout/core.py draws the three core cells with klayout.db into build/gds (``make layout``),
and signoff/heskim_core.toml holds them to zero DRC errors in KLayout and Magic, an LVS
match in netgen, and one row on each block alone. The unit arrays are common-centroid with
dummies at both ends tied to the supply. In mirror_1to5 the units form two rows of six, and
each unit's halves are mirrored about the centre, so every unit, the output included, shares
one centroid. cmi_mirror is built the same way, in two rows of seven halves, so the diode,
x1 and the x5 group share one centroid. The memory's switch and its half-size
dummies are mirrored about the well edge beside the memory transistor, and the hold node is
joined on a short bar under the switch so that no signal track runs beside it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - cmi_mirror
     - 57.03 x 43.18
     - 2463
   * - memory
     - 83.96 x 34.38
     - 2886
   * - mirror_1to5
     - 41.13 x 51.85
     - 2133

The areas are the figures CELL.area_um2 of ``signoff run signoff/heskim_core.toml`` in the CI
run on a clean clone of commit 63ca685.

.. image:: core_layout.png

Power
-----

The power row is held at tt (70.5 uW in the CI run on a clean clone of commit 9f4f7cc,
with the 75 nA keep-alive). The same bench at the other corners, before the keep-alive went from 50 to
100 nA, ``signoff sim signoff/heskim.toml power --corner
ss_cold,ff_hot,sf_cold,fs_cold`` on commit 8a0ff33, gives 48.5, 106.6, 49.9 and 78.0 uW.

CPU time
--------

Each bench's CPU time for one run at tt on one thread is the user plus system time of
``signoff sim signoff/heskim.toml -j 1 BENCH --corner tt`` (about 2 s of it is signoff's own),
with the core extracted. The residual bench ran at 500 nA and the sigma bench with two
samples, and its figure is for one. The benches that run the cosimulated sequencer were
timed on commit cd01af7, each beside the same bench on commit f4716f3 so that both saw
the same load on a shared machine, and the last column gives the figure of f4716f3. The
others were timed on commit 125f840 with the machine otherwise idle, and no change since
touches them.

.. list-table::
   :header-rows: 1

   * - Bench
     - One run (s)
     - Runs in CI
     - Commit
     - On f4716f3 (s)
   * - frame
     - 22
     - 5
     - cd01af7
     - 42
   * - residual
     - 20
     - 27
     - cd01af7
     - 27
   * - sigma
     - 10
     - 210 (150 at 500 nA, 60 at 150 nA)
     - cd01af7
     - 13
   * - linearity
     - 23
     - 5
     - cd01af7
     - 34
   * - range
     - 12
     - 5
     - 125f840
     -
   * - recovery
     - 25
     - 5
     - cd01af7
     - 40
   * - bias
     - 48
     - 5
     - 125f840
     -
   * - loop
     - 3
     - 15
     - cd01af7
     - 3
   * - mirror_loop
     - 6
     - 10
     - 125f840
     -
   * - noise
     - 13
     - 5
     - 125f840
     -
   * - power
     - 13
     - 1
     - cd01af7
     - 17
   * - supply
     - 23
     - 4
     - 9906f34
     -
   * - startup
     - 12 to 37 (the 500 us ramp)
     - 25 (five orders)
     - dc6ac43
     -
   * - test_mode
     - 25
     - 5
     - cd01af7
     - 32
   * - model
     - 153
     - 10 (5 and 5 for its fault)
     - 317c125
     - -
   * - sequencer
     - 2
     - 2 (1 and 1 for its fault)
     - 125f840
     -
   * - flow
     - 145
     - 1
     - 125f840
     -
   * - core_mirror
     - 3
     - 3
     - 125f840
     -
   * - core_memory
     - 4
     - 3
     - 125f840
     -
   * - core_return
     - 3
     - 3
     - 125f840
     -

The core configuration, ``signoff run signoff/heskim_core.toml`` with its DRC, LVS,
extraction, block rows and two faults, takes 26 s of CPU in all (commit b77b128). The whole
of ``.ci/run`` on a clean clone of commit 63ca685 took 139 CPU-minutes on 8 cores (21 min
25 s), against 154 CPU-minutes (24 min 50 s) for commit dc6ac43 on the same day and 73
CPU-minutes (11 min 47 s) for commit 9f4f7cc in an earlier session. The start-up bench's
25 runs took about 8 of those minutes. One residual run and two sigma runs took the same
CPU time on commits 20ca387 and dc6ac43 side by side on the machine of the dc6ac43 run (31
and 42 s), one and a half to two times the table's figures, so that machine was slower;
with eight runs at once the benches take more CPU again. The 210 mismatch runs of the sigma and spread rows take about half of it, and
the model bench, which a planted fault runs a second time at every corner, about a fifth.
The model bench was timed on commit 317c125 beside the same bench on commit d30cd85 (143 s), so the integrator that its memorise block now runs adds about 10 s; the two ran side by side on the same machine, slower than that of the table's other figures. The supply bench was timed on commit 9906f34 with the machine partly loaded, and the
start-up bench's runs on commit dc6ac43 as ngspice alone, six at once. The sigma bench runs three frames and
reads frame 2 with the gain expected from the capacitors and the follower, because across
the 150 runs of the CI run of commit b2c3fdd a calibration frame's gain was within -1.9 and
+1.3 % of it; that frame took a fifth of the row's time. Frames 1 and 2 carry the background
alone, and frame 0 a 200 nA signal over which the follower's gain is read (design notes). The bias
bench steps its DC sweep by 50 nA, because under signoff's ngspice settings every DC point
falls back on gmin stepping. ngspice's KLU solver was tried on the residual bench and is not
used: its time step collapsed near 7.5 us, where the cosimulated sequencer fell behind, and
the run had not finished after 10 minutes. Over the runs of CI, the frames that commit
34eb111 drops from the frame, recovery and power benches and the trtol that commit cd01af7
keeps at 7 save about 1200 s of one-run CPU against commit f4716f3 (20 CPU-minutes, before
the overhead of eight runs at once), about two thirds of it in the sigma and model benches.
The design notes give the runs that show which frames each bench needs. The whole CI run is
timed in the README.
