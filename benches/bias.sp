* heskim detector bias against detector current

.include channel.inc
.include static.inc

* skim off, detector current swept from 0 to 1.5 uA
vskim VDD SKIMS dc 0
idetector DET 0 dc 0

.control
set num_threads=1
save v(det) v(xdut.xin)
* 50 nA steps: a 10 nA sweep at each corner gave its extremes at the two ends, and
* every point here falls back on gmin stepping, about 1.6 s of CPU a point
dc idetector 0 1.5u 50n
meas dc det_high max v(det)
meas dc det_low min v(det)
meas dc det_at_zero find v(det) at=0
let change_mv = 1000 * (det_high - det_low)
print det_at_zero change_mv
.endc
