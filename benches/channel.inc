* heskim channel fixture

* supplies
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}

* bias reference, 0.6 V through 1 kOhm
vref_source REFS 0 0.6
rref_source REFS VREF 1k

* detector shunt and capacitance; each bench adds its own photocurrent sink on DET
rdetector DET DRET 1meg
vdetector_return DRET 0 0.6
cdetector DET 0 1p

* coarse skim voltage below VDD through 10 kOhm
rskim_source SKIMS VSKIM 10k

* channel with its output load
xdut DET TESTIN VREF VSKIM OUT L_EN L_RST L_MEM L_SUB L_KA L_SMP L_DUMP L_TSEL VDD VDDD 0 heskim
cload OUT 0 2p
rtestin_open TESTIN 0 1g

.include ../cells/heskim.sp
