* heskim memory held current against the stored current

* supplies and the channel's own bias
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vl_en L_EN 0 {vddd}
xshift_en L_EN EN5 ENB5 VDDD VDD 0 level_shifter
xbias EN5 ENB5 NB NC PB PC VDD 0 bias

* phases through the channel's shifters: a long settling memorise, then a 4 us one;
* DUMP falls as MEM closes, as in the frame
.param stored=250n
vl_mem L_MEM 0 pwl(0 0 3u 0 3.001u {vddd} 13u {vddd} 13.001u 0 15u 0 15.001u {vddd} 19u {vddd} 19.001u 0)
vl_dump L_DUMP 0 pwl(0 {vddd} 3u {vddd} 3.001u 0 13.5u 0 13.501u {vddd} 15u {vddd} 15.001u 0 19.5u 0 19.501u {vddd})
vl_sub L_SUB 0 pwl(0 0 13.5u 0 13.501u {vddd} 14.5u {vddd} 14.501u 0 19.5u 0 19.501u {vddd})
xshift_mem L_MEM MEM5 MEMB5 VDDD VDD 0 level_shifter
xshift_dump L_DUMP DUMP5 DUMPB5 VDDD VDD 0 level_shifter
xshift_sub L_SUB SUB5 SUBB5 VDDD VDD 0 level_shifter

* stored current, and the 1:5 mirror with its output on a held input node
ix5 VDD X5 dc {stored}
xmemory X5 SUBM MEM5 MEMB5 DUMP5 DUMPB5 SUB5 SUBB5 NB NC VDD 0 memory
vsense SUBOUT SUBM 0
xreturn SUBOUT XIN NB NC VDD 0 mirror_1to5
vinput XIN 0 0.6
vstored STV 0 {stored}


.control
set num_threads=1
save i(vsense) v(stv) v(xmemory.mg) v(xmemory.k) v(xmemory.d)
tran 2n 31u 0 5n

* held current 11 us after MEM opens, against the stored current
meas tran held avg i(vsense) from=29.5u to=30.5u
let held_error_pct = 100 * (held / v(stv)[0] - 1)

* gate step when MEM opens, and the cascode's drain-source voltage while memorising
meas tran gate_closed find v(xmemory.mg) at=18.95u
meas tran gate_open find v(xmemory.mg) at=19.4u
meas tran cascode_drain find v(xmemory.k) at=18.95u
meas tran cascode_source find v(xmemory.d) at=18.95u
let gate_step_mv = 1000 * (gate_open - gate_closed)
let cascode_vds_mv = 1000 * (cascode_drain - cascode_source)
print held_error_pct gate_step_mv cascode_vds_mv
.endc
