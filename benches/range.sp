* heskim integrator linear range

* supplies and reference
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vref_source REFS 0 0.6
rref_source REFS VREF 1k

* detector with a constant 800 nA, enough to ramp OUT past the top of its range in 14 us
.param signal=800n t_open=1u
rdetector DET DRET 1meg
vdetector_return DRET 0 0.6
cdetector DET 0 1p
idetector DET 0 dc {signal}
rtestin_open TESTIN 0 1g
vskim VSKIM VDD 0

* integrating phase: keep-alive and its copy on, sample switch closed, x5 to the dump
* Reset opens at t_open. The detector current is constant, so time stands for charge.
vl_en L_EN 0 {vddd}
vl_rst L_RST 0 pwl(0 {vddd} {t_open} {vddd} {t_open+1n} 0)
vl_mem L_MEM 0 0
vl_sub L_SUB 0 0
vl_ka L_KA 0 {vddd}
vl_smp L_SMP 0 {vddd}
vl_dump L_DUMP 0 {vddd}
vl_tsel L_TSEL 0 0
vopen OPENV 0 {t_open}

* channel with its output load
xdut DET TESTIN VREF VSKIM OUT L_EN L_RST L_MEM L_SUB L_KA L_SMP L_DUMP L_TSEL VDD VDDD 0 heskim
cload OUT 0 2p

.include ../cells/heskim.sp

.control
set num_threads=1
save v(out) v(openv)

* integrate from the settled reset state
tran 10n 15u
let open_s = v(openv)[0]
let before_open = open_s - 20n
meas tran reset_level find v(out) at=$&before_open
let swing = v(out) - reset_level
let top_v = vecmax(swing)
print reset_level top_v

* time lag of OUT behind the charge
* The follower trails VINT by some 40 ns on the ramp, which would read as a
* 10 mV offset against time. Held samples never see it, so the early ramp is
* extrapolated back to the reset level and charge is counted from there. The
* first 0.5 us, where the lag builds up, is left out of the comparison.
let at_one = open_s + 1u
let at_two = open_s + 2u
meas tran out_one find v(out) at=$&at_one
meas tran out_two find v(out) at=$&at_two
let slope_v_per_s = (out_two - out_one) / 1u
let lag_s = 1u - (out_one - reset_level) / slope_v_per_s
let start_s = open_s + lag_s
let compare_from = open_s + 0.5u
let lag_ns = 1e9 * lag_s
print lag_ns

* widest swing whose transfer stays within 0.3 % of it from the end-point line
* Each candidate swing S takes the line from the reset level to the first time
* OUT has risen by S, and every point in between must lie within 0.003 S of it.
let linear_range_v = 0
let candidate = 0.5
while candidate < top_v - 0.01
  let level = reset_level + candidate
  meas tran reach when v(out)=$&level rise=1 from=$&open_s
  let inside = (time ge compare_from) * (time le reach)
  let line = candidate * (time - start_s) / (reach - start_s)
  let deviation = vecmax(abs(swing - line) * inside)
  if deviation le 0.003 * candidate
    let linear_range_v = candidate
  end
  let candidate = candidate + 0.01
end
print linear_range_v
.endc
