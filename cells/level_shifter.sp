* level_shifter

.subckt level_shifter IN OUT OUTB VDDD VDD VSS

* input inverter on VDDD
Xinn INB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ drives one core gate
Xinp INB IN VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7 $ weak 5 V pfet at 1.62 V needs the width

* cross-coupled core
Xcn1 XB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17 $ wins against a fast pfet with 1.62 V gate drive
Xcn2 X INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17 $ mirror of Xcn1
Xcp1 XB X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.25 pd=2 ps=2 $ long and narrow so the nfet can flip it
Xcp2 X XB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.25 pd=2 ps=2 $ mirror of Xcp1

* output buffers
Xon OUT XB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ 2 ns edge into 30 fF
Xop OUT XB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9 $ about twice the nfet for equal edges
Xbn OUTB X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ as Xon
Xbp OUTB X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9 $ as Xop

.ends level_shifter
