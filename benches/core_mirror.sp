* cmi_mirror x5 over x1 at 250 nA

* supplies and a pull-up bias near the channel's at typical
vdd VDD 0 {vdd}
vpb PB 0 {vdd - 1.03}

* input current out of the diode side, both outputs held at the memory's level
iin ND 0 dc 250n
vx1 X1 0 1.0
vx5 X5 0 1.0
xdut ND ND X1 X5 PB VDD 0 cmi_mirror

.control
set num_threads=1
op
let ratio_error_pct = 100 * (i(vx5) / (5 * i(vx1)) - 1)
print ratio_error_pct
.endc
.end
