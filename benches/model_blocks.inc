* heskim blocks for the model

* Every wrapper takes its bias from one bias cell at the top. Its mismatch moves a
* keep-alive sink and its copy, or the trickle in memorise and in integration,
* together. Sense sources hold XIN and VINT at 0.6 V, where the input loop and the
* reset hold them.

.include skim_setting.inc

* cmi_mirror on an ideal input, x1 at the reset level and x5 at the memorise level
.subckt model_mirror NB NC PB PC input=100n x5_level=1
vsupply VDD 0 {vdd}
iinput ND 0 dc {input}
vx1 X1 0 0.6
vx5 X5 0 {x5_level}
xmirror ND ND X1 X5 PB VDD 0 cmi_mirror
.ends model_mirror

* memory diode-connected on an ideal x5 current, as in memorise
.subckt model_memory NB NC PB PC stored=1u
vsupply VDD 0 {vdd}
ix5 VDD X5 dc {stored}
vsubout SUBOUT 0 {vdd - 1.3}
xmemory X5 SUBOUT VDD 0 0 VDD 0 VDD NB NC VDD 0 memory
.ends model_memory

* mirror_1to5 with an ideal memory current on SUBOUT
.subckt model_return NB NC PB PC held=1u
vsupply VDD 0 {vdd}
iheld SUBOUT 0 dc {held}
vxin XIN 0 0.6
xreturn SUBOUT XIN NB NC VDD 0 mirror_1to5
.ends model_return

* keep-alive sink on XIN and its copy on VINT, both on, MIN off
.subckt model_keepalive NB NC PB PC
vsupply VDD 0 {vdd}
vref VREF 0 0.6
vdet DET 0 0.6
vng NG 0 0
vnd ND 0 {vdd}
rtestin TESTIN 0 1g
vxin XIN 0 0.6
vvint VINT 0 0.6
xinput DET TESTIN XIN ND NG VREF VDD 0 0 VDD NB NC VDD 0 cmi_input
xintegrator VINT OUT VREF 0 VDD VDD 0 VDD 0 NB NC PB PC VDD 0 integrator
.ends model_keepalive

* coarse skim into XIN, its gate from a replica on SKIMS
.subckt model_skim SKIMS
vsupply VDD 0 {vdd}
rskim_source SKIMS VSKIM 10k
xskim VSKIM XIN VDD 0 skim
vxin XIN 0 0.6
.ends model_skim

* memory alone on an ideal x5 current, through a warm-up memorise and one frame
* SUBOUT is held near the 1:5 diode's level, and MEM has a shifter of its own
* because the edge on the switch sets how its charge divides.
.subckt model_memory_frame VDD VDDD L_MEM DUMP5 DUMPB5 SUB5 SUBB5 NB NC stored=1u
xshift_mem L_MEM MEM5 MEMB5 VDDD VDD 0 level_shifter
ix5 VDD X5 dc {stored}
vsubout SUBOUT 0 {vdd - 1.3}
xmemory X5 SUBOUT MEM5 MEMB5 DUMP5 DUMPB5 SUB5 SUBB5 NB NC VDD 0 memory
.ends model_memory_frame
