* heskim channel
.subckt heskim DET TESTIN VREF VSKIM OUT L_EN L_RST L_MEM L_SUB L_KA L_SMP L_DUMP L_TSEL VDD VDDD VSS

* phase drivers
xshift_en L_EN EN5 ENB5 VDDD VDD VSS level_shifter
xshift_rst L_RST RST5 RSTB5 VDDD VDD VSS level_shifter
xshift_mem L_MEM MEM5 MEMB5 VDDD VDD VSS level_shifter
xshift_sub L_SUB SUB5 SUBB5 VDDD VDD VSS level_shifter
xshift_ka L_KA KA5 KAB5 VDDD VDD VSS level_shifter
xshift_smp L_SMP SMP5 SMPB5 VDDD VDD VSS level_shifter
xshift_dump L_DUMP DUMP5 DUMPB5 VDDD VDD VSS level_shifter
xshift_tsel L_TSEL TSEL5 TSELB5 VDDD VDD VSS level_shifter

* reference
xbias EN5 ENB5 NB NC PB PC VDD VSS bias
xfilter PB PBF NB VDD VSS bias_filter

* input stage
xamplifier VREF XIN NG NB NC PB PC VDD VSS cmi_amplifier
xinput DET TESTIN XIN ND NG VREF KA5 KAB5 TSEL5 TSELB5 NB NC VDD VSS cmi_input
xmirror ND ND VINT X5 PBF VDD VSS cmi_mirror
xskim VSKIM XIN VDD VSS skim

* background memory
xmemory X5 SUBOUT MEM5 MEMB5 DUMP5 DUMPB5 SUB5 SUBB5 NB NC VDD VSS memory
xreturn SUBOUT XIN NB NC VDD VSS mirror_1to5

* integrator and output
xintegrator VINT OUT VREF RST5 RSTB5 SMP5 SMPB5 KA5 KAB5 NB NC PB PC VDD VSS integrator

* estimated wire loads between blocks
cwire_xin XIN VSS 40f $ input node runs past skim, 1:5 output and keep-alive
cwire_ng NG VSS 15f
cwire_nd ND VSS 20f
cwire_vint VINT VSS 25f
cwire_x5 X5 VSS 20f
cwire_subout SUBOUT VSS 20f
cwire_nb NB VSS 30f $ bias nets reach every block
cwire_nc NC VSS 30f
cwire_pb PB VSS 30f
cwire_pc PC VSS 30f
cwire_pbf PBF VSS 20f $ filtered line to cmi_mirror alone
.ends heskim
