* cmi input stage
.subckt cmi_input DET TESTIN XIN ND NG VREF KA5 KAB5 TSEL5 TSELB5 NB NC VDD VSS

* feed XIN
Xmin ND NG XIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9 $ small source capacitance on XIN, NG stays inside 1.3 to 2.1 V from 20 nA to 1.5 uA

* sink the keep-alive current
Xnka1 ka1 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.75 l=20 ad=1.875 as=1.875 pd=8.5 ps=8.5 $ unit, matched by the copy on VINT; four units, 75 nA, so the mirror settles from the memorise level early in integration and x1 copies less of it; 75 um2, so sink less copy spreads by about 1 nA
Xnka2 ka2 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.75 l=20 ad=1.875 as=1.875 pd=8.5 ps=8.5 $ unit
Xnka3 ka3 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.75 l=20 ad=1.875 as=1.875 pd=8.5 ps=8.5 $ unit
Xnka4 ka4 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.75 l=20 ad=1.875 as=1.875 pd=8.5 ps=8.5 $ unit
Xnkc1 kad NC ka1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5 $ unit cascode
Xnkc2 kad NC ka2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5 $ unit cascode
Xnkc3 kad NC ka3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5 $ unit cascode
Xnkc4 kad NC ka4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5 $ unit cascode
Xnks XIN KA5 kad VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ minimum, 50 nA drops microvolts
Xpks XIN KAB5 kad VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ takes back part of the nfet charge

* connect the detector
Xnsdet DET detgate XIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21 $ about 200 ohm at 0.6 V, so 1.5 uA moves DET by 0.3 mV

* hold the switch gate on VSS above 160 kHz
* TSELB5 sits at VDD in detector mode, and its channel charge would couple supply
* ripple into XIN. The switch closes slowly after test mode and opens at once.
Xrdetgate TSELB5 detgate VSS sky130_fd_pr__res_high_po w=0.35 l=500 $ 500 kOhm
Xcdetgate detgate VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, 1 us with 500 kOhm
Xndetoff detgate TSEL5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ opens the switch within a few ns of TSEL
Xpsdet DET TSEL5 XIN VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ off at 0.6 V, kept for partial charge balance

* force the test current
Xrtest TESTIN rtest VSS sky130_fd_pr__res_high_po w=0.35 l=500.7 $ 0.5 MOhm
Xnstest rtest TSEL5 XIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ in series with 0.5 MOhm, size is free
Xpstest rtest TSELB5 XIN VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ matches nstest

* shunt XIN in TEST
Xnsref rref TSEL5 XIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ switch sits on XIN, so the resistor leaves XIN in detector mode
Xpsref rref TSELB5 XIN VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ matches nsref
Xrref rref VREF VSS sky130_fd_pr__res_high_po w=0.35 l=1002.5 $ 1 MOhm

* add wire load
Cxin XIN VSS 20f $ XIN wire
Cng NG VSS 10f $ NG wire

.ends cmi_input
