* integrator

.subckt integrator VINT OUT VREF RST5 RSTB5 SMP5 SMPB5 KA5 KAB5 NB NC PB PC VDD VSS

* integration capacitor
Xcint1 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2 $ 0.75 pF, a quarter of Cint
Xcint2 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2 $ 0.75 pF
Xcint3 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2 $ 0.75 pF
Xcint4 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2 $ 0.75 pF
Cwint VINT VSS 10f $ wire across the Cint array

* reset switch
Xrst VINT RST5 VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68 $ 3.9 V drive at VREF, resets 3 pF in ns
Xrstd VINT RSTB5 VINT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ half of Xrst, takes its injected charge

* sample switch and hold capacitor
Xsmpn VINT SMP5 HOLD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68 $ twice the minimum width, so the dummy can be half
Xsmpp VINT SMPB5 HOLD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68 $ conducts at the top of the range
* The dummies switch a few ns after the sample switch, from two local inverters on
* SMP5, so each takes its charge from HOLD after the switch is open. Driven from
* SMPB5 and SMP5 directly, they turned on while the switch still conducted and drew
* part of their charge from VINT.
Xsmpdn HOLD SMPDB HOLD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ half-size dummy: without it the nfet's charge left a 4.4 mV pedestal on 300 fF
Xsmpdp HOLD SMPD HOLD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ half-size dummy for the pfet
Xdlyp1 SMPDB SMP5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ delay inverter; drives two small gates only
Xdlyn1 SMPDB SMP5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum
Xdlyp2 SMPD SMPDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ second inverter, the pfet dummy's gate
Xdlyn2 SMPD SMPDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum
Xchold HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 300 fF

* source follower
Xfol VSS HOLD OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=81 ps=81 $ near weak inversion, keeps OUT within 4.05 V at VINT 2.6 V
Xload LOADC PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=45 l=1 ad=22.5 as=22.5 pd=91 ps=91 $ 45 times a unit's W/L, about 4.5 uA; short, so PB carries 0.1 pF, not the 7 pF of 180 units
Xloadc OUT PC LOADC LOADC sky130_fd_pr__pfet_g5v0d10v5 w=90 l=0.5 ad=45 as=45 pd=181 ps=181 $ own well on LOADC, drain leakage stays inside the load current
Cwout OUT VSS 20f $ route to the output pad

* keep-alive copy
Xkasw VINT KA5 KAD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68 $ small, series with the cascodes
Xkad VINT KAB5 VINT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ half of Xkasw, KA opens on the sampling edge
Xkac1 KAD NC KAS1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5 $ cascode unit as on XIN
Xkac2 KAD NC KAS2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5 $ cascode unit as on XIN
Xkac3 KAD NC KAS3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5 $ cascode unit as on XIN
Xkac4 KAD NC KAS4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5 $ cascode unit as on XIN
Xkau1 KAS1 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.75 l=20 ad=1.875 as=1.875 pd=8.5 ps=8.5 $ 18.75 nA unit, matches the keep-alive sink
Xkau2 KAS2 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.75 l=20 ad=1.875 as=1.875 pd=8.5 ps=8.5 $ 18.75 nA unit, matches the keep-alive sink
Xkau3 KAS3 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.75 l=20 ad=1.875 as=1.875 pd=8.5 ps=8.5 $ 18.75 nA unit, matches the keep-alive sink
Xkau4 KAS4 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.75 l=20 ad=1.875 as=1.875 pd=8.5 ps=8.5 $ 18.75 nA unit, matches the keep-alive sink

.ends integrator
