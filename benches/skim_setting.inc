* coarse skim setting on a replica

* A diode-connected replica carrying the target current gives the skim gate
* voltage. It stands in for a DC sweep of the gate, which the cosimulated
* sequencer cannot share a run with, and at tt it lands within 1.5 mV of the
* swept value that gives the target into 0.6 V.
* The replica runs from its own supply, which is already on in the operating
* point that starts the transient. Its inner node takes microseconds to settle
* at 25 nA, so a replica started from zero would still be moving when EN rises.
vsetting_supply SETTING_VDD 0 {vdd}

.subckt skim_setting SET VDD target=250n
xreplica GATE GATE VDD 0 skim
iforce GATE 0 dc {target}
bset SET 0 v = v(VDD) - v(GATE)
.ends skim_setting
