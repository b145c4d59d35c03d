* heskim bias start-up from a zero state

.include channel.inc

* idle channel; EN rises at 2 us
.param t_enable=2u
vl_en L_EN 0 pwl(0 0 {t_enable} 0 {t_enable+5n} {vddd})
vl_rst L_RST 0 {vddd}
vl_mem L_MEM 0 0
vl_sub L_SUB 0 0
vl_ka L_KA 0 0
vl_smp L_SMP 0 0
vl_dump L_DUMP 0 {vddd}
vl_tsel L_TSEL 0 0
vskim VDD SKIMS dc 0
idetector DET 0 dc 100n

* enable time for the control block
vtiming TIMING 0 {t_enable}

.control
set num_threads=1
save v(xdut.xbias.src) v(timing)

* start every node from zero
tran 5n 40u uic
let enable_s = v(timing)[0]

* the core current is the drop on its resistor over that resistor
let core = v(xdut.xbias.src)
meas tran core_final avg core from=35u to=40u
let core_error = abs(core / core_final - 1)
meas tran t_core when core_error=0.02 cross=last
let settle_us = 1e6 * (t_core - enable_s)
print core_final settle_us
.endc
