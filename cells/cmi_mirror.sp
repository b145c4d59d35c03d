* cmi_mirror

.subckt cmi_mirror ND SENSE X1 X5 PB VDD VSS

* gate drive
* SENSE is the follower's gate, a port of its own so that a bench can open the
* gate-drive loop. The channel ties it to ND.
* The gate line is driven by a PMOS follower from ND, not by the input current,
* so a 10:1 current step no longer has to swing 0.45 pF of gates from the input.
xpull G PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41 $ about 2 uA of follower bias, so the gate line's pole stays above the loop's crossover at 1.55 uA
xrshift G VC VSS sky130_fd_pr__res_high_po w=0.35 l=150 $ 0.3 V at 2 uA puts the cascode gates below the unit gates
xcshift G VC sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF bypass, so the follower moves the unit gates directly
xfollow VSS SENSE VC VC sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17 $ own well on VC; wide, for gm at 2 uA and ND above 1.3 V at 4.5 V
xcnd ND VDD sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 0.17 pF, dominant pole of the gate-drive loop, returned to VDD so that ND, the follower and the unit gates ride on supply ripple above the loop's band

* diode side
xm0a B0 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 ad=0.75 as=0.75 pd=4 ps=4 $ 30 um2 a unit in two halves, 1% sigma and 0.5 V overdrive at 250 nA
xm0b A0 G B0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 ad=0.75 as=0.75 pd=4 ps=4 $ upper half, placed point-mirrored from the lower one
xc0 ND VC A0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 $ 40x the unit W/L, so its Vsg sits below the unit's

* x1 output
xm1a B1 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 ad=0.75 as=0.75 pd=4 ps=4 $ matched unit
xm1b A1 G B1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 ad=0.75 as=0.75 pd=4 ps=4 $ matched unit
xc1 X1 VC A1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 $ matched cascode

* x5 output
xm2a B2 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 ad=0.75 as=0.75 pd=4 ps=4 $ matched unit
xm2b A2 G B2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 ad=0.75 as=0.75 pd=4 ps=4 $ matched unit
xc2 X5 VC A2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 $ matched cascode
xm3a B3 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 ad=0.75 as=0.75 pd=4 ps=4 $ matched unit
xm3b A3 G B3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 ad=0.75 as=0.75 pd=4 ps=4 $ matched unit
xc3 X5 VC A3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 $ matched cascode
xm4a B4 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 ad=0.75 as=0.75 pd=4 ps=4 $ matched unit
xm4b A4 G B4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 ad=0.75 as=0.75 pd=4 ps=4 $ matched unit
xc4 X5 VC A4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 $ matched cascode
xm5a B5 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 ad=0.75 as=0.75 pd=4 ps=4 $ matched unit
xm5b A5 G B5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 ad=0.75 as=0.75 pd=4 ps=4 $ matched unit
xc5 X5 VC A5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 $ matched cascode
xm6a B6 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 ad=0.75 as=0.75 pd=4 ps=4 $ matched unit
xm6b A6 G B6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 ad=0.75 as=0.75 pd=4 ps=4 $ matched unit
xc6 X5 VC A6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 $ matched cascode

* wiring

.ends cmi_mirror
