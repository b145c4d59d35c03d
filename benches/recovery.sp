* heskim recovery from a scene change

.include channel.inc
.include sequenced.inc
.include skim_setting.inc

* background 1 uA, down to 650 nA in the middle of frame 2's integration, back in frame 5's
* The coarse skim stays at its 1 uA setting, so the memory holds 500 nA against
* a remainder of 150 nA after the step down: the worst over-subtraction in use.
.param high=1u low=650n t_edge=50n t_middle=11u
.param t_down={t_frame0+2*t_frame+t_middle} t_up={t_frame0+5*t_frame+t_middle}
idetector DET 0 pwl(0 0 1n {high} {t_down} {high} {t_down+t_edge} {low} {t_up} {low} {t_up+t_edge} {high})
xsetting SET SETTING_VDD skim_setting target={high/2}
bskim SKIMS 0 v = max(v(VDD) - v(SET), 0)

* values for the control block
vhigh_value HIGHV 0 {high}
vlow_value LOWV 0 {low}
vup_value UPV 0 {t_up}

.control
set num_threads=1
save v(out) v(l_rst) v(l_smp) v(set) v(vref) v(xdut.xin) v(xdut.vint) v(xdut.xintegrator.hold) v(highv) v(lowv) v(upv)
save @m.xdut.xintegrator.xkau1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xintegrator.xkau2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xintegrator.xkau3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xintegrator.xkau4.msky130_fd_pr__nfet_g5v0d10v5[id]

* run eight frames from a zero state and read frame 7's sample
* Two frames settle before the step. Every frame from the step on read within 0.1 nA
* of a nine-frame run that stepped in frame 3, at tt and ff_hot (design notes).
tran 100n 136.2u

* check the frame timing the stimulus assumes
* The window holds only a first h12 within 50 ns of 9 us. Otherwise the measure
* fails, and the print below rests on it, so the run is void.
meas tran t_first_h12 when v(l_rst)=0.8 fall=1 from=8.95u to=9.05u
let h12_offset_ns = 1e9 * (t_first_h12 - 9u)
print h12_offset_ns

* read the swing of frames 1 to 7, and XIN against VREF when MEM opens
let swings = vector(8)
let resets = vector(8)
let holds = vector(8)
let xin_h9 = vector(8)
let index = 1
while index < 8
  let edge = index + 1
  meas tran t_reset when v(l_rst)=0.8 fall=$&edge
  meas tran t_hold when v(l_smp)=0.8 fall=$&edge
  let at_level = t_reset - 20n
  let at_read = t_hold + 5u
  let at_h9 = t_reset - 1.5u
  meas tran level find v(out) at=$&at_level
  meas tran reading find v(out) at=$&at_read
  meas tran xin_at_h9 find v(xdut.xin) at=$&at_h9
  meas tran vref_at_h9 find v(vref) at=$&at_h9
  let swings[index] = reading - level
  let resets[index] = t_reset
  let holds[index] = t_hold
  let xin_h9[index] = 1000 * (xin_at_h9 - vref_at_h9)
  let index = index + 1
end

* gain from the follower gain, the integration time and the capacitance on VINT
* The capacitance is that of the kit's capacitors on VINT and the hold node, plus
* 52 fF of wiring and junctions, as in the residual bench. The follower gain comes
* from the second half of frame 5, where the step up leaves 350 nA to integrate.
let window_start = v(upv)[0] + 0.5u
let window_stop = holds[5] - 0.5u
let integration_s = holds[5] - resets[5]
meas tran hold_start find v(xdut.xintegrator.hold) at=$&window_start
meas tran hold_stop find v(xdut.xintegrator.hold) at=$&window_stop
meas tran out_start find v(out) at=$&window_start
meas tran out_stop find v(out) at=$&window_stop
let hold_rise = hold_stop - hold_start
if hold_rise < 0.1
  echo "Error: the hold node rises by $&hold_rise V after the step up, too little to measure the follower gain"
end
let capacitors_f = @c.xdut.xintegrator.xcint1.c1[c] + @c.xdut.xintegrator.xcint2.c1[c] + @c.xdut.xintegrator.xcint3.c1[c] + @c.xdut.xintegrator.xcint4.c1[c] + @c.xdut.xintegrator.xchold.c1[c]
let capacitance_pf = 1e12 * capacitors_f + 0.052
let follower_gain = (out_stop - out_start) / hold_rise
let gain_v_per_a = follower_gain * integration_s / (1e-12 * capacitance_pf)
print capacitance_pf follower_gain gain_v_per_a

* residual of each frame against the larger of 2 % of its background and 3 nA
let residuals_na = 1e9 * swings / gain_v_per_a
let allowed_na = vector(8)
let index = 0
while index < 8
  let allowed_na[index] = 0.02 * v(highv)[0] * 1e9
  if index ge 2
    let allowed_na[index] = 0.02 * v(lowv)[0] * 1e9
  end
  if index ge 5
    let allowed_na[index] = 0.02 * v(highv)[0] * 1e9
  end
  if allowed_na[index] < 3
    let allowed_na[index] = 3
  end
  let index = index + 1
end
let ratios = abs(residuals_na) / allowed_na
let index = 1
while index < 8
  let residual_na = residuals_na[index]
  let residual_ratio = ratios[index]
  let xin_h9_mv = xin_h9[index]
  echo frame $&index
  print residual_na residual_ratio xin_h9_mv
  let index = index + 1
end

* count the frames from each step on that are not valid
* The step frame counts as the first. A frame is valid when it and every later
* frame at the same background meet the limit, so 3 means none of the three is.
let first_frames = vector(2)
let first_frames[0] = 2
let first_frames[1] = 5
let step = 0
while step < 2
  let invalid_frames = 0
  let offset = 0
  while offset < 3
    let frame = first_frames[step] + offset
    if ratios[frame] > 1
      let invalid_frames = offset + 1
    end
    let offset = offset + 1
  end
  print invalid_frames
  let step = step + 1
end
.endc
