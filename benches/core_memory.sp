* memory held current against the stored current, on ideal phases

* supplies and the bias levels of the channel at typical
vdd VDD 0 {vdd}
vnb NB 0 0.772
vnc NC 0 1.076

* phases with 10 ns edges: a long settling memorise, then a 4 us one;
* DUMP falls as MEM closes, as in the frame
.param stored=250n
vmem MEM5 0 pwl(0 0 3u 0 3.01u {vdd} 13u {vdd} 13.01u 0 15u 0 15.01u {vdd} 19u {vdd} 19.01u 0)
vmemb MEMB5 0 pwl(0 {vdd} 3u {vdd} 3.01u 0 13u 0 13.01u {vdd} 15u {vdd} 15.01u 0 19u 0 19.01u {vdd})
vdump DUMP5 0 pwl(0 {vdd} 3u {vdd} 3.01u 0 13.5u 0 13.51u {vdd} 15u {vdd} 15.01u 0 19.5u 0 19.51u {vdd})
vdumpb DUMPB5 0 pwl(0 0 3u 0 3.01u {vdd} 13.5u {vdd} 13.51u 0 15u 0 15.01u {vdd} 19.5u {vdd} 19.51u 0)
vsub SUB5 0 pwl(0 0 13.5u 0 13.51u {vdd} 14.5u {vdd} 14.51u 0 19.5u 0 19.51u {vdd})
vsubb SUBB5 0 pwl(0 {vdd} 13.5u {vdd} 13.51u 0 14.5u 0 14.51u {vdd} 19.5u {vdd} 19.51u 0)

* stored current into X5, and SUBOUT held near the return mirror's diode level
ix5 VDD X5 dc {stored}
vsense SUBOUT 0 {vdd - 1.3}
vstored STV 0 {stored}
xdut X5 SUBOUT MEM5 MEMB5 DUMP5 DUMPB5 SUB5 SUBB5 NB NC VDD 0 memory

.control
set num_threads=1
save i(vsense) v(stv)
tran 2n 31u 0 5n

* held current 11 us after MEM opens, against the stored current
meas tran held avg i(vsense) from=29.5u to=30.5u
let held_error_pct = 100 * (-held / v(stv)[0] - 1)
print held_error_pct
.endc
.end
