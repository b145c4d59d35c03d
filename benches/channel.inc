* heskim channel fixture

* supplies
* A transient starts with every source at 0 V, so its operating point is the
* channel's zero state, and the sources step up in 1 ns. DC analyses and .noise
* use the dc values. The start-up bench delays or slows either ramp (t_vdd, vdd_ramp,
* t_vddd, vddd_ramp) and dips VDD to vdd_dip for 5 us from t_dip, with 1 us edges.
* By default the dip lies past the end of every run.
.param t_vdd=0 vdd_ramp=1n t_dip=1 vdd_dip={vdd} t_vddd=0 vddd_ramp=1n
vdd VDD 0 dc {vdd} pwl(0 0 {t_vdd} 0 {t_vdd+vdd_ramp} {vdd} {t_dip} {vdd} {t_dip+1u} {vdd_dip} {t_dip+6u} {vdd_dip} {t_dip+7u} {vdd})
vddd VDDD 0 dc {vddd} pwl(0 0 {t_vddd} 0 {t_vddd+vddd_ramp} {vddd})

* bias reference, 0.6 V through 1 kOhm
vref_source REFS 0 dc 0.6 pwl(0 0 1n 0.6)
rref_source REFS VREF 1k

* detector shunt and capacitance; each bench adds its own photocurrent sink on DET
rdetector DET DRET 1meg
vdetector_return DRET 0 dc 0.6 pwl(0 0 1n 0.6)
cdetector DET 0 1p

* coarse skim voltage below VDD through 10 kOhm
rskim_source SKIMS VSKIM 10k

* channel with its output load
xdut DET TESTIN VREF VSKIM OUT L_EN L_RST L_MEM L_SUB L_KA L_SMP L_DUMP L_TSEL VDD VDDD 0 heskim
cload OUT 0 2p
rtestin_open TESTIN 0 1g

.include ../cells/heskim.sp
