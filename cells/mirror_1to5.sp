* mirror_1to5

.subckt mirror_1to5 SUBOUT XIN NB NC VDD VSS

* diode side, five units
xrb G SUBOUT VSS sky130_fd_pr__res_high_po w=0.35 l=400 $ about 400 kohm, keeps the units saturated from 10 to 500 nA each
xu0a B0 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=15 ad=1 as=1 pd=5 ps=5 $ two in series act as l=30, 0.7% sigma at 250 nA
xu0b A0 G B0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=15 ad=1 as=1 pd=5 ps=5 $ lower half of the unit
xc0 G SUBOUT A0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 $ 30x the unit W/L, so its Vsg sits below the unit's
xu1a B1 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=15 ad=1 as=1 pd=5 ps=5 $ matched unit
xu1b A1 G B1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=15 ad=1 as=1 pd=5 ps=5 $ matched unit
xc1 G SUBOUT A1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 $ matched cascode
xu2a B2 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=15 ad=1 as=1 pd=5 ps=5 $ matched unit
xu2b A2 G B2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=15 ad=1 as=1 pd=5 ps=5 $ matched unit
xc2 G SUBOUT A2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 $ matched cascode
xu3a B3 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=15 ad=1 as=1 pd=5 ps=5 $ matched unit
xu3b A3 G B3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=15 ad=1 as=1 pd=5 ps=5 $ matched unit
xc3 G SUBOUT A3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 $ matched cascode
xu4a B4 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=15 ad=1 as=1 pd=5 ps=5 $ matched unit
xu4b A4 G B4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=15 ad=1 as=1 pd=5 ps=5 $ matched unit
xc4 G SUBOUT A4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 $ matched cascode

* output unit
* The gate of xs5 takes NC only as a fixed level near 1 V. It splits the drop to
* XIN, because impact ionization in xc5 adds 0.8 % at 50 nA with 4.6 V across it.
xu5a B5 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=15 ad=1 as=1 pd=5 ps=5 $ matched unit
xu5b A5 G B5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=15 ad=1 as=1 pd=5 ps=5 $ matched unit
xc5 K5 SUBOUT A5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 $ matched cascode
xs5 XIN NC K5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 $ holds K5 near 2 V

* trickle sink
xts T NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4 ad=1.5 as=1.5 pd=7 ps=7 $ three unit sinks, 75 nA, so the 1:5 output settles early in memorise and the memory trails x5 little at h9, even on slow transistors at 70 C
xtc SUBOUT NC T VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=1.5 as=1.5 pd=7 ps=7 $ cascode at the units' current density

* wiring

.ends mirror_1to5
