* cmi amplifier
.subckt cmi_amplifier VREF XIN NG NB NC PB PC VDD VSS

* source the tail
Xptail tail PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 m=32 $ 32 units, 800 nA, no matching needed

* compare VREF with XIN
Xpinref foldl VREF tail tail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5 $ long and narrow, strong inversion at 400 nA
Xpinxin foldr XIN tail tail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5 $ matches pinref

* fold into the sinks
Xnsinkl1 foldl NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkl2 foldl NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkl3 foldl NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkl4 foldl NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkl5 foldl NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkl6 foldl NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkl7 foldl NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkl8 foldl NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkl9 foldl NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkl10 foldl NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkl11 foldl NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkl12 foldl NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkl13 foldl NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkl14 foldl NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkl15 foldl NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkl16 foldl NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkl17 foldl NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkl18 foldl NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkl19 foldl NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkl20 foldl NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkl21 foldl NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkl22 foldl NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkl23 foldl NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkl24 foldl NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkr1 foldr NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkr2 foldr NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkr3 foldr NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkr4 foldr NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkr5 foldr NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkr6 foldr NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkr7 foldr NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkr8 foldr NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkr9 foldr NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkr10 foldr NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkr11 foldr NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkr12 foldr NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkr13 foldr NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkr14 foldr NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkr15 foldr NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkr16 foldr NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkr17 foldr NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkr18 foldr NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkr19 foldr NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkr20 foldr NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkr21 foldr NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkr22 foldr NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkr23 foldr NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xnsinkr24 foldr NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 24 carry 600 nA
Xncascl mirl NC foldl VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=16 as=16 pd=65 ps=65 $ unit cascode density at 200 nA, so the sinks keep 0.3 V
Xncascr NG NC foldr VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=16 as=16 pd=65 ps=65 $ matches ncascl

* mirror onto NG
Xploadl loadl mirl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 $ unit density at 200 nA, short to keep the mirror pole high
Xploadr loadr mirl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 $ matches ploadl
Xpcascl mirm PC loadl VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=16 as=16 pd=65 ps=65 $ unit cascode density at 200 nA
Xpcascr outm PC loadr VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=16 as=16 pd=65 ps=65 $ matches pcascl
Xpstackl mirl PD mirm VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=16 as=16 pd=65 ps=65 $ second cascode takes most of the drop, because impact ionization in a single cascode limits the gain at 5.5 V
Xpstackr NG PD outm VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=16 as=16 pd=65 ps=65 $ matches pstackl

* bias the second cascode
Xnpdsink pdsink NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit
Xnpdcasc PD NC pdsink VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5 $ unit cascode
Xppd1 pdmid pdmid VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ two unit diodes put PD near VDD - 2.2 V
Xppd2 PD PD pdmid VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ second unit diode

* hold NG above a floor
* An over-subtraction beyond the keep-alive cuts MIN off and drives NG to ground,
* and recovery from there used up the next memorise window. The follower holds NG
* near 0.8 V, so MIN is back within a few hundred ns of h0.
xfloorsrc FLOOR PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ one unit, 25 nA
xfloordiode FLOOR FLOOR VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.25 as=0.25 pd=2 ps=2 $ narrow, so the floor sits one strong Vgs above VREF
xfloor VDD FLOOR NG VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21 $ wide, holds NG against the full sink of the output

* set the unity-gain frequency
Xccomp NG ZERO sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF, unity gain near 500 kHz with MIN
Xrzero ZERO VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1002 $ 1 MOhm, zero near 320 kHz

.ends cmi_amplifier
