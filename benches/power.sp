* heskim power at 1 uA background

.include channel.inc
.include sequenced.inc
.include skim_setting.inc

.param background=1u
idetector DET 0 pwl(0 0 1n {background})

* coarse skim at half the background, from a replica settled before the transient
xsetting SET SETTING_VDD skim_setting target={background/2}
bskim SKIMS 0 v = max(v(VDD) - v(SET), 0)

.control
set num_threads=1
save v(l_rst) v(set) i(vdd) i(vddd) v(vdd) v(vddd)

* average both supplies over frame 2, from h12 to h12, after a zero-state start
tran 100n 41.2u
meas tran t_start when v(l_rst)=0.8 fall=2
meas tran t_stop when v(l_rst)=0.8 fall=3
let supply_power = -v(vdd) * i(vdd) - v(vddd) * i(vddd)
meas tran power_w avg supply_power from=$&t_start to=$&t_stop
let power_uw = power_w * 1e6
print power_uw
.endc
