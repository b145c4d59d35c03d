* bias reference
.subckt bias EN5 ENB5 NB NC PB PC VDD VSS

* set the core current
Xpcore1 nref pref VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9 $ long channel, core mirror with pcore2
Xpcore2 pref pref VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9 $ diode of the core mirror
Xncore1 nref nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21 $ reference side, moderate inversion at 250 nA
Xncore2_1 pref nref src VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21 $ one of eight, K = 8 against ncore1
Xncore2_2 pref nref src VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21 $ one of eight, K = 8 against ncore1
Xncore2_3 pref nref src VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21 $ one of eight, K = 8 against ncore1
Xncore2_4 pref nref src VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21 $ one of eight, K = 8 against ncore1
Xncore2_5 pref nref src VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21 $ one of eight, K = 8 against ncore1
Xncore2_6 pref nref src VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21 $ one of eight, K = 8 against ncore1
Xncore2_7 pref nref src VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21 $ one of eight, K = 8 against ncore1
Xncore2_8 pref nref src VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21 $ one of eight, K = 8 against ncore1
Xrcore src VSS VSS sky130_fd_pr__res_high_po w=0.35 l=360 $ sets 250 nA, tuned at tt

* make NB and NC
Xpcopy1 NC pref VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9 $ copy of pcore2
Xpcopy2 NC pref VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9 $ copy of pcore2, 500 nA with pcopy1
Xrnc NC NB VSS sky130_fd_pr__res_high_po w=0.35 l=600 $ 0.3 V at 500 nA
Xnunit1 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 20 share 500 nA
Xnunit2 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 20 share 500 nA
Xnunit3 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 20 share 500 nA
Xnunit4 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 20 share 500 nA
Xnunit5 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 20 share 500 nA
Xnunit6 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 20 share 500 nA
Xnunit7 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 20 share 500 nA
Xnunit8 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 20 share 500 nA
Xnunit9 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 20 share 500 nA
Xnunit10 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 20 share 500 nA
Xnunit11 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 20 share 500 nA
Xnunit12 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 20 share 500 nA
Xnunit13 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 20 share 500 nA
Xnunit14 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 20 share 500 nA
Xnunit15 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 20 share 500 nA
Xnunit16 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 20 share 500 nA
Xnunit17 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 20 share 500 nA
Xnunit18 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 20 share 500 nA
Xnunit19 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 20 share 500 nA
Xnunit20 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 20 share 500 nA
Cnb NB VSS 30f $ bias wire
Cnc NC VSS 30f $ bias wire

* make PB and PC
Xncopy1 PC nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21 $ copy of ncore1
Xncopy2 PC nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21 $ copy of ncore1
Xncopy3 PC nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21 $ copy of ncore1
Xncopy4 PC nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21 $ copy of ncore1, 1 uA with the other three, so PB slews from VDD in time
Xrpc PB PC VDD sky130_fd_pr__res_high_po w=0.35 l=300 $ 0.3 V at 1 uA
Xpunit1 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit2 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit3 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit4 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit5 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit6 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit7 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit8 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit9 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit10 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit11 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit12 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit13 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit14 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit15 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit16 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit17 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit18 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit19 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit20 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit21 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit22 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit23 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit24 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit25 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit26 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit27 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit28 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit29 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit30 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit31 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit32 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit33 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit34 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit35 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit36 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit37 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit38 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit39 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Xpunit40 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit, 40 share 1 uA
Cpb PB VSS 30f $ bias wire
Cpc PC VSS 30f $ bias wire

* kick the core on
Xpsense sense pref VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9 $ raises sense once the core conducts
Xpsnor1 norp ENB5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 $ NOR of sense and ENB5
Xpsnor2 kick sense norp VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 $ minimum logic size
Xnsnor1 kick sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 $ minimum logic size
Xnsnor2 kick ENB5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 $ minimum logic size
Xnkick pref kick VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 $ pulls the core mirror on until sense rises

* power down
Xnreset sense ENB5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ clears sense, so every enable restarts the kick
Xnoffref nref ENB5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ small, off in operation
Xpoffref pref EN5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ small, off in operation
Xnoffnb NB ENB5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ small, off in operation
Xnoffnc NC ENB5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ small, off in operation
Xpoffpb PB EN5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ small, off in operation
Xpoffpc PC EN5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ small, off in operation

.ends bias
