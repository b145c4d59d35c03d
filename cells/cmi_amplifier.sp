* cmi amplifier
.subckt cmi_amplifier VREF XIN NG NB NC PB PC VDD VSS

* source the tail
Xptail tail PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 m=20 $ 20 units, 500 nA, no matching needed

* compare VREF with XIN
Xpinref foldl VREF tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=81 ps=81 $ wide, weak inversion at 250 nA for the most gm per current
Xpinxin foldr XIN tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=81 ps=81 $ matches pinref

* fold into the sinks
* The sinks carry more than the whole tail, so neither branch runs dry in overload
* and the mirror answers at once when XIN comes back.
Xnsinkl foldl SG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=15 ad=0.5 as=0.5 pd=3 ps=3 $ 600 nA, long, so its gm and noise stay low
Xnsinkr foldr SG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=15 ad=0.5 as=0.5 pd=3 ps=3 $ matches nsinkl
Xncascl mirl CB foldl VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17 $ small, so the fold poles stay high
Xncascr NG CB foldr VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17 $ matches ncascl

* bias the sinks and their cascodes
Xpsinkbias CB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 m=6 $ 150 nA
Xncascbias CB CB SG VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81 $ wide, so the fold nodes sit below SG
Xnsinkbias SG SG SGMID VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=15 ad=0.25 as=0.25 pd=2 ps=2 $ two in series act as l=30, a quarter of the sink's W/L
Xnsinkbias2 SGMID SG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=15 ad=0.25 as=0.25 pd=2 ps=2 $ lower half

* mirror onto NG
Xploadl loadl mirl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9 $ long, low gm at 350 nA
Xploadr loadr mirl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9 $ matches ploadl
Xpcascl mirm PC loadl VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=8 as=8 pd=33 ps=33 $ wide, so the load keeps its drop
Xpcascr outm PC loadr VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=8 as=8 pd=33 ps=33 $ matches pcascl
Xpstackl mirl PD mirm VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=4 as=4 pd=17 ps=17 $ second cascode takes most of the drop, because impact ionization in a single cascode limits the gain at 5.5 V
Xpstackr NG PD outm VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=4 as=4 pd=17 ps=17 $ matches pstackl

* bias the second cascode
* The stack is long because at l=2 its 3 V of drop at 5.5 V and 70 C ionized
* 80 nA into NG, which showed as 11 mV of offset on XIN.
Xnpdsink pdsink NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 m=4 $ 100 nA, so PD settles soon after EN
Xnpdcasc PD NC pdsink VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5 m=4 $ cascode
Xppd1 pdmid pdmid VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17 $ two diodes put PD 2 to 2.4 V below VDD
Xppd2 PD PD pdmid VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17 $ second diode

* hold NG above a floor
* An over-subtraction cuts MIN off and drives NG down. The follower stops NG where
* MIN, with its source back on VREF, would carry under 1 nA, so NG has only a few
* hundred mV to climb when SUB opens. A higher floor would leak into NG at the
* 50 nA operating point and offset XIN.
Xpfloorsrc FLOOR PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ one unit, 25 nA
Xnfloorcopy FLOOR FLOOR FM VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21 $ copy of the follower
Xnmincopy FM FM VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1 ad=12 as=12 pd=49 ps=49 $ six times MIN, so MIN itself would carry 4 nA at this gate
Xnfloor VDD FLOOR NG VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21 $ holds NG against the whole tail

* set the unity-gain frequency
* Faster settings leave MIN ringing at h9 at 100 nA on the fast corners, slower
* ones leave it short on ss_cold. Both move the residual there by 2 to 3 nA.
Xccomp NG ZERO sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF against the pair's 6 uS
Xrzero ZERO VSS VSS sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kOhm, gm times R below one keeps the noise band near the unity-gain frequency

.ends cmi_amplifier
