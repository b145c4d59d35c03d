heskim design notes
===================

Each note is a failure met while the first cut was built, with its cause and its fix.
Runs written as ``sim BENCH CORNER`` are ``signoff sim signoff/heskim.toml BENCH --corner
CORNER`` at the state that the note describes.

Sequencer counted two edges for each clock edge
-----------------------------------------------

The first channel frame was 8 us long instead of 16 us. The adc_bridge in front of the
cosimulated sequencer had separate low and high thresholds, so a clock edge passed through
an unknown state, and Icarus takes both 0 to x and x to 1 as rising edges. The bridge now
has one threshold at half of VDDD.

A DC sweep cannot run before the transient
------------------------------------------

The frame benches first found VSKIM by a DC sweep of a replica skim. The transient that
followed failed with "This VVP simulation has already run and can not be reused": d_cosim
runs Icarus once in a process, so every analysis after the first sees no logic. A servo
that found the gate voltage at the operating point was tried next. With its gate free to go
above VDD, the kit's drain leakage offered a second operating point, and once clamped, the
integrator wound up. The benches now use a diode-connected replica skim carrying the target
current (benches/skim_setting.inc). At tt it lands within 1.5 mV of the swept gate voltage
that gives the target into 0.6 V.

The start-up row read 25 to 35 us
---------------------------------

The first start-up bench read the bias through unit devices hung on NB and PB. After a
``uic`` start, these probe devices drifted for tens of microseconds although the bias core
had settled in about 1 us. The bench now reads the core current as the drop on the core
resistor, which settles 0.8 to 1.1 us after EN at every corner (``sim startup``). While
this was traced, the follower load of the integrator was found to put 7 pF on PB as 180
unit devices. It is now one short device of the same W/L.

Held nodes in the first noise bench
-----------------------------------

The first noise estimate biased the held memory gate and the hold node through 1 TOhm.
Switch leakage through that resistor moved the nodes by volts, and the follower gain came
out at 0.33, which the post-processing refused. Held nodes are now tied directly to their
levels. Above about 250 MHz the kit's negative noise of the fully-on MEM switch made the
memorise spectrum negative, so the noise sweeps stop at 100 MHz, well above the memory
loop's 1 MHz band.

Residual background above its limit
-----------------------------------

The residual row was missed at tt on the first assembly: 5.7, 7.7, 11.5 and 15.0 nA at
100 nA, 200 nA, 500 nA and 1 uA (ratios up to 1.93, ``sim residual tt``). Three attempts
were made, each kept in the design.

Attempt 1, amplifier lead compensation. XIN was still 49 mV high at h12 on 1 uA, because
the amplifier had 290 kHz of unity gain and NG must move about 140 mV when the 1:5 return
switches in. The compensation became 0.5 pF with a 1 MOhm zero resistor, which raised the
crossover at 20 nA from 132 to 200 kHz and the margin from 57 to 69 degrees at tt (``sim loop
tt``). XIN at h12 fell to 38 mV (``sim residual tt``). Result, ``sim residual tt``: 1.95, 5.84, 12.5 and 18.6 nA, so the row
was still missed at 200 nA and 500 nA. The rest came from the cmi_mirror gate line: after
the step at h10 the input current alone had to lift 0.45 pF by 0.46 V, and x1 carried the
difference into VINT.

Attempt 2, follower gate drive in cmi_mirror. The unit gates are driven by a PMOS follower
from ND, as the second review suggested. Result, ``sim residual tt``: 2.80, 0.54 and
-1.10 nA at 100 nA to 500 nA, but 32 nA at 1 uA. At 1 uA, frame 0 memorised while XIN was
still falling from its power-up level, the next integration over-subtracted beyond the
keep-alive, MIN was cut off and NG went to ground, and the recovery used up most of the next
memorise window.

Attempt 3, a floor on NG. A follower in cmi_amplifier holds NG above about 0.8 V, so MIN
comes back quickly after an over-subtraction. Result: tt 1.77, 0.54, -1.05 and -7.89 nA
(all met), ss_cold at 100 nA from 36.6 to 1.97 nA. At 1 uA on ss_cold and fs_cold the
channel still locks into over-subtraction from frame to frame: ratio 1.85 and 1.80, with
XIN ending integration at 0.76 and 0.74 V. The row stays open with that figure.

Noise estimate above its limit
------------------------------

The noise bench estimates 3.8 to 5.0 mV against 1.5 mV (``sim noise`` at all corners). The sampled term dominates: during
memorise the amplifier's input noise appears on XIN, drives current through the detector
capacitance and MIN, and reaches the memory five times larger through x5. The memory loop
passes it over about 1 MHz (6.4 uS on 1 pF). Noise slower than the frame is common to the
sample and the integration, and the estimate removes it with a first-order high-pass at
24 kHz; that changed the result by under 1 %. No design attempt has been made yet.

Linearity at ff_hot on 4.5 V
----------------------------

The linearity row is missed only at ff_hot on 4.5 V (1.15 % of full scale). Frame 2, the
zero-signal frame and the first one read, sits 24 mV below the line through the others. A
scratch run with the steps one frame later gave 0.12 %, so start-up settling, not the
signal path, sets this figure.

Kit device effects
------------------

A pfet_g5v0d10v5 of w=2 l=2 with more than about 1.5 V from drain to body draws tens of nA
into its drain. A 25 nA unit read through such a cascode gave 117 nA with the drain at
0.5 V on 5 V (scratch run), so no PMOS cascode of that size carries a large drop here. 5 V cascodes with 3 V or more across them showed up to
0.8 % of impact-ionization current in scratch runs of the cells alone. memory and mirror_1to5 carry a second, small cascode on a
fixed level to split the drop.

Memory cascode bias settled 55 us after enable
----------------------------------------------

From a zero state the memory's cascode bias VC reached its final 1.69 V only about 55 us
after EN at tt (0.11 V at 10 us, 0.85 V at 28 us, in a rerun of the start-up deck with VC
and VS saved). One 25 nA unit charged about 0.7 pF: the two 100 um2 MIM bypasses and the
gates of xcas and xbupper. Frame 1 then memorised with the memory drain near 0 V.

A first fix mirrored the unit eight times into the stack through long devices. It ran at
52 nA instead of 200 nA, because a w=1 diode has a narrow-width threshold shift, and P1 then
carried eight long gates on 25 nA, so VC still took 11.6 us. The generator now takes 100 nA
from four unit sinks into a short diode, mirrors it four times to 400 nA, and the stack
devices are scaled to 16 times the W/L they had, so VC and VS stay near their old levels
with little gate on VC. The start-up deck gives VC within 2 % about 3 us after EN at tt,
4 us at sf_cold and 6 us at ss_cold. The memory bench (``sim memory`` at 150 nA and
2.5 uA, five corners) gives a held error of -0.35 to +0.16 % and 185 to 280 mV across the
cascode at 150 nA, against 170 to 181 mV before.

Bias sweep fell back on gmin stepping
-------------------------------------

The bias row's DC sweep took about 6 minutes of CPU a corner. Under the compatibility mode
that signoff sets for ngspice (ngbehavior=hsa), every point of the sweep needed dynamic gmin
stepping, while the same deck without that setting needed it at 6 of 151 points. More
Newton iterations (itl2 of 400 and 2000), a smaller gmin, and closing MEM and SMP in the
static state changed nothing. A slow 200 us ramp in a transient is no substitute, because
the loop lags by 2 mV at zero detector current, where MIN carries only the keep-alive. The
sweep now steps 50 nA. The 10 nA sweep had its extremes at its two ends at every corner,
and the 50 nA sweep gives the same figures (1.1984 to 1.2433 mV, ``sim bias`` at the five
corners) in 71 s of CPU a corner.

Gate-drive loop of cmi_mirror short of 55 degrees
-------------------------------------------------

The mirror loop bench, opened at SENSE, gave 54.0, 52.3 and 51.2 degrees at 1.55 uA at tt,
ff_hot and sf_cold on the drawn cell with its 0.13 pF pole capacitor (``sim mirror_loop``).
Doubling that capacitor gave 56.9 to 60.4 degrees, but it halved the loop's crossover at
20 nA, and the residual at 100 nA went from 0.17 to 1.23 of its limit at tt (schematic, the
same amplifier). A probe of frame 2 showed why: at the end of memorise MIN carried 45.2 nA
while the diode side of the mirror still carried 43.1 nA and the memory 196 nA, so the
memory stored 10 nA too little and the return fell 5 nA short.

The second pole is the gate line behind the follower, so the follower now runs at 2 uA
(the pull-up at l=1 instead of l=2, the shift resistor halved to keep 0.3 V) on a device of
twice the width, and the pole capacitor is 0.17 pF. A 3 uA follower was tried first and
failed at 4.5 V: at sf_cold its 1.32 V of gate-source voltage left ND at 0.49 V, MIN went
into triode and the loop carried 1426 of 1550 nA. The drawn cell now gives 56.0 to 59.0
degrees at 1.55 uA and 77.6 to 78.6 degrees at 20 nA at the five corners
(``sim mirror_loop``).

Return output still falling at the end of memorise
--------------------------------------------------

With the new amplifier the residual at 100 nA on ss_cold was 1.13 of its limit, with
frames 2 and 3 in agreement, so the error was systematic. When SUB opens at h0 the 1:5
mirror's diode loses the memory current, and its gate rises on the 25 nA trickle alone with
a time constant near 1.3 us. The return into XIN read 10.0, 7.1, 6.0 and 5.8 nA at 1.5,
2.5, 3.5 and 3.95 us into memorise against a final 5 nA (tt, frame 2), so MIN and the memory
followed a moving target. The trickle is now 50 nA. The memory then stores five times the
remainder less 50 nA, which is 200 nA at a 100 nA background and inside its range. The
residual at 100 nA became 0.85 of its limit on ss_cold and 0.32 at tt (``sim residual`` on
the drawn core).

Benches probed devices inside the drawn cells
---------------------------------------------

Once the core ran on its extracted netlists, the residual, recovery, mirror loop and noise
benches stopped with "no such device", because Magic numbers the devices of a drawn cell
afresh. The gain check of the residual and recovery benches now takes the capacitance from
the kit's capacitors on VINT and the hold node (read as [c] of their model), plus 52 fF of
wiring and junctions, which is the 3.352 pF measured from the x1 charge at tt less the
3.300 pF of the capacitors. The mirror loop bench reads its current on MIN, and the noise
bench finds the memory's transconductance from a second operating point with 1 nA more
detector current (6.34 uS at tt, against 6.42 uS read from the device on the schematic).

The skim replica cannot start from zero
---------------------------------------

The frame benches had to start from a zero state, but with ``uic`` the replica that sets
VSKIM had reached only 0.16 V of its 1.27 V after 12 us at 25 nA, because its drain current
follows the gate with a 50 kHz pole (0.148 uS at 25 nA). A boosted diode and an ideal gate
servo both rang for microseconds, and an operating point before the transient ends the
cosimulation. The channel's supplies and the detector current now rise from 0 V in 1 ns
at the start of the transient, so the transient's own operating point is the channel's zero
state, while the replica runs from a supply of its own that is already up.

Frame timing check and gain check
---------------------------------

The first-frame timing check only echoed a message. It turned out that signoff already
voided such a run, because it takes any log line that begins with "Error" as an ngspice
error, so the check is now a measure inside a window from 8.95 to 9.05 us that other
figures rest on. The residual bench's calibration gain was unchecked, and a zero-state run
printed 3.52 MV/A where about 2.9 MV/A was expected. The bench now voids a run whose gain is
more than 5 % off the gain from the capacitors and the follower, or whose frames 2 and 3
differ by more than the residual limit. A negative calibrated gain had hidden such a
difference in a first version.

Linear range read from a ramp
-----------------------------

The first range bench read 0 V. On a ramp the follower trails VINT by 40 to 75 ns, which
reads as a 10 mV offset against an end-point line, above the 6 mV that 0.3 % of 2 V allows.
A held sample never sees this lag. The bench now extrapolates the early ramp back to the
reset level and leaves out the first 0.5 us.

Layout
------

Tap strips that crossed put contacts closer than 0.19 um, and strips that butted left li
and met1 gaps of 0.12 and 0.055 um, so the strips now butt end to end with li and met1 run
0.3 um past the ends. A drain bar in mirror_1to5 that stopped one cascode short gave LVS an
extra net. Magic measures a folded resistor by its own rule, so the first fold of the
400 um resistor read 390.6 um, and each straight segment is now (L - 0.16 - 0.14 (n - 1)) / n,
which gives 399.99 um. The first extracted memory held 7.2 % too much current at tt. Met1
stubs from the switches ran beside the hold node and coupled 3.5 fF from M, 5.2 fF from VC
and 8.7 fF from each of MEM5 and MEMB5, and M rises 2.76 V when SUB closes. The hold node is
now joined on a short bar under the switch, with the 1 pF capacitor stacked beside the
memory transistor, which cut the coupling from M to 0.28 fF and the held error to -0.18,
-0.16 and +0.09 % at tt, ss_cold and ff_hot.

Nonlinearity at ss_cold
-----------------------

The nonlinearity row was missed at ss_cold, 0.339 % of full scale against 0.3 %, and met at
the other corners with 0.16 to 0.25 % (``signoff run`` on commit 21006ed). At ss_cold the
first 100 nA of signal read 257.9 mV and every later 100 nA step 263.4 to 263.5 mV, and tt
and ff_hot showed the same pattern with 4.2 and 3.9 mV. A probe of frames 2, 3 and 4 (0, 0
and 100 nA of signal in the frame before) read the same memorise at h9 in each, MIN at
242.2, 242.2 and 242.1 nA and the memory gate within 0.1 mV, so the memorise does not carry
the error.

Attempt 1. A faster mirror loop (the 0.13 pF pole capacitor of the first cut instead of
0.17 pF) gave 0.279 % at ss_cold and 0.202 % at tt, and still 57.7 degrees in the gate-drive
loop, but the residual at 150 nA went to 1.60 of its limit at ff_hot and 1.05 at tt
(``sim residual`` on the drawn core), so it was taken back.

Attempt 2, the cause and the fix. The linearity deck at ss_cold was rerun with the
currents of MIN, the x1 unit and both keep-alive sinks saved (commit 57167a9). The error
sits in the frame with no signal, not in the signal frames. There MIN falls at h10 from
the memorise level (242 nA) to the keep-alive level (39 nA), and at h12 MIN still carried
56 nA and the x1 output 86 nA, because the mirror's gate line is slow at 40 nA. Over the
10 us of integration x1 less the keep-alive copy averaged 1.59 nA more than its final
value, 4.8 mV on the output. In the frames with 100 to 500 nA of signal the same average
was within 0.1 to 0.4 nA of the final value. The keep-alive is now four units, 100 nA, so
the mirror ends at about 140 nA in the frame with no signal and settles faster there, and
its copy on VINT is four units too. The row is met: 0.116 % at ss_cold and 0.029 to 0.116 %
at the five corners (``signoff sim signoff/heskim.toml linearity`` on commit ba6b0ac). The
cost is mismatch: the residual sigma at 500 nA rose from 0.59 to 0.66 % to 0.74 to 0.80 %
(30 samples at each of fs_cold, ff_hot, tt, ss_cold and sf_cold, ``signoff sim
signoff/heskim.toml sigma --samples 30`` on commit ba6b0ac), because the sink and its copy
and the x1 unit carry twice the current. A 75 nA keep-alive gave 0.188 % at ss_cold and
0.869 % of sigma at fs_cold (30 samples, whose draws differ from the 100 nA run's because
the netlist has fewer devices), so it gains no margin on sigma and was not taken. The noise
row moved from 1.465 to 1.473 mV at ff_hot, and the start-up row from 5.85 to 6.50 us at
ss_cold, where the amplifier's FLOOR node is the slowest (``signoff sim
signoff/heskim.toml startup``); that shift was not traced further.

Memory drain floating before MEM closed
---------------------------------------

With the keep-alive at 100 nA the 100 nA point of the residual row went to 1.13 of its
limit at ff_hot and 1.03 at ss_cold once the sample pedestal below was removed. The
residual deck at ff_hot and 100 nA, rerun with the currents of MIN, x5, the memory
transistor and the 1:5 output saved (commit ba6b0ac with DUMP still falling at h0), showed
the cause. DUMP fell at h0 (change A2), so from
h0 to h1 x5 fed the memory drain with MEM still open. x5 then carries five times MIN's
integration current, not the memorised one, so it exceeded the held current (243 against
175 nA at h0.2) and drove the drain towards VDD. When MEM closed at h1 the drain's charge
kicked the hold node up by 207 mV (841 to 1049 mV) and the memory carried 886 nA. Its
recovery used most of the 4 us window: at h9 x5 was 5.3 % below five times MIN and the
memory 22.8 nA below x5, 4.6 nA of under-subtraction at the input. At ss_cold the kick was
80 mV (968 to 1049 mV) and the memory 13 nA behind x5 at h9. A2's reasoning, that the
memory still holds last frame's current at h0 and x5 equals it then, does not hold: x5
follows MIN, which carries the keep-alive and the signal at h0.

DUMP now falls at h1 with MEM, so x5 stays on the dump while the drain is open. The
residual at 100 nA is 0.08 to 0.41 of its limit at the five corners and the 150 nA point
0.02 to 0.61 (``signoff sim signoff/heskim.toml residual --at background=100n,150n`` on
commit ba6b0ac). The memory bench's deck at tt, rerun with either DUMP timing
(commit ba6b0ac), reads the same held current within 0.05 %, because its x5 is an ideal
source equal to the stored current. The sequencer's testbench expects DUMP high at h0 and no longer checks
an order inside the h1 step, where MEM and DUMP change on one edge.

Sample pedestal
---------------

At ff_hot and 150 nA the output read 12.72 mV below its reset level where the integrated
current accounted for 8.4 mV (residual deck rerun with VINT, the hold node and OUT saved,
commit 57167a9 with the 100 nA keep-alive). The rest was the sample switch: when SMP opened at h0 the hold
node fell 4.4 mV (591.57 to 587.2 mV) while VINT was still. A minimum nfet at VINT near
0.6 V holds about 2.6 fC of channel charge, and half of it on 300 fF is 4.4 mV; the pfet is
off there. Half-size dummies on the hold node driven by SMPB5 and SMP5 read -5.3 mV with a
switch of twice the width, because a dummy turned on while the switch still conducted and
took part of its charge from VINT. With the dummies switched by two local inverters on SMP5,
a few ns after the switch, the step is -0.003 mV (the same deck on commit ba6b0ac). The pedestal had offset the memorise error
at 100 nA by about 1.3 nA, which is why that point rose when it went; the DUMP change above
removes that error at its cause.

Residual across the background range
------------------------------------

The residual row names four backgrounds, so the range between them was swept at eight
backgrounds on the drawn core. The first sweep (commit 21006ed) found 150 nA the worst
point, missed at ff_hot (1.54 of the limit) and fs_cold (1.27), with 0.94 at tt, from an
over-subtraction of 2 to 5 nA, and the project holds that point in a row of its own. Two
attempts did not close it: a 25 nA trickle gave 1.12 at ff_hot but 1.13 at ss_cold and
100 nA, and the faster mirror loop of the nonlinearity note gave 1.60. A probe of the
150 nA frame at ff_hot split the over-subtraction into the x5 ratio (+0.7 nA, x5 1.1 %
above five times MIN with its drain near 0.9 V), the memory's hold step (+1.3 nA: 1.1 mV
of switch charge at MEM opening and 1.0 mV coupled from the drain when SUB closes), the 1:5
ratio (+0.4 nA), the trickle's share (-0.5 nA) and the sample pedestal (-4.4 mV on the
output, about 1.3 nA in the row's units). The third attempt removed the pedestal and the
floating drain, and the sweep was run again (``signoff sim signoff/heskim.toml residual
--corner tt,ss_cold,ff_hot --at background=100n,150n,200n,300n,400n,500n,700n,1u`` on
commit ba6b0ac). The table gives frame 2's residual in nA and its ratio to the limit. Every
point is met, frame 1 is the last invalid frame at each, and the worst point is still
150 nA, 0.61 at ff_hot.

.. list-table::
   :header-rows: 1

   * - Background
     - tt (nA)
     - tt (ratio)
     - ss_cold (nA)
     - ss_cold (ratio)
     - ff_hot (nA)
     - ff_hot (ratio)

   * - 100 nA
     - +0.75
     - 0.25
     - +1.22
     - 0.41
     - +0.77
     - 0.26

   * - 150 nA
     - -1.14
     - 0.38
     - -0.05
     - 0.02
     - -1.83
     - 0.61

   * - 200 nA
     - -1.47
     - 0.37
     - -0.44
     - 0.11
     - -1.83
     - 0.46

   * - 300 nA
     - -1.71
     - 0.28
     - -0.73
     - 0.12
     - -1.87
     - 0.31

   * - 400 nA
     - -2.00
     - 0.25
     - -0.98
     - 0.12
     - -2.15
     - 0.27

   * - 500 nA
     - -2.28
     - 0.23
     - -1.22
     - 0.12
     - -2.44
     - 0.24

   * - 700 nA
     - -2.79
     - 0.20
     - -1.69
     - 0.12
     - -2.90
     - 0.21

   * - 1 uA
     - -3.43
     - 0.17
     - -2.27
     - 0.11
     - -3.55
     - 0.18

The over-subtraction that is left grows from about 1 nA at 150 nA to 3.5 nA at 1 uA, the
x5 ratio, the memory's hold step and the 1:5 ratio together, about 0.3 % of the current
that the memory stores.

Corner crossings
----------------

Each block's shortest bench was run once at the crossings that the specification's ranges
allow (``make crossings``, commit 21006ed with the start-up bench split, schematic cells):
slow and cold at 4.5 V, fast and hot at 4.5 V, slow and cold with the passives low, and
fast and hot with the passives high. No block stopped working and no row was missed there.

.. list-table::
   :header-rows: 1

   * - Bench
     - slow, cold
     - fast, hot, 4.5 V
     - slow, cold, passives low
     - fast, hot, passives high
   * - startup, bias nodes (us)
     - 5.86
     - 3.07
     - 5.16
     - 1.91
   * - startup, gate lines (us)
     - 12.4
     - 9.8
     - 10.7
     - 9.5
   * - range (V)
     - 2.63
     - 2.75
     - 2.62
     - 2.90
   * - loop, worst (degrees)
     - 79.3
     - 80.1
     - 73.8
     - 84.9
   * - mirror_loop at 1.55 uA (degrees)
     - 59.6
     - 61.4
     - 58.0
     - 63.5
   * - memory held error at 150 nA and 2.5 uA (%)
     - -0.10, +0.04
     - +0.15, +0.03
     - -0.15, +0.04
     - +0.23, +0.08
   * - shifter delay (ns)
     - 0.47 to 1.85
     - 0.36 to 1.52
     - 0.47 to 1.85
     - 0.25 to 1.20

The bias bench is left out of ``make crossings`` because of its DC sweep, and the whole-frame
benches were not run at the crossings.

Residual model
--------------

The first model of the residual was built from settled blocks only, and it read the
100 nA point about 1 nA low at tt, against an agreement limit of 0.5 nA. A probe of frame 2
at tt and 100 nA (schematic, device currents saved) showed why. When SUB and KA open at
h0 the 1:5 output decays from 48 to 10 nA over about 2 us, and the input loop at 40 nA
follows slowly. x5 read 162 nA 2 us into memorise, 201 nA at h9 and 204 nA 0.5 us later,
and the memory carried 194.8 nA at h9, 6.7 nA behind x5. The memory held 195.4 nA where
about 201 nA was settled, which is +1.16 nA of residual. The model now takes the memory's
gate voltages, its held current and x1 from a memorise block: the input stage, memory and
return mirror through frames 0 to 2 on the frame timing, with the skim as an ideal current
and VINT held at 0.6 V. The settled blocks give the ratios, the keep-alive sink and copy,
the 1:5 return with its trickle, and the memory's gate voltage and transconductance, and
each term of the model is the gate step or the current that it names.

The block's currents are read at zero-volt sources. Under the trapezoidal rule their
branch currents alternated by microamps from one time step to the next, so the block reads
averages over integration and gate voltages, never a current at one instant. Gear
integration moved the held current by 0.67 nA of 198 nA, so the block keeps the channel's
trapezoidal rule.

The 16 pixels were first one wrapper each, holding every static block on its own bias
cell. Their operating points took 62 s of CPU, and 93 s with a shared bias, against 0.4 to
2 s for each block alone in 16 copies. The bench now runs one deck for each block, and the
pixels share one bias cell, whose mismatch moves a sink and its copy, or the trickle in
memorise and in integration, together.

The planted fault of the model is in the keep-alive copy on VINT. A memory transistor drawn
short was considered first, but the memory stores its own current, so its length moves the
gm that turns the hold step into current, not the spread between pixels. cmi_mirror units
at a quarter of their length left x5 negative in the 40 nA operating point of the mirror
block, and units at l=10 or at w=0.75 l=10 gave an LVS mismatch in the layout generator,
whose gate via and drain tracks are placed for l=20. The copy units at w=0.5 l=2 keep the
W/L of the sink units at a sixteenth of their area. With that patch applied to a scratch
copy, the FPN reduction fell from 8.23 to 2.92 at tt and from 8.99 to 4.09 at ss_cold
(``sim model tt,ss_cold``).

The model against the transistors, ``sim model`` at the five corners on commit 37dc1bf
with the core extracted. The agreement is the worst over 100 nA, 200 nA, 500 nA and 1 uA,
and the CPU time is the bench's own figure cpu_s.

.. list-table::
   :header-rows: 1

   * - Corner
     - Agreement (worst at)
     - FPN reduction
     - FPN with suppression (nA)
     - CPU (s)
   * - tt
     - 0.563 (100 nA)
     - 8.23
     - 3.44
     - 125
   * - ss_cold
     - 0.094 (1 uA)
     - 8.99
     - 3.13
     - 126
   * - ff_hot
     - 0.236 (100 nA)
     - 7.15
     - 4.01
     - 128
   * - sf_cold
     - 0.125 (500 nA)
     - 8.45
     - 3.35
     - 122
   * - fs_cold
     - 0.213 (100 nA)
     - 7.83
     - 3.68
     - 123

The FPN without suppression is the spread of the channel's own output with the skim and
the memory off, x1 times the dark current and the keep-alive less the copy, 28.2 to 28.8 nA
at the five corners. It is larger than the 24 nA of the dark current alone, because x1's
mismatch against the diode side (1.9 % one sigma at tt) acts on the whole 400 nA. Against
24 nA the reduction would be 6.97, 7.66, 5.99, 7.17 and 6.53 at tt, ss_cold, ff_hot,
sf_cold and fs_cold, so at ff_hot the row rests on that choice. The model bench prints
that figure as model.fpn_reduction_dark, which no row holds, and gave the same five values
in ``sim model`` at each corner on commit cd01af7. The datasheet gives both.

At tt and 100 nA the model reads 0.47 nA and the channel 0.75 nA. The largest terms
there are the memorise settling (+2.08 nA), the switch charge at h9 (-0.81 nA), the drain
coupling at h10 (-0.37 nA) and the input loop's settling after h12 (-0.33 nA). At 1 uA the
switch charge (-2.52 nA) and the input settling (-0.91 nA) lead.

Model bench lost a parameter
----------------------------

After the sigma bench dropped its calibration frame, benches/residual.inc took the
parameter calibrated from the deck that includes it. The model bench builds its
whole-channel decks from residual.inc and did not set it, so ngspice stopped with
"Undefined parameter [calibrated]" and the bench printed no figure (``signoff sim
signoff/heskim.toml model --corner tt`` on commit ee45f69). Its channel decks now set
calibrated=1, and the same run printed an agreement of 0.561 and an FPN reduction of 8.23.


Frame bench needed the core drawn
---------------------------------

``make frame``, the first command of the README, failed in a fresh clone with "there is no
file build/gds/cmi_mirror.gds". Since the core cells carry their layouts, every channel
bench simulates their extracted netlists, and the frame target built only the sequencer.
It now draws the core first. In a fresh clone of commit f4716f3, ``make frame`` built the
sequencer and the layout and ran the frame (error_pct 0.011 to 0.961 %). The other targets
that simulate (datasheet-data, test) already drew the core, and crossings and its benches
need neither the layout nor the sequencer.

Frames and tolerances behind the CPU time
-----------------------------------------

CI must stay within 180 CPU-minutes. Each frame bench was run as it stood and cut short at
tt and ff_hot, to find frames and transient time that its figures do not use (``sim BENCH``
on commit f4716f3 against commit 34eb111). The frames of the frame, recovery and power
benches are cut as follows, and every other frame turned out to be needed.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cut
     - Figures at tt, before and after
     - Figures at ff_hot, before and after
   * - frame
     - twelve frames to ten: the second frame is read at 1 uA and 500 nA
     - error_pct 0.961, 0.011, 0.749 and 0.939, 0.007, 0.730
     - 0.809, 0.053, 0.625 and 0.824, 0.017, 0.649
   * - recovery
     - nine frames to eight: the step comes one frame earlier
     - every frame from the step within 0.03 nA, invalid_frames 1 and 1 both times
     - within 0.1 nA, invalid_frames 1 and 1 both times
   * - power
     - stops at 41.2 us, the end of its window, not 44 us
     - 69.79 uW both times
     -

In the twelve-frame run at tt, written out frame by frame, the first frame at 100 nA after
1 uA swung by +95 mV, so a first frame after a step cannot be read. The second frame read
2.9 mV under the third at 50 nA (from the zero state) and at 100 nA, and within 0.4 mV of it
at 1 uA and 500 nA, so the bench keeps three frames at the two low currents.

The residual bench keeps its calibration frame. Without it the gain comes from the
capacitors and a follower gain read in frame 0, as in the sigma bench, but at low
background frame 0 hardly moves the hold node (its swing is -27 mV at 100 nA), and the
follower gain read 1.45 at 100 nA, 0.969 at 150 nA and 0.981 at 200 nA against 0.995 at
500 nA and 1 uA (tt). Where frame 0 swings by hundreds of millivolts, the calibrated gain
was within 0.4 % of the expected one at tt and ff_hot. The model bench's whole-channel
decks run 100 nA and 200 nA too and keep theirs. The model's memorise block needs its
frame 2: at 100 nA the memory held 201.4 nA in frame 1 and 197.5 nA in frame 2, 0.8 nA
at XIN. The linearity bench's frame 1 at 500 nA reads 0.8 mV off frame 2 (residual bench,
-7.58 and -6.75 mV), about 0.05 % of full scale, and test_mode's frames follow the tester
procedure.

The transient's print step does not set the time step. In a residual run at 100 nA the
step of 1 us gave 6434 time points against 6719 at 100 ns, 4 % fewer. About 78 % of the
points lie within 30 ns after a clock edge, and a half clock without an event still costs
about 20 points. ngspice lowers trtol from 7 to 1 in any deck with XSPICE devices, here
the bridges and d_cosim of the sequencer, and ``set xtrtol=7`` keeps it at 7. That run
then took 4524 time points and 15.6 s of CPU against 21.9 s. With xtrtol at 7 the figures
moved as in this table (commit 34eb111 without and with the setting, signoff sim on the
same benches; sigma from four samples).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, trtol 1 and 7
     - ff_hot, trtol 1 and 7
   * - residual.residual_ratio, frames 2 and 3, worst of 100 nA to 1 uA
     - 0.380, 0.380 and 0.389, 0.409 (150 nA)
     - 0.622, 0.610 and 0.606, 0.586 (150 nA)
   * - residual.residual_ratio, largest change at one background
     - 0.030 (150 nA, frame 3)
     - 0.025 (150 nA, frame 3)
   * - model.agreement_ratio
     - 0.561 and 0.561
     - 0.226 and 0.304
   * - model transistor residual, largest change
     - 0.21 nA (1 uA)
     - 0.17 nA (1 uA)
   * - sigma.residual_pct, largest change of a sample
     - 0.022 %
     - 0.018 %
   * - frame.error_pct, worst
     - 0.939 and 0.969
     - 0.824 and 0.801
   * - linearity.nonlinearity_pct
     - 0.074 and 0.063
     - 0.029 and 0.029
   * - recovery.residual_ratio, largest change
     - 0.013
     - 0.008
   * - test_mode.error_difference_ratio
     - 0.387 and 0.395
     - 0.446 and 0.439

Every change is under a tenth of its limit, so the project's settings now keep trtol
at 7. The CPU time of each bench before and after is in the user guide.


Noise bench converted with nominal capacitors
---------------------------------------------

The noise bench turned the held current into volts with 3.3 pF, 0.3 pF and 1 pF typed in,
so at ff_hot, where the kit's MIM is about 12 % low, it printed 1.47 mV against the 1.5 mV
limit. The bench now reads the four Cint capacitors and the hold capacitor as [c] of their
model at the run's corner. The memory's drawn cell renumbers its devices on extraction, so
the bench carries one kit capacitor of the memory's drawn size (22.4 um square) and reads
that. Wiring is left out, which makes every term slightly larger. On the circuit of commit
56316e9 (``sim noise`` at the five corners, with the bench of commit b295574) the row then
read 1.283, 0.995, 1.674, 1.178 and 1.372 mV at tt, ss_cold, ff_hot, sf_cold and fs_cold,
so it was missed at ff_hot. The capacitances printed at ff_hot were 2.903 pF on VINT and
0.898 pF for the memory.

Bias noise through the cmi_mirror follower
------------------------------------------

At ff_hot the bias block made 1.20 of the 1.62 mV of sampled noise (run above). A scratch
copy of that deck gave each block its own bias instance, which showed the path: 1.10 mV came
through the PB input of cmi_mirror, 0.12 mV through the amplifier, 0.03 mV through the 1:5
trickle and nothing through the input stage (nominal capacitors, same spectra). PB sets the
current of the PMOS follower that drives the unit gates of cmi_mirror. The gate-drive loop
corrects slow changes of that current, so the bias noise at the memory gate rises with
frequency (3 nV/rtHz at 1 kHz, 300 nV/rtHz at 316 kHz) and half of its variance lies above
700 kHz, inside the memory's band.

cmi_mirror now takes PBF, PB behind a low-pass in a cell of its own (bias_filter): 250 kOhm
of res_high_po and 7 pF of MIM returned to VDD, so the follower's source-gate voltage stays
put while the supply moves. At a fixed time constant a smaller resistor on a larger capacitor
is quieter. PB carries only 1 uA, which needs about 10 us to bring 7 pF down from VDD after
enable. A clamp takes that charge to VSS while PBF sits above the level of PB. Its gate
follows a small copy of PB that the filter does not load, one diode lower, and that diode has
its own well, so the clamp's body effect leaves it off once PBF has arrived. A clamp that
still conducts passes the unfiltered copy onto PBF. Attempts, each with ``sim noise ff_hot``
and ``sim startup`` at tt and ss_cold on the working tree between commits b295574 and
8c57e3c:

.. list-table::
   :header-rows: 1

   * - Filter
     - noise at ff_hot (mV)
     - PBF settled, tt and ss_cold (us)
   * - 200 kOhm, 6 pF, no clamp
     - 1.239
     - 8.7 and 13.2, missed
   * - 400 kOhm, 3 pF, no clamp
     - 1.265
     - 6.3 and 9.5 (amplifier floor 10.6), missed
   * - 600 kOhm, 2 pF, no clamp
     - 1.282
     - 5.9 and 8.5 (9.3)
   * - 200 kOhm, 6 pF, clamp referred to PB itself
     - 1.250
     - 6.4 and 10.1, missed, because the resistor held PB up
   * - 200 kOhm, 6 pF, clamp on a copy of PB, diode in the common well
     - 1.263
     - 3.7 and 4.8, but the clamp still conducted and passed 0.21 mV of bias noise
   * - 200 kOhm, 6 pF, clamp on a copy, diode in its own well
     - 1.240
     - 4.1 and 6.3
   * - 300 kOhm, 8 pF, same clamp
     - 1.203
     - 7.1 and 10.2, missed
   * - 300 kOhm, 8 pF, clamp diode 2 um wide, so the clamp works closer to PB
     - 1.205
     - 6.5 and 9.6, too close to the row
   * - 250 kOhm, 7 pF, clamp diode 10 um wide (taken)
     - 1.216
     - 5.5 and 8.1

With the filter taken (commit 8c57e3c, ``sim noise`` at the five corners) the row reads
0.989, 0.809, 1.216, 0.991 and 1.017 mV, and the bias block's share at ff_hot fell from 1.20
to 0.34 mV. ff_hot stays 16 uV above the 1.2 mV that was aimed at. What remains is spread
over every block of the input path (ff_hot, mV):

.. list-table::
   :header-rows: 1

   * - amplifier
     - skim
     - mirror
     - shunt
     - MIN
     - bias
     - memory
     - memory kT/C
     - return
   * - 0.60
     - 0.45
     - 0.42
     - 0.38
     - 0.36
     - 0.34
     - 0.30
     - 0.28
     - 0.13

The memorise path was not band-limited further. The memory's own pole (gm over its 1 pF,
about 0.9 MHz at 500 nA) sets the band, and a larger capacitance on the memory gate or on
X5 would slow the first frames at 100 nA, which already need two frames to settle.

Start-up after the filter (``sim startup`` at the five corners, commit 8c57e3c): 5.46,
8.25, 3.49, 6.37 and 5.18 us at tt, ss_cold, ff_hot, sf_cold and fs_cold, against 3.59 and
6.50 us at tt and ss_cold before. At ss_cold PBF settles at 8.15 us and the amplifier's
FLOOR at 8.25 us, because PB itself now needs 4.1 us while the filter draws on it. A line of
16 channels adds 16 follower gates (about 1 pF) to PBF, so its time constant grows from 1.75
to about 2 us and the clamp has 15 % more charge to take. For the line, lower the resistor
to about 220 kOhm to keep the product. The larger problem there is PB itself (16 amplifier
tails), which the line's bias must drive on its own.

The model bench's memorise block still wires PB to cmi_mirror as the channel did before,
while its channel frames now carry the filter, so its agreement at tt moved from 0.561 to
0.643 (``sim model tt`` on commit 62f9a6a; 0.388 at ff_hot).

Background shot noise
---------------------

The detector source in the noise bench is noiseless, so the shot noise of the background,
which the memory samples and holds through integration, was in no term. The bench now puts
2qI on DET from a resistor of 2kT/(qI), held at its own 300.15 K and shorted by a zero
source, whose current a current-controlled source copies onto DET without loading it. The
post script takes its share out of the memorise spectrum and prints it as
term_sampled_shot_mv, and prints output_with_shot_mv beside output_mv. At 500 nA it reads
1.005, 0.858, 1.167, 1.041 and 1.057 mV at the five corners (commit 8c57e3c), so the output
with it is 1.410, 1.179, 1.686, 1.437 and 1.466 mV. This is the detector's own noise and
the row leaves it out, but a system budget must carry it.

Supply ripple near the memorise band
------------------------------------

The supply bench (benches/supply.sp) puts 10 mV of sine in series with VDD, with VSKIM
following VDD, at 500 nA. The sequencer runs in the same process, so the steady reading
comes from the same run: frames 0 to 2 see a clean supply, the ripple starts at h10 of
frame 3, just after frame 2 is read, and frames 3 to 5 are compared with frame 2. With the
ripple at 0 V frames 3 to 5 stay within 0.021 mV of frame 2 (``signoff sim
signoff/heskim.toml supply --corner tt --at ripple=0``). Frame 3 carries the ripple in
integration only, and frames 4 and 5 sample it in memorise at two phases. Runs of six
rippled frames at 0.8, 1.1 and 1.2 MHz at tt found their largest change in frame 4 (14.2,
12.7 and 13.0 mV), so three rippled frames are kept. One run takes 31 s of CPU at tt.
Note that at 1, 2 and 3 MHz the ripple is a whole number of cycles in a frame, so every
frame samples the same phase.

The sweep is run outside CI, one command for each corner::

    for f in 10k 30k 100k 300k 600k 1meg 1.37meg 2meg 3meg; do
      signoff sim signoff/heskim.toml supply --corner tt --at ripple_frequency=$f \
        --out build/signoff/supply_tt_$f
    done

Largest change of a frame's reading (mV), on the circuit of commit 56316e9 and on commit
e9561e4, both with the bench of commit e9561e4 (a blank was not run):

.. list-table::
   :header-rows: 1

   * - Ripple
     - 56316e9, tt
     - 56316e9, ff_hot
     - e9561e4, tt
     - e9561e4, ff_hot
   * - 10 kHz
     - 0.20
     -
     - 0.21
     - 0.44
   * - 30 kHz
     - 0.57
     -
     - 0.58
     - 0.64
   * - 100 kHz
     - 2.90
     - 2.75
     - 2.83
     - 2.75
   * - 300 kHz
     - 1.90
     -
     - 5.11
     - 4.48
   * - 600 kHz
     - 5.28
     -
     - 12.5
     - 12.2
   * - 1 MHz
     - 8.94
     - 7.45
     - 13.9
     - 15.6
   * - 1.37 MHz
     - 10.3
     -
     - 13.0
     - 14.6
   * - 2 MHz
     - 2.90
     -
     - 5.24
     - 5.66
   * - 3 MHz
     - 3.66
     -
     - 3.23
     - 3.34

The entry was found with an AC analysis of the memorise operating point (a scratch copy of
the ff_hot noise deck with 1 V of AC on VDD), in which every device that touches VDD was
fed the ripple alone in turn, so the shares add up to the whole. The memory gate moves by
0.25 V for each volt on VDD at 1 MHz and by 0.047 V at 100 kHz. The largest share comes from
cmi_mirror. Its gate line G is driven from ND by a follower to VSS, and the loop's dominant
capacitor on ND returns to VSS, so above the loop's band G stays put against ground while
the units' sources move with VDD, and x5 carries the ripple five times over. In the circuit
of commit 56316e9 PB lagged VDD by about 7 % at 1 MHz (its wiring returns to VSS), which
moved the follower's current against that error and cancelled part of it. PBF now follows
VDD, so that accidental cancellation is gone, and the sweep grew near 1 MHz. Smaller shares
enter at XIN: the skim's output device has about 45 fF from its drain to its well at VDD
(28 nA/V at 100 kHz), and the amplifier lets NG, and so XIN, move at 1 MHz.

Attempts, each a rerun of the supply deck at tt that signoff wrote on commit e9561e4, with
the change made in the rerun's netlist:

#. PBF filtered with its capacitor returned to VDD (commit 8c57e3c, above): 2.83 mV at
   100 kHz and 13.9 mV at 1 MHz, against 2.90 and 8.94 mV before.
#. PB and PC decoupled to VDD with 2 pF each: 3.01 and 11.7 mV at 100 kHz and 1.37 MHz,
   and frame 1 moved by 256 mV, because PB then starts too slowly. Not taken.
#. The skim's output device narrowed from 80 um to 8 um, which cuts its drain capacitance
   tenfold: no gain in the frames (with the cmi_mirror change below, 0.59 and 2.69 mV
   against 0.57 and 2.52 mV). Not taken.

The capacitor on ND returned to VDD, a change inside cmi_mirror, gave 0.87 and 3.89 mV at
100 kHz and 1.37 MHz with the filtered PBF, and 0.88, 3.13 and 1.98 mV at 100 kHz, 1.37 MHz
and 3 MHz with the plain PB. With it, decoupling PB and PC gave 0.57 and 2.52 mV. The
supply rejection row is therefore open. It needs the cmi_mirror change first, and about a
further factor of three near 1 MHz, where the amplifier and the PB line then lead.

Attempt 4, the capacitor on ND returned to VDD in cmi_mirror (schematic and drawing, commit
5b05889 on the two-row cmi_mirror). The core still ends SIGNOFF PASS (``signoff run
signoff/heskim_core.toml``), and the gate-drive loop keeps 60.3 degrees at worst
(``sim mirror_loop`` at the five corners). The sweep was run again at tt and ff_hot on that
commit. Note that 1 MHz, where the first sweep peaked, is a whole number of cycles in a
frame, so all three rippled frames sample one phase there and read low. The row is
therefore held at 100 kHz and 800 kHz, the worst point of the new sweep.

.. list-table::
   :header-rows: 1

   * - Ripple
     - tt (mV)
     - ff_hot (mV)
   * - 30 kHz
     - 0.53
     -
   * - 100 kHz
     - 0.89
     - 0.93
   * - 300 kHz
     - 3.76
     - 4.56
   * - 600 kHz
     - 4.13
     - 5.25
   * - 800 kHz
     - 6.35
     - 7.73
   * - 1 MHz
     - 1.62
     - 1.82
   * - 1.37 MHz
     - 3.36
     - 3.75
   * - 2 MHz
     - 1.29
     -
   * - 3 MHz
     - 1.41
     -

The 100 kHz point now meets 1.0 mV, and the peak fell from 13.9 and 15.6 mV to 6.35 and
7.73 mV. An AC analysis of the memorise operating point (a scratch copy of the tt noise deck
of the same commit, with each block's VDD pin fed through its own AC source, so that the
shares add up to the whole) shows where the rest enters, per volt on VDD at 800 kHz. XIN
moves by 42 mV and NG by 40 mV, because the amplifier's output follows the supply at that
frequency, and the detector capacitance turns XIN's swing into 211 nA in MIN. ND moves by
1.3 V, not 1.0 V, so the capacitors on ND carry current that the diode copies and x5 carries
five times (x5 less five times MIN, 2.4 uA). The skim adds a smaller share through the
junction and overlap capacitance of its output device. Changes tried in the same AC deck,
as the output change at 800 kHz for 10 mV (6.46 mV for the circuit as it stands): the skim's
output junction removed, 5.24; its well on its own source, 6.06; PB and PC decoupled to VDD
with 2 pF each, 13.9; 0.5 pF from the amplifier's mirror gate to VDD, 8.20; the ND capacitor
doubled, 4.79; the skim's output device at w=20 instead of 80, 4.48; both of these, 3.55;
the memory capacitor at 2 pF, 4.44. With the skim, the phase shifters, the integrator and
the 1:5 mirror all kept off the ripple, the bias, amplifier and cmi_mirror alone still give
3.20 mV, and those four blocks off give 5.07 mV, so both groups need about a factor of five.
No change tried reaches the 1.0 mV of the row, so it stays open with the figures above.

The AC deck was then read node by node, with each line compared with the rail that its
devices are referred to. Three causes were found in the blocks around the mirror.

.. list-table::
   :header-rows: 1

   * - Cause
     - Reading per volt on VDD at 800 kHz
     - Fix
   * - The skim's output device (80 um) puts its drain junction and overlap, both to the
       VDD well, on XIN
     - skim share 3.6 mV of the output change
     - output device at w=8, which keeps it 24 times the stack's W/L
   * - TSELB5 holds the detector switch's gate at VDD, and the switch's channel couples it
       into XIN and DET
     - TSEL shifter share 1.4 mV
     - the switch gate is fed through 500 kOhm and held by 2 pF to VSS, so it stays on VSS
       above 160 kHz, with a small NMOS on TSEL5 that opens the switch at once
   * - The bias core's pref lags VDD by 6 % (the drains of ncore2 load it to VSS), and the
       copies carry it into PC (0.59 V), PB (0.94 V), NC (0.28 V) and SG (0.16 V)
     - the amplifier's tail current moves by 0.93 uA, only partly cancelled by its sinks
     - 1 pF from pref to VDD and 1 pF from nref to VSS in the bias cell

Attempts, each a run of the supply bench with the change in the cells:

5. The skim's output device at w=8 and the filtered detector switch gate (commit
   41a8717): 0.894, 3.30 and 3.91 mV at 100 kHz, 800 kHz and 1.37 MHz at tt, against 0.89
   and 6.35 mV at 100 kHz and 800 kHz before (``signoff sim signoff/heskim.toml supply
   --corner tt --at ripple_frequency=100k,800k,1.37meg``, and on commit 9906f34 at 800k).
6. With the bias core's lines held to their rails as well (commit cb95cfb): 0.691, 2.67
   and 2.90 mV at the same points. The sweep below was run on this commit
   (``signoff sim signoff/heskim.toml supply --corner tt,ff_hot --at
   ripple_frequency=100k,300k,600k,800k,1meg,1.37meg,2meg``).

.. list-table::
   :header-rows: 1

   * - Ripple
     - tt (mV)
     - ff_hot (mV)
   * - 100 kHz
     - 0.69
     - 0.77
   * - 300 kHz
     - 2.29
     - 2.72
   * - 600 kHz
     - 2.08
     - 2.29
   * - 800 kHz
     - 2.67
     - 3.43
   * - 1 MHz
     - 2.57
     - 2.83
   * - 1.37 MHz
     - 2.90
     - 3.00
   * - 2 MHz
     - 0.54
     - 1.34

The worst point is still 800 kHz at ff_hot, so the row keeps its two frequencies. At tt the
1.37 MHz point now reads slightly above 800 kHz.

The other rows that these changes can move were run on commit cb95cfb at tt, ss_cold and
ff_hot. The bias reference now settles sooner, because the capacitor on pref carries PB
down with VDD at enable: the startup row reads 6.06 us at ss_cold against 9.27 us before
(``sim startup``, on commit 41a8717 before the bias change). Noise reads 1.13 mV at ff_hot
against 1.22 mV, and at tt the skim and bias terms fell from 0.36 and 0.21 mV to 0.21 and
0.17 mV (``sim noise`` on commit 9906f34 and cb95cfb). The residual
at 150 nA reads 0.768 of its limit at ff_hot. Phase margins are 79.1 degrees at worst for
the input loop (iin=20n, ff_hot, 78.3 degrees before), 74.1 degrees in memorise and 60.5 degrees for the
gate-drive loop (mirror_current=1.6u, ff_hot). Nonlinearity is 0.196 % at ss_cold and
4.5 V, the detector bias change 1.10 mV at ss_cold, power 70.5 uW at tt, and the test mode
memory error ratio 0.49 at tt (0.49 before). The residual at 100 nA and 150 nA stays within
0.03 of the earlier figures at the three corners, and the detector bias change is
unchanged.

With these changes the remaining ripple sits mostly in cmi_mirror. Per volt on VDD at
800 kHz on commit cb95cfb, MIN carries 94 nA. Of the currents into XIN, the detector
capacitance takes 82 nA (XIN moves by 14 mV), the 1:5 return gives 37 nA, the skim 24 nA
and the amplifier's input pair 21 nA. The gate line G must then move 0.12 V against VDD so
that the diode carries MIN's share, and ND follows G through the follower. The capacitor
on ND therefore sees 0.11 V and carries about 90 nA more, in phase with MIN's current, so
x5 carries about seven times MIN's ripple (0.70 uA). Holding every bias line of the AC deck
ideal (PB, PC, NB, NC and the amplifier's SG, CB, FLOOR and PD on 1 nF to their rails)
still leaves 3.1 mV once the skim and the switch gate are changed, so the rest needs either a change in
the cmi_mirror gate drive (for example a smaller share of ND capacitance referred to the
loop's own output, or a faster gate-drive loop) or a lower injection at XIN from the 1:5
return.

Changes screened in the AC deck of commit cb95cfb, as the output change at 800 kHz for
10 mV (3.33 mV for the circuit as it stands): 1 pF from PC to VDD, 3.20; the amplifier's
zero resistor at 75 kOhm, 3.40; the skim's output device at w=4, 3.30; the PB, PC and
PBF wire loads returned to VDD, 3.36; the tail source's drain junction removed, 3.34. None
of these was taken. Changes to the capacitor on ND in cmi_mirror, screened in the same deck
for the record: returned to G, 5.45; returned to VC, 4.37; halved, 3.91; doubled, 2.51 at
800 kHz but 0.73 against 0.51 at 100 kHz; four times, 2.00 at 800 kHz and 1.20 at 100 kHz. On commit 41a8717, 2 pF on the amplifier's SG and CB to VSS gave a
larger core share (3.80 against 3.16 mV), because the sinks' ripple then no longer
cancels part of the tail's.

7. The bias core's capacitors at 2 pF and 1 pF from PC to VDD, run in the cells on top of
   commit c882bfc: 0.48, 2.78 and 2.50 mV at 100 kHz, 800 kHz and 1.37 MHz at tt, and 0.53,
   3.09 and 2.64 mV at ff_hot (``signoff sim signoff/heskim.toml supply --corner tt,ff_hot
   --at ripple_frequency=100k,800k,1.37meg``). The worst point fell by only a tenth, the
   800 kHz point at tt rose, and frame 1 at tt then read 2.1 mV off frame 2 on the clean
   supply (0.02 mV before), because PC settles later after enable (startup 6.60 us at
   ss_cold against 6.06 us). Not taken.

The residual spread at 150 nA was checked over mismatch because the skim's output device
is now a tenth of its former area. Two draws of 30 samples at tt and ff_hot (``signoff sim
signoff/heskim.toml sigma --corner tt,ff_hot --samples 30 --at background=150n``, with
``--seed 2`` for the second) read, as mean less and plus three sigma:

.. list-table::
   :header-rows: 1

   * - Draw
     - 9906f34, tt (nA)
     - 9906f34, ff_hot (nA)
     - cb95cfb, tt (nA)
     - cb95cfb, ff_hot (nA)
   * - seed 1
     - -6.66 to 4.28
     - -7.87 to 3.36
     - -7.32 to 4.60
     - -8.43 to 3.61
   * - seed 2
     - -7.03 to 4.40
     - -8.03 to 3.63
     - -6.01 to 3.31
     - -7.12 to 2.43

The added devices shift every later mismatch draw, so the samples differ between the two
circuits, and the change lies within the spread of the draws. The terms that the skim can
move did not grow: the skim term stays below 0.01 nA, and the sigma of the memory chain term
read 1.87 and 1.67 nA at tt and ff_hot in the first draw, against 1.89 and 1.73 nA.


Residual spread at low backgrounds
----------------------------------

The residual row holds one channel at a time, but every channel of an array must meet it.
Thirty mismatch samples at 150 nA, the worst point of the residual sweep, read a mean of
-1.26 and -1.93 nA with a sigma of 3.20 and 3.43 nA at tt and ff_hot, and 11 and 15 of the
30 samples lay beyond the 3 nA floor of the limit (``signoff sim signoff/heskim.toml sigma
--corner tt,ff_hot --samples 30 --at background=150n`` on commit e5d7147). The project now
holds the mean and three sigma of that run within 3 nA in a row of its own,
residual_spread_150n.

The residual bench splits frame 2 into terms from currents that it can read with the core
extracted. x1 is read at h9 in the bench's VREF source, into which the closed reset switch
carries it, less the amplifier's floor replica, which also feeds VREF. MIN then feeds the
diode alone, so x1 over MIN is the x1 ratio at the memorise level. The other currents are
averages from RST opening to the sample, the window that the residual integrates.

.. list-table::
   :header-rows: 1

   * - Term
     - Printed as
     - Reading
   * - Keep-alive sink less copy
     - keepalive_difference_na
     - both sums of four unit currents
   * - x1 over the diode
     - x1_term_na
     - the x1 ratio at h9 times MIN in integration
   * - Memory and return
     - memory_chain_na
     - MIN less the sink in integration, less the change of the skim current from h9
   * - Other
     - other_terms_na
     - the rest: switch charge, settling after h12, x1 between the two current levels

The memory term holds x5 over the diode, the memory's hold step, the 1:5 ratio and the
trickle, which sit inside drawn cells and cannot be read apart in the channel. The skim
current changes by under 0.01 nA between h9 and integration. Before any change the terms
spread as follows (sigma and mean in nA, and the correlation of each term with the
residual, over the 30 samples of the run above).

.. list-table::
   :header-rows: 1

   * - Term
     - tt sigma
     - tt mean
     - tt correlation
     - ff_hot sigma
     - ff_hot mean
     - ff_hot correlation
   * - Keep-alive sink less copy
     - 2.30
     - +0.01
     - 0.76
     - 2.64
     - 0.00
     - 0.80
   * - x1 over the diode
     - 2.41
     - +0.03
     - 0.51
     - 3.06
     - +0.84
     - 0.54
   * - Memory and return
     - 1.72
     - -1.23
     - 0.21
     - 1.58
     - -2.03
     - 0.11
   * - Other
     - 0.39
     - -0.06
     - -0.32
     - 0.90
     - -0.74
     - -0.54
   * - Residual
     - 3.20
     - -1.26
     -
     - 3.43
     - -1.93
     -

The x1 ratio spreads by 2.5 % (one sigma) at the 65 nA of memorise. The x1 term and the
memory term correlate by -0.43 and -0.45, because both carry the diode unit's error: a weak
diode raises x1 and x5 together, and x5 then over-subtracts. With the keep-alive term taken
out, 2.1 nA remains at both corners.

Four changes were tried, each with the same 60 runs. A change in the number of devices
draws new samples, so the two-row mirror and the dump switches start new draw sets, while
the unit sizes keep the draws and compare sample by sample.

.. list-table::
   :header-rows: 1

   * - Change
     - Commit
     - tt mean, sigma
     - ff_hot mean, sigma
     - Keep-alive term sigma
     - Beyond 3 nA
   * - None
     - e5d7147
     - -1.26, 3.20
     - -1.93, 3.43
     - 2.30, 2.64
     - 11, 15
   * - cmi_mirror in two rows
     - dcb4491
     - -1.60, 2.74
     - -2.30, 3.05
     - 2.64, 3.02
     - 7, 12
   * - Keep-alive units of 100 um2
     - 86107b2
     - -1.71, 1.85
     - -2.67, 1.95
     - 1.16, 1.25
     - 7, 12
   * - 75 nA keep-alive on 75 um2 units
     - 86107b2 with the units of 1475663
     - -1.72, 1.54
     - -2.75, 1.60
     - 0.97, 1.05
     - 7, 12
   * - The same, current dumped to VREF while KA is open
     - 7baa1ec
     - -1.28, 2.25
     - -2.06, 2.24
     - 0.84, 0.91
     - 7, 7

The two-row mirror (the next note) moved no term beyond the change of draws. Keep-alive
units of six times the area, w=5 l=20 at the same W/L, cut the keep-alive term from 2.6 and
3.0 nA to 1.2 and 1.3 nA and the residual sigma from 2.7 and 3.1 nA to 1.9 and 2.0 nA on
the same draws. The larger units also carry 8 % more current (107 nA at tt) and moved the
mean by -0.11 and -0.37 nA. A probe of one such frame at tt (the 75 nA units, run deck
rerun with NB saved) found a transient that can do so. While KA is open the unit drains
fall to VSS, and when KA closes at h10 their gate charge kicks NB up by 7.8 mV at h11,
which has settled by the middle of integration. The trickle and the memory's bias sit on
NB too.

A 75 nA keep-alive cuts the x1 term with the current that x1 copies. On 75 um2 units of the
same W/L (w=3.75 l=20) it took the sigma to 1.5 and 1.6 nA, and the keep-alive term to 1.0
nA. The nonlinearity row reads 0.195 and 0.149 % at ss_cold and tt with it (``signoff sim
signoff/heskim.toml linearity --corner tt,ss_cold --at vdd=4.5`` on commit 1475663),
against 0.121 and 0.095 % with 100 nA on the 100 um2 units (commits d5a822a and 86107b2).

Dumping the sink and copy currents to VREF while KA is open keeps the units saturated, and
cut the NB kick to -1.2 mV. It moved about 0.7 nA of over-subtraction out of the memory
term into the x1 and other terms at tt and left the residual where it was (-1.42 against
-1.44 nA, ``signoff sim signoff/heskim.toml sigma --corner tt --samples 0 --at
background=150n`` on commits 7baa1ec and 1475663), but it raised the nonlinearity. With
the 75 nA keep-alive the row read 0.283 and 0.266 % at ss_cold and tt (the linearity
command above on commit 7baa1ec), and with 100 nA 0.221 and 0.218 % (the same command with
the units at w=5 l=20). The zero-signal frame is the one that moves. The dumps were taken out, and the design holds the 75 nA keep-alive on the 75 um2
units (commit 1475663, the circuit of the fourth line of the table).

A second draw of the same design (the sigma command above with ``--seed 1``, on commit
dfb8435) reads a mean of -1.39 and -2.40 nA with a sigma of 1.73 and 1.77 nA, and a row
figure of -6.57 to +3.80 and -7.71 to +2.91 nA at tt and ff_hot, so the sigma of the
design lies near 1.5 to 1.8 nA and the draws of 30 samples move it by about a tenth.

The row is missed and stays pending. With the keep-alive term at about 1 nA, the x1 term
(2.3 and 2.8 nA sigma, correlated -0.72 with the memory term) and the over-subtraction of
the memory and return (-2.0 nA at tt, -2.9 nA at ff_hot) set the row. The first needs a
better x1 against its diode, for example longer mirror units with a gate drive to match.
The second lies in the memory's hold step and the 1:5 ratio.

The rows that the change could move were run on commit 1475663, the design as it stands,
with ``signoff sim signoff/heskim.toml BENCH --corner ...``. Every one is met.

.. list-table::
   :header-rows: 1

   * - Row
     - Corners
     - Figure
     - Before (CI on commit f38ec5d)
   * - residual, 100 nA to 1 uA
     - tt, ss_cold, ff_hot
     - 0.57 of the limit (ff_hot, 200 nA)
     - 0.46
   * - residual_150n
     - tt, ss_cold, ff_hot
     - 0.82 (ff_hot, -2.45 nA)
     - 0.62
   * - invalid_frames
     - tt, ss_cold, ff_hot
     - 1
     - 1
   * - residual_sigma at 500 nA, 30 samples
     - fs_cold, ff_hot
     - 0.52 and 0.45 %
     - 0.81 at fs_cold, 0.75 at the best corner
   * - nonlinearity at 4.5 V
     - all five
     - 0.195 % (ss_cold)
     - 0.116 %
   * - recovery_frames
     - tt, ss_cold
     - 1
     - 1
   * - mirror_phase_margin
     - tt, sf_cold
     - 60.3 degrees (sf_cold, 1.6 uA)
     - 59.5
   * - startup_nodes
     - ss_cold
     - 6.51 us
     - 6.50
   * - model_agreement and fpn_reduction
     - tt
     - 0.317 and 10.2 (tt and fs_cold, all five corners)
     - 0.563 and 7.15

The over-subtraction at 150 nA and ff_hot grew by 0.6 nA, so the stretch row, which gates
nothing, reads 0.57 at ff_hot and 200 nA against its 0.5.

The planted fault of the model follows the new units: the copy units drawn at w=0.42
l=2.24, the W/L of the sink units at an eightieth of their area. With it the FPN reduction
falls to 1.47 to 5.08 at the five corners (``signoff run signoff/heskim.toml --only faults``
on commit 1475663), so the fault is caught at each.

The seven more devices of cmi_mirror and their extracted parasitics cost every bench a
little CPU time. One sigma run at tt (``signoff sim signoff/heskim.toml sigma --corner tt
--samples 0``, user plus system time) took 19.2 to 20.0 s on commit 1475663 against 17.3
to 19.9 s on commit 56316e9, in three alternating pairs on a shared machine, so about 1 s
or 5 % more.

cmi_mirror on one centroid
--------------------------

cmi_mirror was drawn as one row of seven units, with the x5 units centred on the row and the
diode one pitch to its left, so a linear gradient along the row entered x5 over the diode,
the ratio that the memory stores. Each unit is now two halves of l=10 in series, the lower
half on VDD, in two rows of seven. The upper row is the lower one reversed, so every unit,
and with it the diode, x1 and the x5 group, has its centroid at the centre of the array.
The halves are joined on met2 tracks between the rows, as in mirror_1to5. The cell grew
from 2166 to 2463 um2 (57.03 x 43.18 um), and ``signoff run signoff/heskim_core.toml`` on
commit dcb4491 passed with zero DRC errors in KLayout and Magic, an LVS match for the three
cells, the x5 ratio within 0.0001 % at tt, ss_cold and ff_hot, and both layout faults caught.
The series halves changed the nonlinearity at tt from 0.029 to 0.076 % (``signoff sim
signoff/heskim.toml linearity --corner tt --at vdd=4.5`` on commit dcb4491).

Memory hold step at low backgrounds
-----------------------------------

The over-subtraction at 150 nA was split again in the waveforms. The residual deck at
150 nA was rerun with the memory's nodes and the currents of xmem, the SUB switches, the x5
and diode cascodes of cmi_mirror and the output and trickle of mirror_1to5 saved (the run
deck of ``signoff sim signoff/heskim.toml residual --corner tt,ss_cold,ff_hot --at
background=150n``, frame 2). Each term is in nA at the input, positive for
over-subtraction. The x5 term is x5 less five times MIN at h9, the hold term the memory's
change from h9 to the integration average over five, the 1:5 term the output less a fifth
of the diode current, and the trickle term a fifth of the trickle less the return's output
at h9.

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ff_hot
   * - x5 over five times MIN
     - +0.10
     - -0.08
     - +0.32
   * - Hold step
     - +1.00
     - +0.60
     - +1.26
   * - 1:5 ratio
     - +0.21
     - +0.13
     - +0.40
   * - Trickle
     - -0.13
     - -0.13
     - -0.36
   * - MEM opening step on MG (mV)
     - 1.25
     - 1.07
     - 1.06
   * - SUB closing step on MG (mV)
     - 0.74
     - 0.58
     - 1.20

The ff_hot column is commit 9906f34, the other two the same circuit with the capacitor
plate change below. The hold step is the largest term at every corner. x5 matches the diode
of cmi_mirror within 0.01 %, so the x5 term is the diode carrying 0.3 nA more than MIN at
ff_hot, outside the memory. The drain of the output cascode (K5, held near 2.6 V by xs5)
sits 1.72, 1.10 and 0.52 V below the diode cascodes' drains on G at ff_hot, tt and
ss_cold, but that explains little of the 1:5 term, as the end of this note shows. The sum leaves about 1 nA at ff_hot that the XIN balance at h9
carries (the detector shunt and the input node).

The SUB closing step comes from wiring. M rises by 3.3 V (from MG to SUBOUT) when SUB
closes, and the extraction has 0.30 fF from M and 0.20 fF from K to MG. With those two
capacitors removed from the extracted netlist the step fell to 0.23 mV and the residual
from -2.37 to -1.82 nA (ff_hot, 150 nA). Each switch alone extracts 0.085 fF between its
terminals across the gate, so most of the M coupling lies in the CMOS switch itself, and
the K coupling comes in through the hold capacitor's connection.

The MEM opening step follows the phase drivers. MEMB5 reaches 5 V about 0.3 ns before
MEM5 starts to fall, with edges of about 0.3 ns, so the dummies turn on while the switch
still conducts, and the step is positive at all three corners although the half-size
dummies cancel it within 0.1 % on the ideal 10 ns phases of the memory bench.

Two changes were kept (commit ee6bb32). The switch nfet is 0.92 um wide against the
0.42 um dummy, which cut the MEM opening step by 0.2 to 0.4 mV at the three corners, and
the memory bench's held error moved from -0.10 to +0.05 % to -0.57 to -0.53 %. The
capacitors' bottom plate on VSS now reaches over the tracks of D, K, M, X5, DMP and
SUBOUT, which took M to MG from 0.30 to 0.23 fF. The drawn core passes
(``signoff run signoff/heskim_core.toml`` on commit ee6bb32: DRC, LVS, the four rows and
both faults). After the change the split at 150 nA reads as follows (same runs, commit
ee6bb32).

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ff_hot
   * - Hold step
     - +0.83
     - +0.46
     - +0.93
   * - MEM opening step on MG (mV)
     - 0.97
     - 0.85
     - 0.66
   * - SUB closing step on MG (mV)
     - 0.76
     - 0.60
     - 1.00

Five other attempts were tried and dropped.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
     - Run
   * - Dummies driven from MEM5 through local inverters, after the switch
     - MEM opening step 1.36 mV at ff_hot, against 1.06 mV
     - residual deck, ff_hot, 150 nA, inverters added to the extracted netlist of 9906f34
   * - nfet switch and dummy alone
     - MEM opening step 0.40, 0.72 and 0.66 mV at ff_hot, tt and ss_cold, but the memory
       bench's held error -1.31 to -1.57 %, beyond its 1 %
     - residual deck at 150 nA with the pfet pair taken out of the extracted netlist, and
       ``signoff run signoff/heskim_core.toml`` with it drawn out, on 9906f34
   * - Switch of 1.0 um against the 0.42 um dummy
     - MEM opening step 0.29, 0.72 and 0.66 mV at ff_hot, tt and ss_cold, with the memory
       bench's held error near -1.1 % by the slope between 0.84 and 0.92 um
     - residual deck at 150 nA, extracted netlist edited
   * - Hold capacitor of 2 pF
     - MEM opening step 0.80, 0.64 and 0.76 mV at tt, ss_cold and ff_hot, but frame 1 read
       126 and 164 mV at tt and ss_cold and frame 3 at ss_cold 5.0 mV against 1.7 mV in
       frame 2, so memorise no longer settles by the first valid frame
     - ``signoff sim signoff/heskim.toml residual --corner tt,ss_cold,ff_hot --at
       background=150n``, w=44.8 l=22.4, on 9906f34 with the plate change
   * - Switch as two in series, MID floating
     - M to MG 0.05 fF, but MEM opening step 2.5 to 3.5 mV, residual 1.07 of the limit at
       ff_hot, and the memory bench's held error -3.7 to -4.7 %
     - the same residual command and the core sign-off, on ee6bb32 with the series pair

The residual across the range, frame 2 in nA with its ratio to the limit, before and after
(``signoff sim signoff/heskim.toml residual --corner tt,ss_cold,ff_hot --at
background=100n,150n,200n,500n,1u`` on commits 9906f34 and ee6bb32):

.. list-table::
   :header-rows: 1

   * - Background
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
     - ff_hot before
     - ff_hot after
   * - 100 nA
     - +0.39 (0.13)
     - +0.56 (0.19)
     - +1.49 (0.50)
     - +1.63 (0.54)
     - -0.26 (0.09)
     - -0.07 (0.02)
   * - 150 nA
     - -1.43 (0.48)
     - -1.19 (0.40)
     - +0.08 (0.03)
     - +0.27 (0.09)
     - -2.37 (0.79)
     - -2.08 (0.69)
   * - 200 nA
     - -1.69 (0.42)
     - -1.41 (0.35)
     - -0.35 (0.09)
     - -0.11 (0.03)
     - -2.18 (0.55)
     - -1.84 (0.46)
   * - 500 nA
     - -2.40 (0.24)
     - -1.99 (0.20)
     - -1.09 (0.11)
     - -0.77 (0.08)
     - -2.50 (0.25)
     - -1.96 (0.20)
   * - 1 uA
     - -3.55 (0.18)
     - -3.10 (0.16)
     - -2.27 (0.11)
     - -1.95 (0.10)
     - -3.57 (0.18)
     - -2.99 (0.15)

Every point moved towards zero by 0.2 to 0.6 nA except the 100 nA points, which under-subtract
and rose by 0.15 to 0.2 nA, so at these three corners the stretch row reads 0.54 at ss_cold
and 100 nA against 0.55 at ff_hot and 200 nA before. The other rows that the change could move, on commit
ee6bb32:

.. list-table::
   :header-rows: 1

   * - Row
     - Command
     - Before (9906f34)
     - After (ee6bb32)
   * - invalid_frames
     - the residual command above
     - 1
     - 1
   * - recovery_frames
     - ``signoff sim signoff/heskim.toml recovery --corner tt``
     - 1
     - 1
   * - nonlinearity at 4.5 V
     - ``signoff sim signoff/heskim.toml linearity --corner ss_cold --at vdd=4.5``
     - 0.196 %
     - 0.196 %
   * - residual_sigma at 500 nA, 30 samples
     - ``signoff sim signoff/heskim.toml sigma --corner fs_cold --samples 30 --at
       background=500n``
     - 0.675 %
     - 0.676 %
   * - residual_spread_150n, mean and sigma
     - ``signoff sim signoff/heskim.toml sigma --corner tt,ff_hot --samples 30 --at
       background=150n``
     - -1.19 and 1.82 nA at tt, -2.26 and 1.87 nA at ff_hot
     - -0.95 and 1.82 nA at tt, -1.97 and 1.87 nA at ff_hot

The spread row reads -6.42 to +4.51 nA at tt and -7.57 to +3.64 nA at ff_hot and stays
missed. The sigma did not move, because the switch keeps its draws.

The 1:5 term is mostly settling, not ratio. When SUB closes, M takes charge from SUBOUT,
which falls by about 0.4 V and recovers over the next 2 us. At h12 the return output is
still 5.0 nA (tt) and 7.0 nA (ff_hot) above its final value, and it settles with a time
constant near 0.4 us, while from 2 us into integration the output is within 0.05 and
0.20 nA of a fifth of the diode current (the residual deck at 150 nA on commit ee6bb32).
Two changes to mirror_1to5 were tried on that deck's extracted netlist and dropped. The
gate of xs5 on a follower from SUBOUT, which brought K5 within 0.2 V of G, took the 1:5
term from 0.41 to 0.37 nA at ff_hot and from 0.21 to 0.18 nA at tt. xrb halved to 200 kOhm
left the term where it was (0.47 nA at ff_hot).

What is left of the hold step is the SUB closing step, which a switch that keeps its M
terminal away from MG would remove, and the MEM opening step, which needs the dummies to
switch in step with the switch. The return term needs M brought near SUBOUT before SUB
closes, so that SUBOUT does not fall.

Bias core stayed off with EN high before VDD
--------------------------------------------

Every bench had raised both supplies in 1 ns with EN low and raised EN afterwards, so ENB5
cleared the start-up node sense before each enable. With EN already high while VDD ramps,
ENB5 stays low and nothing holds sense down. It rose with VDD through the drain of Xpsense
and the gate of the NOR's pfet, to 2.42 V at tt by the end of a 1 us ramp, so the kick stayed
at 0.18 V, pref at 4.77 V and nref at 0.10 V, and the beta multiplier kept its
zero-current state (the start-up deck of commit 24535ad at tt, rerun with these nodes
saved). That commit gives the start-up bench supply ramps, a VDD dip and a reference taken
after a later EN cycle, so that a core which never starts reads as the whole 50 us window.
With EN high from 1.2 us and VDD ramping from 2 us (``sim startup`` at the five corners on
that commit):

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 us ramp (us)
     - 500 us ramp (us)
   * - tt
     - 50, core off
     - 50, core off
   * - ss_cold
     - 32.2
     - 50, core off
   * - ff_hot
     - 50, core off
     - 0
   * - sf_cold
     - 50, core off
     - 50, core off
   * - fs_cold
     - 27.4
     - 50, core off

"Core off" means a core current under 0.5 % of its level after the EN cycle at the end of the
window. A 5 us dip of VDD to 1 V with EN high already recovered (1.81 to 3.88 us).

Attempt 1. A 0.5 pF MIM from sense to VSS holds it near VSS while VDD ramps, and a NOR
with wider pfets and a long sense nfet moves its threshold to about 2.4 V at ss_cold, above
what sense keeps after a dip deep enough to stop the core (``sim startup`` at the five
corners on commit 24535ad with these two changes to cells/bias.sp). At ss_cold sense was 0.12 V when
VDD reached 1.85 V in the 1 us ramp, the kick followed VDD and the core conducted
before VDD was up (0.16 V on its resistor at 2.76 V of VDD). Both ramps, and dips to 1.0,
1.5, 2.0, 2.5 and 3.0 V, settled within 4.4 us at the five corners. VDDD ramped last with EN tied to it did not: 38.1 us at tt and fs_cold
and the whole window at ss_cold and sf_cold (core at 0.27 and 0.69 of its level). With VDDD
down the EN shifter holds EN5 and ENB5 both low, so Xpoffref pulled the core off while the
kick was armed, and sense, charged in the first microseconds (2.89 V at ss_cold, 0.5 us),
was never cleared once VDDD came up, because ENB5 did not pulse.

Attempt 2, kept. The kick logic takes its disable from a local inverter of EN5, so the
unpowered-shifter state reads as disabled: sense is held clear and the kick is off until
EN5 rises. ``sim startup`` at the five corners on the circuit of commit dc6ac43:

.. list-table::
   :header-rows: 1

   * - Order
     - Bias nodes (us)
   * - supplies first, EN at 2 us
     - 3.67 to 4.35
   * - EN high, VDD ramp 1 us
     - 2.41 to 4.07
   * - EN high, VDD ramp 500 us
     - 0
   * - VDD to 1 V for 5 us, EN high
     - 2.82 to 3.45
   * - VDDD last, EN tied to it
     - 3.20 to 3.95

In the 500 us ramp the core starts at about 2 V of VDD and every node tracks VDD, so each
is within 2 % when VDD arrives. Dips to 1.5, 2.0, 2.5 and 3.0 V for 5 us, and to 1.0 and
2.0 V for 200 us, settled within 3.6 us at the five corners (scratch copies of the dip deck
of that run).
In a dip to 1 V at ss_cold the core stops, nref holds 0.68 V on its capacitor and sense
follows VDD down to 1.02 V, so the kick fires on the way back and the core conducts again
at 3.1 V of VDD, before VDD is back. At 2 V the core keeps running (0.062 V on its resistor against 0.076 V), and the
kick fires partly (0.92 V) while Xpsense recharges sense, which takes 3 us. At the four
corner crossings (``signoff sim benches/crossings.toml startup`` at the four crossing
corners on the circuit of commit dc6ac43, with the start-up orders of the rows) the worst
was 5.88 us, fast and hot with the passives high, supplies first.

The unchanged order got faster at ss_cold, 4.35 against 6.06 us. The kick now lasts until
Xpsense has charged 0.5 pF, so the core overshoots further (0.41 V on its resistor against
0.076 V settled, 0.12 V before), and the larger bias currents slew PBF and FLOOR sooner
(1.4 and 2.1 us against 5.8 and 6.1 us). The core itself is now the slowest node.

In the CI run on a clean clone of commit dc6ac43 the start-up rows read as above, and every
other row moved by under 0.01 of its limit except these. Supply rejection at ff_hot and
800 kHz reads 3.49 mV against 3.42 mV. Rerun from that run's deck with sense's capacitor cut
to 1 fF it reads 3.43 mV, and 3.37 against 3.32 mV with reltol 1e-4, so the capacitor adds
about 0.05 mV, under 2 % of the open figure: sense must follow the ripple on VDD through
Xpsense, whose gate is pref. The mismatch rows moved because the new devices change the
fixed-seed draws of every device netlisted after the bias cell: residual sigma 0.555 %
against 0.627 %, FPN reduction 12.0 to 14.2 against 13.7 to 15.3, and the spread row -6.16
to +5.39 nA at tt and -7.15 to +4.41 nA at ff_hot, with the same 1.9 to 2.0 nA of sigma.

make crossings could not build the channel
------------------------------------------

benches/crossings.toml listed every cell but bias_filter, which was added after the
crossings were last run, so every channel deck there stopped with "unknown subckt
bias_filter" (``signoff sim benches/crossings.toml startup`` on commit dc6ac43's circuit).
The configuration now lists it, and the start-up runs at the crossings above come from it.

Residual at slow transistors and 70 C
-------------------------------------

The crossing of slow transistors with 4.5 V, 70 C and the passives high lies inside the
specification's ranges, and none of the five corners reaches it (the crossings above ran
block benches only). There the residual deck missed: frames 2 and 3 read 3.32 and 3.22 nA at
100 nA (1.11 and 1.07 of the limit, four invalid frames) and 3.40 and 3.27 nA at 110 nA
(``signoff sim signoff/heskim.toml residual --corner ss_cold --at temp=70 --at
background=100n,110n`` on commit d30cd85). Row residual_slow_hot holds that crossing.

The deck of the 100 nA run was rerun with 0 V sources on the ports of cmi_mirror (x1 and
x5), of the memory (SUBOUT) and of the 1:5 output, and with the memory transistor's current
and gate saved. Frame 2, in nA:

.. list-table::
   :header-rows: 1

   * - Time
     - 1:5 output
     - MIN
     - x1
     - x5
     - Memory
   * - h0, integration end
     - 49.96
     - 79.36
     - 79.39
     - 396.9
     - 206.4
   * - h1 + 0.75 us
     - 16.31
     - 32.63
     - 42.57
     - 213.1
     - 227.2
   * - h1 + 2 us
     - 10.13
     - 36.17
     - 34.75
     - 174.0
     - 186.0
   * - h9 - 20 ns
     - 8.82
     - 40.80
     - 39.67
     - 198.1
     - 191.2
   * - last 3 us of integration
     - 47.45
     - 81.86
     - 81.89
     - 409.4
     - 193.9

When SUB opens at h0 the 1:5 gate relaxes on the trickle alone, with a time constant near
0.7 us, so the return into XIN still carried 7.5 nA above its memorise level 0.75 us into
memorise. MIN dipped to 32.6 nA and climbed to 40.8 nA by h9, x5 followed it through the
pole on ND and undershot to 174 nA, and the memory followed x5 through its 1 pF: at h9 x5
was 198 nA against five times MIN (204 nA), and the memory 191 nA with its gate rising
5.3 mV/us. It held 194 nA through the integration against the 204 nA that returns the
background (five times the 49.6 nA that the skim leaves, less five times the 8.82 nA
memorise return), so the 1:5 output returned about 2 nA too little, and MIN carried 2.4 nA above the keep-alive at the end of the integration. A further 1.2 nA came from
x1 running above its final level in the first microsecond after h12, because the keep-alive
switch closing at h10 lifts NC by 112 mV and NB by 52 mV (the sinks' nodes fall to VSS while
KA is open), which pulls XIN down 65 mV. At SUB open the memory passed 0.015 nA at SUBOUT at
h9, so leakage takes no part. At ss_cold (0 C) the same probe read 1.52 nA, with the memory 6.3 nA short
instead of 10.1 nA and x1 0.64 nA instead of 1.16 nA above its final level after h12: each
of these lags is a transconductance over a capacitance, and each is longer at 70 C.

Changes screened on the drawn core of commit d30cd85 (device lines changed in copies of
the runs' netlists), frame 2 and frame 3 in nA, against the fast corner at 150 nA, where the
residual is most negative:

.. list-table::
   :header-rows: 1

   * - Change
     - slow, 70 C, 100 nA
     - ff_hot, 150 nA
     - Other effect
   * - none
     - 3.32, 3.22
     - -2.02, -1.94
     -
   * - memory transistor w=20 l=10
     - 2.25, 2.09
     - -3.05, -2.92
     - ff_hot at 150 nA missed (1.02 of the limit), -6.19 nA at 1 uA, from the larger transconductance behind the hold step
   * - capacitor on ND at 0.75 of its area
     - 2.59, 2.43
     - -2.30, -2.25
     - supply rejection 3.91 mV at ff_hot and 800 kHz
   * - amplifier's compensation capacitor at 1.6 pF
     - 3.70, 3.56
     - -2.41, -2.34
     -
   * - NB and NC held by ideal sources
     - 3.05, 2.92
     - not run
     - x1 settled by h12, but the memory held 190 nA
   * - trickle 62.5 nA
     - 2.30, 2.30
     - -2.31, -2.24
     -
   * - trickle 75 nA
     - 1.36, 1.43
     - -2.49, -2.41
     -
   * - trickle 100 nA
     - -0.63, -0.54
     - -2.66, -2.65
     -

The trickle sink and its cascode are now three units wide, 75 nA. The 1:5 gate relaxes
in half the time, MIN is within 0.15 nA of its memorise level by h9, and the memory held 178
nA against 183 nA. Frames 2 and 3 read 1.36 and 1.43 nA at 100 nA and 1.68 and 1.72 nA at
110 nA, 0.45 to 0.57 of the limit, with one invalid frame (the same command on the circuit
of commit a822fc4). The memory and x5 settle closer to their static values everywhere, so the residual
moves down at the fast corners, where the x5 ratio and the hold step make the memory hold
more than x5 delivers: -0.46 nA at ff_hot and 150 nA, -0.74 nA at tt (the screening runs above). The spread at 150 nA moves
the same way: -6.72 to +4.40 nA at tt and -7.60 to +3.85 nA at ff_hot, against -6.12 to
+5.36 and -7.27 to +4.49 nA on the circuit of commit d30cd85, both with the sigma bench of
commit 63ca685 (next note). Supply rejection at ff_hot and 800 kHz reads 3.41 mV against
3.49 mV, and the mirror loop's phase margin moved by under one degree (``signoff sim``
supply and mirror_loop on the previous core's netlists with the two device lines changed).

In the CI run on a clean clone of commit 63ca685 row residual_slow_hot reads 0.453 to 0.573.
The residual row's worst point is now fs_cold at 200 nA, 0.591 against 0.506 at ss_cold and
100 nA before, and the 150 nA row's ff_hot, 0.828 against 0.675, because the fast corners
moved down; the stretch row, which gates nothing, misses by that 0.591. Residual sigma reads
0.492 to 0.566 %, the FPN reduction 12.3 to 14.6, the memorise loop's phase margin 76.4
degrees at worst against 74.1, with 27.4 to 33.8 nA in MIN, and TEST memory error 0.43 to
0.50 of its limit. The trickle loads NB a little more, and the start-up rows read 4.39 us at
worst against 4.35 us.

Model agreement lost with the larger trickle
--------------------------------------------

In the CI run on a clean clone of commit a822fc4, the first with the 75 nA trickle, the
model_agreement row failed at fs_cold (1.247) and ff_hot (1.035), both at 100 nA, where the
transistors read -1.27 and -0.75 nA and the model -0.65 and -0.23 nA. The model's residual
comes down to the memorise block's x1 over integration less the keep-alive copy, so the gap
lay in that block. At fs_cold and 100 nA its memory held 179.15 nA against 182.78 nA in the
channel, with its gate 1.4 mV lower at h9 (the block's frames deck of the model run at
fs_cold on commit a822fc4, and the channel's residual deck on the previous core's netlists
with the trickle's two device lines changed, both rerun with the memory's ports saved). The block held VINT at 0.6 V and
had no integrator, so at h0 and h10 only the keep-alive sink switched on NB and NC. In the
channel the copy on VINT switches on the same edges, and the nodes of both, which fall to
VSS while KA is open, kick NC and NB when KA closes (by 112 and 52 mV in the probe of the
previous note). With the
copy's switch held closed in the channel's deck its memory held 179.21 nA, the block's
figure. The same gap was 2.4 nA with the 50 nA trickle (204.19 against 206.58 nA), which
the 0.659 of the earlier CI run held. The memorise block now runs the integrator in reset
on a node of its own, and the row reads 0.089 to 0.512 at the five corners (``signoff sim
signoff/heskim.toml model`` on commit e1ccb61).

Sigma bench lost its gain when frame 0 settled
----------------------------------------------

The sigma bench reads frame 2 with the gain expected from the capacitors and the follower,
and it took the follower's gain as the ratio of OUT to the hold node over frame 0, because
frame 0, the first after enable, was taken to carry most of the background. With the 75 nA
trickle the first memorise settles, and frame 0 swung a few millivolts. In the CI run on a
clean clone of commit e1ccb61 the ratio read -3.45 to +3.54 over the 30 runs at ff_hot and
150 nA, and -44.6 to 1.11 at sf_cold and 500 nA; sample 10 at sf_cold read 2.48 % of its
background with a ratio of 0.398, against 1.07 % with a ratio of 1.03 on the circuit of
commit d30cd85. A first estimate
of the spread with the larger trickle (-6.80 to +3.29 nA at ff_hot) came from runs with the
same fault and is void. Frame 0 now carries a 200 nA signal from its h10 to its end, which no
memorise sees, so the ratio is read over 550 to 790 mV of swing: 0.993 to 0.994 (``signoff
sim signoff/heskim.toml sigma --corner ff_hot,sf_cold --samples 6`` on commit 63ca685). The
residual bench is not touched, because its calibration frame gives its gain; there the gain
expected from the capacitors and the follower, read over the calibration frame's 200 nA, is
-1.0 to 0.0 % off the calibrated gain over the 27 residual runs of the CI run on a clean
clone of commit ec6650e, and the sigma bench's follower gain reads 0.989 to 0.994 over its 210
runs there.
