* heskim held in its integrating state

* phase inputs at logic levels: enabled, reset closed, keep-alive on, x5 to the dump
vl_en L_EN 0 {vddd}
vl_rst L_RST 0 {vddd}
vl_mem L_MEM 0 0
vl_sub L_SUB 0 0
vl_ka L_KA 0 {vddd}
vl_smp L_SMP 0 0
vl_dump L_DUMP 0 {vddd}
vl_tsel L_TSEL 0 0
