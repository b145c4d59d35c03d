* bias line filter
.subckt bias_filter PB PBF NB VDD VSS

* low-pass PB for the cmi_mirror follower
* The capacitor returns to VDD, so PBF follows supply ripple above the corner and the
* follower's source-gate voltage stays put. A return to VSS would put all the ripple on it.
Xrfilter PB PBF VSS sky130_fd_pr__res_high_po w=0.35 l=250 $ 250 kOhm; at a fixed time constant a smaller resistor on a larger capacitor is quieter
Xcfilter PBF VDD sky130_fd_pr__cap_mim_m3_1 w=58.7 l=58.7 $ 7 pF, 1.75 us with 250 kOhm, corner 90 kHz below the memorise band

* pull PBF down after enable
* PB carries only 1 uA, which would take 10 us to bring 7 pF down from VDD. A clamp
* takes the charge to VSS while PBF sits well above the level of PB. Its gate follows
* a small copy of PB that the filter does not load, one diode lower. That diode has
* its own well, so the clamp's body effect leaves it off once PBF has arrived: a
* clamp that still conducts passes the unfiltered copy onto PBF.
Xncopy COPY NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 m=4 $ four 25 nA units, so COPY and SHIFT settle within 2 us of NB
Xpcopy COPY COPY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5 $ the current density of the PB units, so COPY sits near PB
Xnshift SHIFT NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 m=4 $ four 25 nA units
Xpshift SHIFT SHIFT COPY COPY sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21 $ own well, no body effect
Xpclamp VSS SHIFT PBF VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21 $ wide, so PBF is down within 3 us of EN

.ends bias_filter
