* mirror_1to5 output over its diode current at 250 nA

* supplies, the cascode level and the trickle sink off
vdd VDD 0 {vdd}
vnb NB 0 0
vnc NC 0 1.076

* memory current out of SUBOUT, output into a held input node
isub SUBOUT 0 dc 250n
vxin XIN 0 0.6
xdut SUBOUT XIN NB NC VDD 0 mirror_1to5

.control
set num_threads=1
op
let ratio_error_pct = 100 * (i(vxin) / (0.2 * 250n) - 1)
print ratio_error_pct
.endc
.end
