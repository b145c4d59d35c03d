* bias reference
.subckt bias EN5 ENB5 NB NC PB PC VDD VSS

* set the core current
Xpcore1 nref pref VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9 $ long channel, core mirror with pcore2
Xpcore2 pref pref VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9 $ diode of the core mirror
Xncore1 nref nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21 $ reference side, moderate inversion at 250 nA
Xncore2 pref nref src VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21 m=8 $ K = 8 against ncore1; m averages the mismatch as eight units would
Xrcore src VSS VSS sky130_fd_pr__res_high_po w=0.35 l=360 $ sets 250 nA, tuned at tt

* tie the core lines to their rails above 100 kHz
* Capacitance on pref to VSS let it lag supply ripple, and every copy then carried it
* into PB, PC and NC.
Xcpref pref VDD sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF
Xcnref nref VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF

* make NB and NC
Xpcopy NC pref VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9 m=2 $ copies of pcore2, 500 nA
Xrnc NC NB VSS sky130_fd_pr__res_high_po w=0.35 l=600 $ 0.3 V at 500 nA
Xnunit NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 m=20 $ 20 units share 500 nA, one instance because only their sum matters
Cnb NB VSS 30f $ bias wire
Cnc NC VSS 30f $ bias wire

* make PB and PC
Xncopy PC nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21 m=4 $ copies of ncore1, 1 uA, so PB slews from VDD in time
Xrpc PB PC VDD sky130_fd_pr__res_high_po w=0.35 l=300 $ 0.3 V at 1 uA
Xpunit PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 m=40 $ 40 units share 1 uA, one instance because only their sum matters
Cpb PB VSS 30f $ bias wire
Cpc PC VSS 30f $ bias wire

* kick the core on
* Sense holds the start-up state between enables. Its capacitor keeps it near VSS while
* VDD ramps, so the kick also fires when EN is high before VDD is up, and a dip deep
* enough to stop the core takes sense down with VDD through the drain of Xpsense.
* The kick is disabled from EN5 alone, because with VDDD down the EN shifter holds
* EN5 and ENB5 both low.
Xpsense sense pref VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9 $ raises sense once the core conducts
Xcsense sense VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF, over ten times what couples sense to VDD
Xpdis dis EN5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 $ inverter of EN5, minimum logic size
Xndis dis EN5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 $ minimum logic size
Xpsnor1 norp dis VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5 $ NOR of sense and dis
Xpsnor2 kick sense norp VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5 $ wide pfets and a long sense nfet lift the threshold above sense after a deep dip
Xnsnor1 kick sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 $ long, see Xpsnor2
Xnsnor2 kick dis VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 $ minimum logic size
Xnkick pref kick VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 $ pulls the core mirror on until sense rises
Xnreset sense dis VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ clears sense, so every enable restarts the kick

* power down
Xnoffref nref ENB5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ small, off in operation
Xpoffref pref EN5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ small, off in operation
Xnoffnb NB ENB5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ small, off in operation
Xnoffnc NC ENB5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ small, off in operation
Xpoffpb PB EN5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ small, off in operation
Xpoffpc PC EN5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ small, off in operation

.ends bias
