* memory

.subckt memory X5 SUBOUT MEM5 MEMB5 DUMP5 DUMPB5 SUB5 SUBB5 NB NC VDD VSS

* memory transistor and cascode
* The second cascode keeps the first below 1.5 V drain-source while M sits near
* SUBOUT, because impact ionization at 3 V and more adds up to 0.5 % to the held current.
xmem D MG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=2 as=2 pd=9 ps=9 $ 0.5 V overdrive at 2.5 uA, so it stays saturated with D near 0.6 V
xcas K VC D VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41 $ wide, so its Vdsat stays small at 2.5 uA
xshd M VS K VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5 $ small, so the swing of K barely moves VS
xcm MG VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF hold capacitor

* sampling switch and dummies
xsn M MEM5 MG VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.92 l=0.5 ad=0.46 as=0.46 pd=2.84 ps=2.84 $ over twice the dummy, because MEMB5 turns the dummies on before MEM5 falls and a 2:1 pair left 1.1 mV on MG
xsp M MEMB5 MG VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68 $ complementary charge
xdn MG MEMB5 MG VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ half-size dummy
xdp MG MEM5 MG VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ half-size dummy

* x5 steering
xsx X5 DUMPB5 M VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ X5 below 2 V, so an nfet alone conducts
xsd X5 DUMP5 DMP VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ same as the memory side
xdd DMP DMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=2 as=2 pd=9 ps=9 $ copy of the memory transistor, so X5 keeps its level

* sub switch
xsubn M SUB5 SUBOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ conducts while SUBOUT is below about 3.5 V
xsubp M SUBB5 SUBOUT VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ conducts while SUBOUT is above about 1.5 V

* cascode gate bias
xbsink N1 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 m=4 $ four unit sinks, 100 nA, so P1 settles within 1 us of enable
xbcas P1 NC N1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5 m=4 $ unit cascodes
xbdiode P1 P1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5 $ turns the sink into a source; short, so P1 carries little gate
xbsource VS P1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5 m=4 $ 400 nA, so VC and VS charge their 0.6 pF within a few us of enable; bias, no matching needed
xbshield VS VS VC VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9 $ puts VS about 1.2 V above VC at 400 nA
xbupper VC VC N2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=20 as=20 pd=81 ps=81 $ the cascode's W/L times 16 at 16 times the current, small gate on VC
xblower N2 N2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=6 ad=4 as=4 pd=17 ps=17 $ shorter copy of the memory transistor at 16 times its current, so D tracks its gate voltage
xcbias VC VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds VC against the swing of K
xcshield VS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds VS against the swing of M

.ends memory
