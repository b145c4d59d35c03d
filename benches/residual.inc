* heskim residual frames

.include channel.inc
.include sequenced.inc
.include skim_setting.inc

* frames before the calibration frame carry the background alone, the calibration
* frame adds a known signal for the gain
* With calibrated=0 the last frame carries the background alone too, and the gain is
* the one expected from the capacitors and the follower. Frame 0 then carries a 200 nA
* signal from its h10 to its end, which no memorise sees, so that the follower's gain
* is read over a swing of some 600 mV: once the first memorise settles, frame 0 alone
* swings a few millivolts and the ratio of OUT to the hold node is lost in the pedestals.
.param tcal={t_frame0+calibration_frame*t_frame} tcal_end={t_frame0+(calibration_frame+1)*t_frame}
.param t_edge=50n t_h10=5u calibration={200n*calibrated} gain_signal={200n*(1-calibrated)}
idetector DET 0 pwl(0 0 1n {background} {t_frame0+t_h10} {background} {t_frame0+t_h10+t_edge} {background+gain_signal}
+ {t_frame0+t_frame} {background+gain_signal} {t_frame0+t_frame+t_edge} {background}
+ {tcal+t_h10} {background} {tcal+t_h10+t_edge} {background+calibration}
+ {tcal_end} {background+calibration} {tcal_end+t_edge} {background})

* coarse skim at half the background, from a replica settled before the transient
xsetting SET SETTING_VDD skim_setting target={background/2}
bskim SKIMS 0 v = max(v(VDD) - v(SET), 0)

* background and calibration values for the control block
vbackground_value BGV 0 {background}
vcalibration_value CALV 0 {calibration}
vcalibration_frame CALF 0 {calibration_frame}
vcalibrated CALD 0 {calibrated}

* run from a zero state up to the calibration frame's sample
.tran 100n {t_frame0+(calibration_frame+1)*t_frame+5.2u}

.control
set num_threads=1
save v(out) v(l_rst) v(l_smp) v(set) v(xdut.xin) v(xdut.ng) v(bgv) v(calv) v(calf) v(cald) v(xdut.vint) v(xdut.xintegrator.hold)
save i(vref_source) @m.xdut.xamplifier.xnmincopy.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xskim.xpout.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xinput.xmin.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xinput.xnka1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xinput.xnka2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xinput.xnka3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xinput.xnka4.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xintegrator.xkau1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xintegrator.xkau2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xintegrator.xkau3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xintegrator.xkau4.msky130_fd_pr__nfet_g5v0d10v5[id] v(xdut.xmemory.mg)

run
let calibration_frame = floor(v(calf)[0] + 0.5)
let calibrated = floor(v(cald)[0] + 0.5)
let frames = calibration_frame + 1
let last_plain = calibration_frame - calibrated

* check the frame timing the stimulus assumes
* The window holds only a first h12 within 50 ns of 9 us. Otherwise the measure
* fails, and the print below rests on it, so the run is void.
meas tran t_first_h12 when v(l_rst)=0.8 fall=1 from=8.95u to=9.05u
let h12_offset_ns = 1e9 * (t_first_h12 - 9u)
print h12_offset_ns

* read the swing of every frame
let swings = vector(frames)
let resets = vector(frames)
let holds = vector(frames)
let index = 0
while index < frames
  let edge = index + 1
  meas tran t_reset when v(l_rst)=0.8 fall=$&edge
  meas tran t_hold when v(l_smp)=0.8 fall=$&edge
  let at_level = t_reset - 20n
  let at_read = t_hold + 5u
  meas tran level find v(out) at=$&at_level
  meas tran reading find v(out) at=$&at_read
  let swings[index] = reading - level
  let resets[index] = t_reset
  let holds[index] = t_hold
  let index = index + 1
end
let swing_frame0_mv = 1000 * swings[0]
let swing_frame1_mv = 1000 * swings[1]
let swing_frame2_mv = 1000 * swings[2]
print swing_frame0_mv swing_frame1_mv swing_frame2_mv
if frames gt 3
  let swing_frame3_mv = 1000 * swings[3]
  print swing_frame3_mv
end
if calibrated
  let swing_calibration_mv = 1000 * swings[calibration_frame]
  print swing_calibration_mv
end

* input node settling: XIN at h12 against the end of integration
let t_reset_2 = resets[2]
let at_end_2 = holds[2] - 20n
meas tran xin_h12 find v(xdut.xin) at=$&t_reset_2
meas tran xin_end find v(xdut.xin) at=$&at_end_2
meas tran ng_h12 find v(xdut.ng) at=$&t_reset_2
let xin_settle_mv = 1000 * (xin_h12 - xin_end)
print xin_settle_mv ng_h12

* currents and nodes of frame 2 that the design review asks for
let at_h9 = t_reset_2 - 1.5u
let before_h9 = at_h9 - 20n
let after_h9 = at_h9 + 200n
let at_h10 = t_reset_2 - 1u
let at_h11 = t_reset_2 - 0.5u
let at_h14 = t_reset_2 + 1u
let at_middle = t_reset_2 + 5u
let min_current = abs(@m.xdut.xinput.xmin.msky130_fd_pr__nfet_g5v0d10v5[id])
let keepalive_sink = abs(@m.xdut.xinput.xnka1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xinput.xnka2.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xinput.xnka3.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xinput.xnka4.msky130_fd_pr__nfet_g5v0d10v5[id])
let keepalive_copy = abs(@m.xdut.xintegrator.xkau1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xintegrator.xkau2.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xintegrator.xkau3.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xintegrator.xkau4.msky130_fd_pr__nfet_g5v0d10v5[id])
meas tran min_h9 find min_current at=$&before_h9
meas tran keepalive_sink_a find keepalive_sink at=$&at_middle
meas tran keepalive_copy_a find keepalive_copy at=$&at_middle
meas tran memory_gate_before find v(xdut.xmemory.mg) at=$&before_h9
meas tran memory_gate_after find v(xdut.xmemory.mg) at=$&after_h9
let min_h9_na = 1e9 * min_h9
let keepalive_sink_na = 1e9 * keepalive_sink_a
let keepalive_copy_na = 1e9 * keepalive_copy_a
let memory_gate_step_mv = 1000 * (memory_gate_after - memory_gate_before)
print min_h9_na keepalive_sink_na keepalive_copy_na memory_gate_step_mv

* split the residual of frame 2 into its terms
* x1 is read at h9 in the bench's own VREF source, into which the closed reset
* switch carries it, less the amplifier's floor replica, whose source also sits on
* VREF. MIN then feeds the diode alone. Every integration term is an
* average from RST opening to the sample, the window that the residual integrates.
let t_end_2 = holds[2]
let skim_current = abs(@m.xdut.xskim.xpout.msky130_fd_pr__pfet_g5v0d10v5[id])
let x1_reset = abs(i(vref_source)) - abs(@m.xdut.xamplifier.xnmincopy.msky130_fd_pr__nfet_g5v0d10v5[id])
meas tran x1_h9 find x1_reset at=$&before_h9
meas tran skim_h9 find skim_current at=$&before_h9
meas tran min_integrate avg min_current from=$&t_reset_2 to=$&t_end_2
meas tran sink_integrate avg keepalive_sink from=$&t_reset_2 to=$&t_end_2
meas tran copy_integrate avg keepalive_copy from=$&t_reset_2 to=$&t_end_2
meas tran skim_integrate avg skim_current from=$&t_reset_2 to=$&t_end_2
let x1_ratio_pct = 100 * (x1_h9 / min_h9 - 1)
let keepalive_difference_na = 1e9 * (sink_integrate - copy_integrate)
let x1_term_na = 1e9 * (x1_h9 / min_h9 - 1) * min_integrate
let input_term_na = 1e9 * (min_integrate - sink_integrate)
let skim_term_na = 1e9 * (skim_h9 - skim_integrate)
let memory_chain_na = input_term_na - skim_term_na
let return_memorise_na = 1e9 * (v(bgv)[0] - skim_h9 - min_h9)
let min_integrate_na = 1e9 * min_integrate
print x1_ratio_pct keepalive_difference_na x1_term_na input_term_na skim_term_na memory_chain_na return_memorise_na min_integrate_na

let background_a = v(bgv)[0]

* expected gain from the same run: follower gain times integration time over capacitance
* The capacitance is that of the kit's capacitors on VINT and the hold node at
* this corner and sample, plus 52 fF of wiring and junctions (3.352 pF from the
* x1 charge over the VINT rise at tt, schematic, against 3.300 pF of capacitors).
* The 5 % tolerance holds the x1 to diode mismatch (1.4 % one sigma) and the
* spread of that wiring, and catches a calibration frame that does not carry
* the residual of the frame before it.
* Without a calibration frame the follower gain is read in frame 0 over the swing of
* its gain signal.
let gain_frame = calibration_frame
if calibrated = 0
  let gain_frame = 0
end
let window_start = resets[gain_frame] + 1u
let window_stop = holds[gain_frame] - 0.5u
let integration_s = holds[gain_frame] - resets[gain_frame]
let capacitors_f = @c.xdut.xintegrator.xcint1.c1[c] + @c.xdut.xintegrator.xcint2.c1[c] + @c.xdut.xintegrator.xcint3.c1[c] + @c.xdut.xintegrator.xcint4.c1[c] + @c.xdut.xintegrator.xchold.c1[c]
let capacitance_pf = 1e12 * capacitors_f + 0.052
meas tran hold_start find v(xdut.xintegrator.hold) at=$&window_start
meas tran hold_stop find v(xdut.xintegrator.hold) at=$&window_stop
meas tran out_start find v(out) at=$&window_start
meas tran out_stop find v(out) at=$&window_stop
let follower_gain = (out_stop - out_start) / (hold_stop - hold_start)
let expected_v_per_a = follower_gain * integration_s / (1e-12 * capacitance_pf)

* gain from the calibration frame's known signal, which assumes that it carries the
* residual of the frame before it
let gain_v_per_a = expected_v_per_a
if calibrated
  let gain_v_per_a = (swings[calibration_frame] - swings[last_plain]) / v(calv)[0]
end
let gain_error_pct = 100 * (gain_v_per_a / expected_v_per_a - 1)
print capacitance_pf follower_gain expected_v_per_a gain_v_per_a gain_error_pct

* residual of each background-only frame, against the larger of 2 % of background and 3 nA
let allowed_a = 0.02 * background_a
if allowed_a < 3n
  let allowed_a = 3n
end
let ratios = abs(swings[0,last_plain] / gain_v_per_a) / allowed_a

* count the frames after enable that are not valid
* A frame is valid when it and every later background-only frame meet the
* residual limit. A count equal to the number of plain frames means none is valid.
let invalid_frames = 0
let index = 0
while index le last_plain
  if ratios[index] > 1
    let invalid_frames = index + 1
  end
  let index = index + 1
end
print invalid_frames

* residual from frame 2, the first that a reader may use, and frame 3 where it is plain
let residual_na = 1e9 * swings[2] / gain_v_per_a
let residual_pct = 100 * residual_na * 1e-9 / background_a
let residual_ratio = ratios[2]
print residual_na residual_pct residual_ratio
let other_terms_na = residual_na - keepalive_difference_na - x1_term_na - input_term_na
print other_terms_na
if calibration_frame gt 3
  let residual_na = 1e9 * swings[3] / gain_v_per_a
  let residual_ratio = ratios[3]
  print residual_na residual_ratio
end

* void the run when the gain or the frames it rests on cannot be trusted
* The calibration is off when its frame does not carry the residual of the frame
* before it, and the residual is no single figure when frames 2 and 3 both carry
* the background alone and differ by more than its limit. Either line starts with
* Error, which voids the run.
if abs(gain_error_pct) > 5
  echo "Error: the calibrated gain is $&gain_error_pct % off the gain from capacitance and follower, more than 5 % ($&invalid_frames frames invalid)"
end
if calibration_frame gt 3
  let frame_difference_na = 1e9 * abs((swings[3] - swings[2]) / gain_v_per_a)
  print frame_difference_na
  if frame_difference_na > 1e9 * allowed_a
    echo "Error: frames 2 and 3 differ by $&frame_difference_na nA, more than the residual limit ($&invalid_frames frames invalid)"
  end
end
.endc
