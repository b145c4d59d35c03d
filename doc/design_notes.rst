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

The nonlinearity row is missed at ss_cold, 0.339 % of full scale against 0.3 %, and met at
the other corners with 0.16 to 0.25 % (``signoff run`` on commit 21006ed). At ss_cold the
first 100 nA of signal reads 257.9 mV and every later 100 nA step 263.4 to 263.5 mV, and tt
and ff_hot show the same pattern with 4.2 and 3.9 mV. A probe of frames 2, 3 and 4 (0, 0
and 100 nA of signal in the frame before) read the same memorise at h9 in each, MIN at
242.2, 242.2 and 242.1 nA and the memory gate within 0.1 mV, so the memorise does not carry
the error. Every signal frame loses about 5.5 mV whatever its size, because the input
mirror is still settling from the signal step at h10 when integration starts at h12, and
it settles faster at the larger currents.

A faster mirror loop (the 0.13 pF pole capacitor of the first cut instead of 0.17 pF) gave
0.279 % at ss_cold and 0.202 % at tt, and still 57.7 degrees in the gate-drive loop, but the
residual at 150 nA went to 1.60 of its limit at ff_hot and 1.05 at tt (``sim residual`` on
the drawn core), so it was taken back. The row stays open.

Residual across the background range
------------------------------------

The residual row names four backgrounds, so the range between them was swept once at eight
backgrounds on the drawn core (``signoff sim signoff/heskim.toml residual --corner
tt,ss_cold --at background=100n,150n,200n,300n,400n,500n,700n,1u``, commit 21006ed with
the start-up bench split). The table gives frame 2's residual in nA and its ratio to the
limit. Every point is met, and frame 1 is the last invalid frame at each.

.. list-table::
   :header-rows: 1

   * - Background
     - tt (nA)
     - tt (ratio)
     - ss_cold (nA)
     - ss_cold (ratio)
   * - 100 nA
     - +0.95
     - 0.32
     - +2.56
     - 0.85
   * - 150 nA
     - -2.81
     - 0.94
     - -0.39
     - 0.13
   * - 200 nA
     - -2.70
     - 0.68
     - -0.70
     - 0.17
   * - 300 nA
     - -2.31
     - 0.39
     - -0.54
     - 0.09
   * - 400 nA
     - -2.36
     - 0.30
     - -0.57
     - 0.07
   * - 500 nA
     - -2.52
     - 0.25
     - -0.69
     - 0.07
   * - 700 nA
     - -2.90
     - 0.21
     - -1.02
     - 0.07
   * - 1 uA
     - -3.44
     - 0.17
     - -1.50
     - 0.07

At tt a nearly constant over-subtraction of 2.3 to 3.4 nA sets the figure from 150 nA up,
and 150 nA is the worst point (0.94). At 150 nA the fast corners miss the row: 1.54 of the
limit (-4.63 nA) at ff_hot and 1.27 (-3.82 nA) at fs_cold, with 0.83 at sf_cold (``signoff
sim signoff/heskim.toml residual --corner ff_hot,fs_cold,sf_cold --at background=150n`` on
commit ee336a7). The four backgrounds that the residual row names do not include 150 nA,
so a row of the project's own now holds it at every corner.

Two attempts were made. With the 25 nA trickle back, ff_hot at 150 nA read -3.37 nA (1.12)
and tt -1.68 nA, against -4.63 and -2.81 nA with 50 nA, so about 2.3 % of the trickle is not
returned; but the 25 nA trickle leaves ss_cold at 100 nA at 1.13. The same 25 nA run on the
schematic core read -2.2 nA at ff_hot, so about 1.2 nA comes with the extracted core. The
faster mirror loop of the nonlinearity note made 150 nA worse (1.60 at ff_hot). The cause
of the remaining offset has not been traced, and the row stays open.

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
