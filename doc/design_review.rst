heskim design review
====================

The channel plan was read by reviewers who had only the requirements and the plan, and each
fault below comes with the case that shows it. This table keeps every finding, the fix or the
reason for none, and the bench or run that covers it. Figures name the run that made them. A
run written as ``sim BENCH CORNERS`` is ``signoff sim signoff/heskim.toml BENCH --corner CORNERS``
on the schematics, from the commit that adds this table.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - R1
     - Zero-background reference frame starves the input loop, and a bench that subtracts a
       replica keep-alive hides a pedestal that the chip has.
     - high
     - No frame runs below 50 nA. A matched keep-alive copy on VINT cancels the pedestal on
       chip (change A1), so the residual is read from OUT with no subtraction.
     - Residual bench prints the keep-alive sink and its copy, MIN at h9 and NG at h12.
       ``sim residual tt`` at 1 uA: sink 49.85 nA, copy 49.85 nA, MIN 498 nA at h9,
       NG 1.522 V at h12.
   * - R2
     - TEST removes the detector shunt that damps the loop.
     - high
     - 1 MOhm res_high_po from XIN to VREF in TEST, TESTIN through 0.5 MOhm.
     - Loop bench prints the margin for the TEST connection with the tester's voltage
       source, 50 ohm and 50 pF on TESTIN (C3). ``sim loop`` at all five corners on
       commit 58b53b3: TEST connection 103.5 to 126.6 degrees at 20 nA and 1.5 uA,
       detector connection 82.4 to 123.4 degrees.
   * - R3
     - MEM opening and x5 steering share one step.
     - high
     - MEM opens at h9, SUB and DUMP move at h10.
     - Sequencer testbench checks that MEM is never high with DUMP high and has opened
       before SUB closes (``make sequencer-bench``: 0 failures). Residual bench prints the
       memory gate across h9: ``sim residual tt`` at 1 uA, +0.25 mV.
   * - R4
     - An empty memory cannot be written to 250 nA in 4 us.
     - high
     - Benches read frame 2, after two settling frames.
     - Residual bench prints frames 0 to 3. ``sim residual ss_cold`` at 100 nA:
       -119, -89, +5.2 and +535 mV (frame 3 carries 200 nA of signal), so frame 2 is
       settled there. See N3 for a corner where it is not.
   * - R5
     - cmi_mirror gate charge against mismatch: a signal step at h12 leaves x1 short.
     - high
     - Signal and TEST step at h10. The mirror gate line is now driven by a follower
       (change A3).
     - Linearity bench steps the signal at h10; residual bench prints x5 at h9.
       ``sim linearity``: 0.04 to 0.18 % of full scale at four corners, 1.15 % at ff_hot
       (N3). ``sim residual tt`` at 1 uA: x5 2507 nA against 5 x 498 nA.
   * - R6
     - mirror_1to5 unfed between frames.
     - high
     - Cascoded 25 nA trickle on the 1:5 diode.
     - Residual bench prints the 1:5 output at h9, h11, h12 and h14. ``sim residual tt``
       at 1 uA: 6.0, 480, 505 and 506 nA, so the output is on its final value by h12.
       At h9 it is 1 nA above the 5 nA that the trickle should give.
   * - R7
     - Noise budget left out the noise that the memory samples.
     - medium
     - Budget line added; the noise bench takes the sampled term from a .noise at the
       memorise bias.
     - Noise bench prints each term. ``sim noise`` at all corners: sampled 3.8 to 4.9 mV,
       integrated 0.40 to 0.48 mV, reset and sample kT/C 0.12 to 0.13 mV, follower 0.13
       to 0.16 mV. The sampled term misses the budget by a factor of eight (N2).
   * - R8
     - Level shifter worst case not in any corner.
     - medium
     - Corners sf_cold and fs_cold.
     - Shifter bench: ``sim shifter fs_cold``: delay 0.50 to 1.52 ns, edges 0.22 and
       0.36 ns into 30 fF.
   * - R9
     - PMOS half of the memory switch off, uneven charge split.
     - medium
     - MEM edge under 2 ns through the real shifter.
     - Memory bench with the channel's shifters: ``sim memory ff_hot --at stored=250n``:
       held current -0.27 %, gate step -0.44 mV.
   * - R10
     - CPU budget left out the mismatch row.
     - medium
     - 10 s a frame budget, CI near 25 minutes.
     - CPU time is recorded in the user guide (CPU time section).
   * - R11
     - Memory cascode cannot stay saturated from 0.25 to 5 uA.
     - medium
     - Range 0.15 to 2.5 uA.
     - Memory bench prints the cascode's drain-source voltage while memorising.
       ``sim memory tt,ff_hot --at stored=150n,2.5u``: 181 and 170 mV at 0.15 uA,
       691 and 731 mV at 2.5 uA.
   * - R12
     - XIN settles too slowly before integration.
     - medium
     - Keep-alive 50 nA, lead compensation of the amplifier (change A4).
     - Residual bench prints XIN at h12 against its final value. ``sim residual tt``:
       3.6 mV at 100 nA, 37 mV at 1 uA. The amplifier change cut it from 49 mV at
       1 uA, and the residual at tt meets its row.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - C1
     - The keep-alive pedestal is removed only by the bench, so OUT carries an
       untrimmed pedestal that moves with res_high_po.
     - high
     - Change A1: a matched copy of the keep-alive sink on VINT during integration.
     - Residual bench reads OUT with no subtraction; see R1.
   * - C2
     - The input mirror cannot settle in 1 us before integration.
     - high
     - Change A3: PMOS follower gate drive.
     - Before the change, ``sim residual tt`` gave 12.5 nA at 500 nA and 18.6 nA at 1 uA;
       after it and change A4, -1.1 and -7.9 nA. In a scratch step test of the mirror alone,
       a 500 to 50 nA step leaves -31 fC of x1 error after 1 us, against +112 fC before.
   * - C3
     - TESTIN cannot deliver a step through 0.5 MOhm with a real tester cable.
     - medium
     - TESTIN is a voltage input. The tester drives it from a low-impedance source, which
       charges the cable in nanoseconds, and the on-chip 0.5 MOhm sets the current into
       XIN. The tester reads the DC current that it draws at each level, so the resistor's
       spread drops out of the gain and the skim. No cell changes.
     - TEST bench with 50 ohm and 50 pF on TESTIN, ``sim test_mode`` at each of the five
       corners on commit 58b53b3. The gain from a 200 nA step is 1.1 to 1.6 % under the
       gain from the capacitors, as in the residual bench. The memory error read from OUT
       is 0.82 to 1.23 nA above the one probed at XIN (MIN less the keep-alive sink), at
       most 0.46 of its row. A scratch probe of VINT at tt puts most of that difference
       in x1, which is still falling from the memorise level in the first 0.5 us after
       h12.
   * - C4
     - TEST readings do not show the skim, so no coarse-skim setting can be derived.
     - medium
     - The sequencer holds SUB open through every second TEST frame, so OUT shows the
       forced current less the skim (change A6).
     - Sequencer testbench checks the alternate frames, and the TEST bench voids its run
       when SUB is not open through exactly the odd frames. tester/readings.py finds the
       skim setting from SUB-open frames at two settings (tests/test_tester_readings.py).
       These frames read all the current taken ahead of the memory, mostly the skim and
       the 1:5 trickle's share at XIN. In ``sim test_mode`` at the five corners on
       commit 58b53b3 the routine reads 7.9 to 12.5 nA more than the skim alone, so its
       setting for half the background leaves the skim that much under half (16 to 28 mV
       of VSKIM against the replica).

Changes made to the plan
------------------------

Each change was checked against the case that motivated it and the cases it could break.

.. list-table::
   :header-rows: 1
   :widths: 5 35 60

   * - ID
     - Change
     - Case checked, and result
   * - A1
     - Keep-alive copy: two NMOS units with cascodes, switched by KA, sink from VINT
       (four units for both since N17).
     - Copy and sink must match, and VINT must stay linear down to VREF. The copy draws
       49.85 nA against 49.85 nA at tt; its mismatch enters the sigma row, which is met.
   * - A2
     - DUMP falls at h0 instead of h1, and SUB, KA and DUMP change on the h10 edge
       (revised by N15: DUMP falls at h1 again, with MEM).
     - At h0 the memory still holds last frame's current, which equals x5 then, so the
       memory drain does not move while MEM is open. SUB and DUMP arrive through matched
       shifters, under 1 ns apart. The sequencer uses one edge for each event, so no order
       inside a step depends on gate delays.
   * - A3
     - cmi_mirror: the diode branch is replaced by a PMOS source follower from ND to the
       cascode gate line, a 0.3 V resistor shift to the unit gates with a 0.5 pF bypass,
       and a pull-up from PB. The cell gains a PB port.
     - The local loop rings once after a 10:1 step (about 0.2 V of overshoot on the gate
       line) and x1 is within 1 nA 3.3 us after it (scratch step test). The bias bench,
       which takes the detector to 1.5 uA, holds DET within 1.25 mV at every corner
       (``sim bias``).
   * - A4
     - cmi_amplifier: 0.5 pF compensation with a 1 MOhm zero resistor, and a follower that
       holds NG above about 0.8 V.
     - Phase margin at 20 nA was the risk: ``sim loop`` gives 63 degrees at worst (ff_hot),
       and the floor moved no margin by more than 0.2 degrees at tt, ff_hot and fs_cold.
   * - A5
     - Benches set VSKIM from a diode-connected replica skim carrying the target current,
       not from a DC sweep.
     - The cosimulated sequencer can run only one analysis, so a sweep before the
       transient is impossible. At tt the replica lands within 1.5 mV of the swept gate
       voltage for 50, 250 and 500 nA (scratch comparison).
   * - A6
     - In TEST mode every second frame keeps SUB open.
     - See C4.

Findings of this first cut
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 53

   * - ID
     - Failing case
     - Severity
     - Status
   * - N1
     - At 1 uA on ss_cold and fs_cold the channel locks into over-subtraction: MIN is cut
       off through integration, the loop recovers only late in the next memorise window,
       and the memory stores too much again.
     - high
     - Open. ``sim residual ss_cold,fs_cold`` at 1 uA: residual ratio 1.85 and 1.80, XIN
       ending integration at 0.76 and 0.74 V. Three attempts are recorded in the design
       notes. The CI run of the sigma row shows the same lock in 3 of 30 mismatch samples
       at fs_cold on 500 nA (-11.7, +7.7 and +19.3 %), which sets that row at 4.44 %.
   * - N2
     - The memory samples the input chain's noise over its own 1 MHz band: the amplifier's
       noise at XIN drives current through the detector capacitance and MIN into x5.
     - high
     - Open. Noise row missed, 3.8 to 5.0 mV against 1.5 mV (``sim noise`` at all corners).
   * - N3
     - At ff_hot on 4.5 V the first frame read after enable (frame 2) is not settled.
     - medium
     - Open. ``sim linearity ff_hot`` gives 1.15 % with frame 2 at zero signal, and
       0.12 % when the same steps start one frame later (scratch run).
   * - N4
     - The kit's pfet_g5v0d10v5 at w=2 l=2 draws tens of nA from drain to body above
       1.5 V across it, so the planned PMOS cascode unit reads high.
     - medium
     - Fixed: no PMOS cascode of that size carries a large drop; the follower load sits
       in its own well.
   * - N5
     - Impact ionization in 5 V cascodes with 3 V or more across them adds up to 0.8 % (scratch runs of the cells alone).
     - medium
     - Fixed in memory and mirror_1to5 with a second cascode that takes part of the drop.
       A scratch run of the first cmi_mirror showed +0.6 % in x1 at 5.5 V with VINT at
       0.6 V and 250 nA. It was not rerun on the follower version.

Findings of the second cut
--------------------------

A review of the first cut's waveforms found the faults below. Runs written as ``run
21006ed`` are ``signoff run signoff/heskim.toml`` on that commit, with the core drawn and
extracted and every frame bench starting from a zero state.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - N6
     - At 1 uA on ss_cold the return over-subtracts through integration, MIN is cut off,
       XIN climbs to 0.76 V and NG sits on its 0.73 V floor. After h0 XIN falls to 0.25 V
       before MIN conducts, so the memory stores the loop's charging current and the next
       frame over-subtracts again. The amplifier's 800 nA tail was larger than its 600 nA
       sinks, so the fully steered branch ran dry.
     - high
     - cmi_amplifier redesigned: sinks carry more than the tail, and the NG floor sits
       where a copy of MIN on VREF carries under 1 nA, so NG has about 0.25 V to climb.
     - Residual row, 20 runs at five corners: met, worst 0.96 (ff_hot, 200 nA), and 0.04
       to 0.24 at 1 uA (``run 21006ed``). A sweep of eight backgrounds found 150 nA
       missed on ff_hot and fs_cold (1.54 and 1.27) by an over-subtraction that is not
       this lock (design notes), now a row of the project's own. Sigma row at fs_cold 0.66 % (4.44 % before),
       no sample locked. Recovery row: one invalid frame after each step at every corner.
   * - N7
     - The memory samples the amplifier's input noise on XIN through the detector
       capacitance. The folded sinks had about 20 times the input pair's gm.
     - high
     - Input pair wide and in weak inversion, sinks long and narrow, 2 pF with 150 kOhm
       (gm times R below one, so the noise band ends near the unity-gain frequency).
     - Noise row: 1.11 to 1.46 mV at the five corners, worst ff_hot (``run 21006ed``),
       against 3.8 to 5.0 mV before. The bench prints the sampled term by contributor.
   * - N8
     - The cmi_mirror gate-drive follower is a loop with no stability figure.
     - medium
     - Mirror loop bench opened at the new SENSE port, and a row of the project's own.
       Follower at 2 uA on a wider device, 0.17 pF pole on ND (design notes).
     - Mirror loop row: 59.5 to 79.1 degrees at 20 nA and 1.55 uA at the five corners
       (``run 21006ed``).
   * - N9
     - The first-frame timing check only echoed a message.
     - medium
     - The check is a measure in a 100 ns window that other figures rest on.
     - A scratch copy with the clock 100 ns late is void in every frame bench.
   * - N10
     - The number of invalid frames after enable was no figure of its own.
     - medium
     - The residual bench prints invalid_frames, with a row of the project's own (at
       most 2), and the frame benches read from frame 2 on.
     - Invalid-frames row: 0 or 1 at every corner and background (``run 21006ed``).
   * - N11
     - No bench showed the integrator's 2.0 V range at 4.5 V.
     - medium
     - Range bench and a row of the project's own.
     - Range row: 2.58 to 2.76 V at 4.5 V (``run 21006ed``).
   * - N12
     - The memory's VC and VS and the amplifier's PD settled 45 to 70 us after EN, so the
       first frames from a zero state were wrong even at tt.
     - high
     - Memory cascode bias at 400 nA through short devices, PD biased at 100 nA through
       small gates. The start-up bench times every self-biased node, and every frame
       bench starts from a zero state.
     - Start-up rows: every bias node within 2 % 5.9 us after EN at worst (ss_cold,
       FLOOR), ``sim startup`` at the five corners after the gate lines were timed apart.
       The mirrors' gate lines, which carry the detector current, settle 7.8 to 13.9 us
       after EN at 100 nA, and the frame benches show frame 1 valid.
   * - N13
     - The residual bench's calibration gain was unchecked, and a zero-state run printed
       3.52 MV/A where about 2.9 MV/A was expected.
     - medium
     - A run is void when the calibrated gain is more than 5 % off the gain from the
       capacitors and the follower, or when frames 2 and 3 differ by more than the limit.
     - Gain error -1.3 to +1.0 % in the residual runs of ``run 21006ed``; no run void.

Findings of the third round
---------------------------

The sequencer's full testbench found N14, and waveform probes of the two rows still missed
after the second cut found N15 to N17. ``run ba6b0ac`` is ``signoff sim
signoff/heskim.toml BENCH`` at the five corners on that commit, with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - N14
     - The TEST parity was cleared only by EN low. After three TEST frames, a normal frame
       and TEST again, the first TEST frame held SUB open, so OUT showed the forced current
       less the skim where the tester expects the memory error.
       The short testbench copied the sequencer's rule and ran one even TEST pair, so it
       could not see this.
     - high
     - A frame without TEST clears the parity, so every run of TEST frames, after enable
       or after a normal frame, starts with a memory-error frame.
     - Sequencer testbench, rewritten around a model of the frame table in which the first
       TEST frame after enable or after any normal frame is a memory-error frame. Before
       the fix (``make -s sequencer-bench`` on commit d9d397a): 308 failures, all of them
       SUB from h10 to h31 in 14 TEST frames of the re-entry and mid-frame cases. After it:
       no failure, no unknown output. ``sim frame tt`` after the fix: error_pct 0.96 % at
       worst, against 10 %.
   * - N15
     - DUMP fell at h0 (A2) while MEM closed at h1, so x5, which follows MIN and not the
       held current, fed the open memory drain for 0.5 us and drove it towards VDD. MEM
       closing kicked the hold node up by 80 mV (ss_cold) to 207 mV (ff_hot) at 100 nA, and
       the memory was still 13 to 23 nA behind x5 at h9.
     - high
     - DUMP falls at h1 with MEM. A2 is revised: DUMP still rises at h10 with SUB and KA.
     - Residual at 100 nA: 0.08 to 0.41 of the limit, 150 nA 0.02 to 0.61, against 1.03
       and 1.13 at ss_cold and ff_hot with DUMP at h0 (``run ba6b0ac``). Sequencer
       testbench: no failure, no unknown output.
   * - N16
     - The sample switch left a 4.4 mV pedestal on the 300 fF hold node at ff_hot, which
       reads as 1.3 nA of residual. Dummies driven with the switch took part of their charge
       from VINT (-5.3 mV).
     - medium
     - Switch at twice the minimum width with half-size dummies, switched from two local
       inverters a few ns after the switch.
     - Hold step -0.003 mV at ff_hot, 150 nA (deck rerun). Residual sweep at eight
       backgrounds at tt, ss_cold and ff_hot: every point met, worst 0.61 (design notes).
   * - N17
     - With no signal the mirror falls from the memorise level to the keep-alive level at
       h10 and is still 47 nA high at h12 at ss_cold (x1 at 86 nA against 39 nA), so that
       frame reads 4.8 mV high and the nonlinearity row was missed (0.339 %).
     - high
     - Keep-alive and its copy at four units, 100 nA.
     - Nonlinearity row 0.029 to 0.116 %; residual sigma 0.74 to 0.80 % at 30 samples a
       corner, up from 0.59 to 0.66 %; noise 1.473 mV at ff_hot (``run ba6b0ac``).


Findings of the fourth round
----------------------------

The channel signed off as one nominal channel, and this round looked at what an array of
channels needs: the residual's spread over mismatch at low backgrounds, the noise with each
corner's own capacitors, and supply ripple, which no bench applied before. Figures name
the commit of their run, ``sim BENCH CORNERS`` as above, with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - N18
     - The noise bench turned currents into volts with nominal capacitors (3.3 pF,
       0.3 pF, 1 pF). At ff_hot the kit's MIM is about 12 % low (2.903 pF on VINT and
       0.898 pF for the memory), and with those the row read 1.674 mV against 1.5 mV
       where the bench printed 1.47 mV (circuit of commit 56316e9, bench of commit
       b295574).
     - high
     - The bench reads the capacitors on VINT and the hold node at the run's corner, and
       a kit capacitor of the memory's drawn size, and prints each.
     - Noise row at the five corners: 0.77 to 1.13 mV (ff_hot), met, and within the aim of
       1.2 mV (CI run on a clean clone of commit 9f4f7cc).
   * - N19
     - The residual's mismatch spread at 150 nA, 30 fixed-seed samples: mean -1.26 and
       -1.93 nA, sigma 3.20 and 3.43 nA at tt and ff_hot, with 11 and 15 samples beyond the
       3 nA floor of the residual limit. The keep-alive sink less its copy spread by 2.30
       and 2.64 nA, x1 over the diode by 2.41 and 3.06 nA, and the memory and return by
       1.72 and 1.58 nA with a mean of -1.23 and -2.03 nA.
     - high
     - Keep-alive at 75 nA on sink and copy units of 75 um2 (w=3.75 l=20), which cut the
       keep-alive term to 0.97 and 1.05 nA. The memory's switch at 0.92 um against its
       0.42 um dummy, and its capacitor plate over the swinging tracks, cut the hold step at
       150 nA and ff_hot from 1.26 to 0.93 nA. Row residual_spread_150n, open: x1 against
       its diode and the memory's over-subtraction remain.
     - ``signoff sim signoff/heskim.toml sigma --corner tt,ff_hot --samples 30 --at
       background=150n`` before (commit e5d7147) and on the circuit of commit 1475663:
       sigma 1.54 and 1.60 nA, mean -1.72 and -2.75 nA, three-sigma range -6.33 to +2.90
       and -7.57 to +2.06 nA. In the CI run of commit 9f4f7cc, whose devices draw other
       samples: -7.10 to +4.83 and -8.15 to +3.88 nA (sigma about 2.0 nA, mean -1.1 and
       -2.1 nA), residual sigma at 500 nA 0.63 % (fs_cold), nonlinearity 0.196 %
       (ss_cold), residual_150n 0.67.
   * - N20
     - The bias reference set the sampled noise, 1.20 of 1.62 mV at ff_hot. Giving each
       block its own bias instance showed that 1.10 mV came through PB into the follower
       of cmi_mirror, whose gate-drive loop passes fast changes of its bias current into
       the unit gates.
     - high
     - cmi_mirror takes PBF, PB through 250 kOhm and 7 pF returned to VDD (cell
       bias_filter), with a start-up clamp that brings PBF down after enable.
     - Sampled bias share at ff_hot 0.34 mV, noise row 1.22 mV (``sim noise`` on commit
       e9561e4); 0.27 mV and 1.13 mV with the bias core decoupled (CI run of commit
       9f4f7cc). Start-up row, which times PBF: 6.06 us at ss_cold against 10 us (same run).
       A line of sixteen channels adds about 1 pF of follower gates to PBF, so the time
       constant goes from 1.75 to about 2 us there.
   * - N21
     - The background's shot noise, which the memory samples and holds, was in no term: the
       detector source is noiseless while its 1 MOhm shunt is counted.
     - medium
     - The noise bench copies the noise current of a resistor of 2kT/(qI) onto DET and
       prints its share apart from the row, with the output noise with and without it.
     - Shot term 0.85 to 1.16 mV, output with it 1.15 to 1.62 mV (CI run of commit
       9f4f7cc). The datasheet gives both figures.
   * - N22
     - The datasheet gave OUT valid from h0 to the next h12, but SMP closes at h11 with
       RST closed, so OUT carries the reset level from h11.
     - medium
     - The datasheet and user guide give the window as h0 to h11.
     - Residual deck at 100 nA, tt, rerun with OUT saved (commit 56316e9): the sample was
       within 1 mV of its final value 0.2 us after h0 and OUT fell from 1.6729 to 1.6711 V
       at h11.
   * - N23
     - The FPN row's figure without suppression holds x1's mismatch (28.2 to 28.8 nA)
       besides the 24 nA of dark-current spread, so against the spread alone the reduction
       is lower.
     - medium
     - The model bench prints model.fpn_reduction_dark beside the row's figure, and the
       datasheet gives both.
     - ``sim model`` at the five corners (commit cd01af7): 5.99 (ff_hot) to 7.66 against
       the dark spread alone, 7.15 to 8.99 in the row.
   * - N24
     - cmi_mirror was drawn as one row in which the diode sat one pitch off the x5 centroid,
       so a linear gradient entered x5 over the diode, the ratio that the memory stores.
     - low
     - Each unit is two series halves in two rows of seven, the upper row reversed, so the
       diode, x1 and x5 share one centroid (2463 um2).
     - ``signoff run signoff/heskim_core.toml`` on commits dcb4491 and 1475663: SIGNOFF
       PASS, zero DRC errors in KLayout and Magic, LVS match, x5 ratio within 0.0001 %,
       both faults caught. Nonlinearity at tt 0.076 % against 0.029 %.
   * - N25
     - The loop rows run with the keep-alive on, about 110 nA in MIN at their 20 nA point.
       The least MIN current of a frame, 38 nA in memorise at 100 nA of background, had no
       row.
     - low
     - Row phase_margin_memorise: keep-alive off and 45 nA on DET, which leaves 33 to 38 nA
       in MIN.
     - ``sim loop --at iin=45n --at keepalive=0`` at the five corners (commit fbe0488):
       73.4 (ff_hot) to 81.7 degrees with the detector, 99.7 to 103.1 with TEST.
   * - N26
     - The design review and the datasheet said that every row is met, which stops being
       true once the noise bench reads each corner's capacitors and the new rows run.
     - low
     - README, datasheet and user guide name every open row with its figure, as
       signoff/pending does.
     - The CI run named in the README.
   * - N27
     - The model's residual is closed by two leftover terms of a run that is nearly the
       whole channel (memory_rest and input_settling), so a term that the blocks do not
       predict still shows as agreement.
     - high
     - Open. The model is to predict from block benches alone.
     - Listed in signoff/pending as model_from_blocks.
   * - N28
     - ``make frame``, the README's first command, failed in a fresh clone, because the
       frame bench simulates the drawn core and the target built only the sequencer.
     - medium
     - The frame target draws the core first.
     - In a fresh clone of commit 2241353 ``make frame`` ran (error_pct 0.014 to 0.969 %),
       and crossings, sequencer-bench, flow and pytest ran too.
   * - N29
     - 10 mV of ripple on VDD moved a frame's reading by 8.9 mV at 1 MHz at tt (commit
       56316e9), and 13.9 mV once PBF was filtered, because above the gate-drive loop's
       band the unit gates of cmi_mirror stayed put against VSS while VDD moved, and x5
       carried the ripple five times over into the memory.
     - high
     - The pole capacitor on ND returns to VDD, the skim's output device is 8 um wide
       instead of 80 um, the detector switch's gate is held on VSS by an RC in detector
       mode, and the bias core's gate lines are decoupled to their rails with 1 pF each.
       Open: the rest enters through the gate drive of cmi_mirror, where x5 carries about
       seven times MIN's ripple, and at XIN from the 1:5 output unit (design notes).
     - Row supply_rejection at 100 kHz and 800 kHz, tt and ff_hot, pending: 6.35 and
       7.73 mV at 800 kHz with the ND capacitor moved (``sim supply`` on commit 5b05889),
       2.64 and 3.42 mV after the other three changes, and 0.70 and 0.78 mV at 100 kHz
       (CI run of commit 9f4f7cc).
   * - N30
     - With EN high while VDD ramped, the bias core stayed off at tt, ff_hot and sf_cold.
     - high
     - Sense capacitor to VSS; kick disabled from EN5 alone.
     - Start-up rows for four orders: 4.35 us worst (CI run of commit dc6ac43).
   * - N31
     - Residual missed at slow transistors, 4.5 V and 70 C: the memory trailed x5 at h9.
     - medium
     - 75 nA trickle; the model's memorise block runs the integrator.
     - Row residual_slow_hot: 0.45 to 0.57 (CI run of commit 63ca685).
   * - N32
     - The nonlinearity row named no background, and its 100 ns step leaves it unconverged;
       the TEST-mode memory error read as the residual.
     - low
     - Condition names 500 nA; TEST procedure says what the reading holds.
     - Datasheet and user guide.
