* heskim memories of the pixels for the model

* Each pixel's memory runs on an ideal x5 current through a warm-up memorise, its
* hold, and one memorise of 4 us from 15 us, held from 19 us. The pixels share the
* bias and the SUB and DUMP shifters, and each has its own MEM shifter.

.include model_blocks.inc

* supplies from a zero state, bias enabled at 0.3 us
vdd VDD 0 dc {vdd} pwl(0 0 1n {vdd})
vddd VDDD 0 dc {vddd} pwl(0 0 1n {vddd})
ven EN5 0 pwl(0 0 0.3u 0 0.301u {vdd})
venb ENB5 0 pwl(0 0 1n {vdd} 0.3u {vdd} 0.301u 0)
xbias EN5 ENB5 NB NC PB PC VDD 0 bias

* phases at logic levels, SUB closing 0.5 us after MEM opens as at h9 and h10
vl_mem L_MEM 0 pwl(0 0 1u 0 1.001u {vddd} 9u {vddd} 9.001u 0 15u 0 15.001u {vddd} 19u {vddd} 19.001u 0)
vl_dump L_DUMP 0 pwl(0 {vddd} 1u {vddd} 1.001u 0 9.5u 0 9.501u {vddd} 15u {vddd} 15.001u 0 19.5u 0 19.501u {vddd})
vl_sub L_SUB 0 pwl(0 0 9.5u 0 9.501u {vddd} 14.5u {vddd} 14.501u 0 19.5u 0 19.501u {vddd})
xshift_dump L_DUMP DUMP5 DUMPB5 VDDD VDD 0 level_shifter
xshift_sub L_SUB SUB5 SUBB5 VDDD VDD 0 level_shifter
