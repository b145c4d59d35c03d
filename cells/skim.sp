* skim source
.subckt skim VSKIM XIN VDD VSS

* source the skim current
Xptop1 top1 VSKIM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3 $ three in series act as one l = 60 device that sets the current
Xptop2 top2 VSKIM top1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3 $ second of three
Xptop3 mid VSKIM top2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3 $ third of three
Xpout XIN VSKIM mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=4 as=4 pd=17 ps=17 $ 24 times the stack in W/L and long, so impact ionization stays low with 4 V across it; narrow, because its drain junction and overlap to the VDD well put supply ripple straight into XIN

.ends skim
