* heskim memorise block for the model

* The input stage, memory and return mirror run frames 0 to 2 on the channel's
* timing from a zero state. The phases come from sources through the channel's
* shifters, the coarse skim is an ideal current and VINT is held at the reset level.
* The integrator runs beside them, because its keep-alive copy loads the bias lines.

* supplies from a zero state, as in the channel
vdd VDD 0 dc {vdd} pwl(0 0 1n {vdd})
vddd VDDD 0 dc {vddd} pwl(0 0 1n {vddd})
vref_source REFS 0 dc 0.6 pwl(0 0 1n 0.6)
vdetector_return DRET 0 dc 0.6 pwl(0 0 1n 0.6)

* phases at logic levels, frame k from 3 us + 16 us k as the sequencer runs them
.param t_frame0=3u t_frame=16u
vl_en L_EN 0 pwl(0 0 2u 0 2.001u {vddd})
vl_mem L_MEM 0 pulse(0 {vddd} {t_frame0+0.5u} 1n 1n {4u-1n} {t_frame})
vl_dump L_DUMP 0 pulse({vddd} 0 {t_frame0+0.5u} 1n 1n {4.5u-1n} {t_frame})
vl_sub L_SUB 0 pulse(0 {vddd} {t_frame0+5u} 1n 1n {11u-1n} {t_frame})
vl_ka L_KA 0 pulse(0 {vddd} {t_frame0+5u} 1n 1n {11u-1n} {t_frame})
vl_tsel L_TSEL 0 0

.subckt model_frames VDD VDDD REFS DRET L_EN L_MEM L_DUMP L_SUB L_KA L_TSEL background=250n skim_current=125n

* reference and detector
rref_source REFS VREF 1k
rdetector DET DRET 1meg
cdetector DET 0 1p
idetector DET 0 pwl(0 0 1n {background})

* phase drivers
xshift_en L_EN EN5 ENB5 VDDD VDD 0 level_shifter
xshift_mem L_MEM MEM5 MEMB5 VDDD VDD 0 level_shifter
xshift_sub L_SUB SUB5 SUBB5 VDDD VDD 0 level_shifter
xshift_ka L_KA KA5 KAB5 VDDD VDD 0 level_shifter
xshift_dump L_DUMP DUMP5 DUMPB5 VDDD VDD 0 level_shifter
xshift_tsel L_TSEL TSEL5 TSELB5 VDDD VDD 0 level_shifter

* blocks as cells/heskim.sp wires them, with sense sources at the memory ports
xbias EN5 ENB5 NB NC PB PC VDD 0 bias
xfilter PB PBF NB VDD 0 bias_filter
xamplifier VREF XIN NG NB NC PB PC VDD 0 cmi_amplifier
xinput DET TESTIN XIN ND NG VREF KA5 KAB5 TSEL5 TSELB5 NB NC VDD 0 cmi_input
xmirror ND ND X1 X5 PBF VDD 0 cmi_mirror
xmemory X5M SUBM MEM5 MEMB5 DUMP5 DUMPB5 SUB5 SUBB5 NB NC VDD 0 memory
xreturn SUBOUT XRET NB NC VDD 0 mirror_1to5
vx5_sense X5 X5M 0
vsub_sense SUBOUT SUBM 0
vreturn_sense XRET XIN 0
rtestin_open TESTIN 0 1g

* coarse skim, and the integrator input held at the reset level
iskim VDD XIN dc {skim_current}
vint X1 0 0.6

* the integrator in reset on a node of its own at that level, so that its keep-alive
* copy switches on NB and NC at h0 and h10 as in the channel
xintegrator VCOPY OUTC VREF VDD 0 VDD 0 KA5 KAB5 NB NC PB PC VDD 0 integrator
vcopy VCOPY 0 0.6

* wire loads of cells/heskim.sp
cwire_xin XIN 0 40f
cwire_ng NG 0 15f
cwire_nd ND 0 20f
cwire_vint X1 0 25f
cwire_x5 X5 0 20f
cwire_subout SUBOUT 0 20f
cwire_nb NB 0 30f
cwire_nc NC 0 30f
cwire_pb PB 0 30f
cwire_pc PC 0 30f

.ends model_frames
