* heskim level shifter delay and edges

* supplies and a 1.8 V logic input with 1 ns edges through 100 ohm
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vinput INS 0 pulse(0 {vddd} 100n 1n 1n 199n 400n)
rinput INS IN 100
xshift IN OUT OUTB VDDD VDD 0 level_shifter

* each output drives about one switch's gates
cout OUT 0 30f
coutb OUTB 0 30f


.control
set num_threads=1
save v(in) v(out) v(outb) v(vdd) v(vddd)
tran 20p 500n
let half_in = v(vddd)[0] / 2
let half_out = v(vdd)[0] / 2
let low_out = 0.1 * v(vdd)[0]
let high_out = 0.9 * v(vdd)[0]
meas tran delay_rise trig v(in) val=$&half_in rise=1 targ v(out) val=$&half_out rise=1
meas tran delay_fall trig v(in) val=$&half_in fall=1 targ v(out) val=$&half_out fall=1
meas tran delay_rise_b trig v(in) val=$&half_in rise=1 targ v(outb) val=$&half_out fall=1
meas tran delay_fall_b trig v(in) val=$&half_in fall=1 targ v(outb) val=$&half_out rise=1
meas tran edge_rise trig v(out) val=$&low_out rise=1 targ v(out) val=$&high_out rise=1
meas tran edge_fall trig v(out) val=$&high_out fall=1 targ v(out) val=$&low_out fall=1
let delay_ns = 1e9 * delay_rise
print delay_ns
let delay_ns = 1e9 * delay_fall
print delay_ns
let delay_ns = 1e9 * delay_rise_b
print delay_ns
let delay_ns = 1e9 * delay_fall_b
print delay_ns
let edge_ns = 1e9 * edge_rise
print edge_ns
let edge_ns = 1e9 * edge_fall
print edge_ns
.endc
