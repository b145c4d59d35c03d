* heskim residual frames

.include channel.inc
.include sequenced.inc
.include skim_setting.inc

* frames 0 and 1 settle, frame 2 is read, frame 3 adds a known signal for the gain
.param tf3={t_frame0+3*t_frame} tf4={t_frame0+4*t_frame}
.param t_edge=50n t_h10=5u calibration=200n
idetector DET 0 pwl(0 {background} {tf3+t_h10} {background} {tf3+t_h10+t_edge} {background+calibration}
+ {tf4} {background+calibration} {tf4+t_edge} {background})

* coarse skim at half the background, set before the transient
xsetting SET VDD skim_setting target={background/2}
bskim VDD SKIMS v = v(SET)

* background and calibration values for the control block
vbackground_value BGV 0 {background}
vcalibration_value CALV 0 {calibration}

.control
set num_threads=1
save v(out) v(l_rst) v(l_smp) v(set) v(xdut.xin) v(xdut.ng) v(bgv) v(calv)
save @m.xdut.xinput.xmin.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xinput.xnka1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xinput.xnka2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xintegrator.xkau1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xintegrator.xkau2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xreturn.xs5.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmirror.xc2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmirror.xc3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmirror.xc4.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmirror.xc5.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmirror.xc6.msky130_fd_pr__pfet_g5v0d10v5[id] v(xdut.xmemory.mg)

* run four frames and read frame 4's sample
tran 100n 72.2u

meas tran t_first_h12 when v(l_rst)=0.8 fall=1
if abs(t_first_h12 - 9u) > 50n
  echo "Error: the first frame's h12 is not at 9 us, so the stimulus misses its frames"
end

* read the swing of frames 0 to 3
meas tran t_reset_0 when v(l_rst)=0.8 fall=1
meas tran t_reset_1 when v(l_rst)=0.8 fall=2
meas tran t_reset_2 when v(l_rst)=0.8 fall=3
meas tran t_reset_3 when v(l_rst)=0.8 fall=4
meas tran t_hold_0 when v(l_smp)=0.8 fall=1
meas tran t_hold_1 when v(l_smp)=0.8 fall=2
meas tran t_hold_2 when v(l_smp)=0.8 fall=3
meas tran t_hold_3 when v(l_smp)=0.8 fall=4
let at_level_0 = t_reset_0 - 20n
let at_level_1 = t_reset_1 - 20n
let at_level_2 = t_reset_2 - 20n
let at_level_3 = t_reset_3 - 20n
let at_read_0 = t_hold_0 + 5u
let at_read_1 = t_hold_1 + 5u
let at_read_2 = t_hold_2 + 5u
let at_read_3 = t_hold_3 + 5u
meas tran level_0 find v(out) at=$&at_level_0
meas tran level_1 find v(out) at=$&at_level_1
meas tran level_2 find v(out) at=$&at_level_2
meas tran level_3 find v(out) at=$&at_level_3
meas tran read_0 find v(out) at=$&at_read_0
meas tran read_1 find v(out) at=$&at_read_1
meas tran read_2 find v(out) at=$&at_read_2
meas tran read_3 find v(out) at=$&at_read_3
let swing_frame0_mv = 1000 * (read_0 - level_0)
let swing_frame1_mv = 1000 * (read_1 - level_1)
let swing_frame2_mv = 1000 * (read_2 - level_2)
let swing_frame3_mv = 1000 * (read_3 - level_3)
print swing_frame0_mv swing_frame1_mv swing_frame2_mv swing_frame3_mv

* input node settling: XIN at h12 against the end of integration
let at_end_2 = t_hold_2 - 20n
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
let keepalive_sink = abs(@m.xdut.xinput.xnka1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xinput.xnka2.msky130_fd_pr__nfet_g5v0d10v5[id])
let keepalive_copy = abs(@m.xdut.xintegrator.xkau1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xintegrator.xkau2.msky130_fd_pr__nfet_g5v0d10v5[id])
let x5_current = abs(@m.xdut.xmirror.xc2.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xmirror.xc3.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xmirror.xc4.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xmirror.xc5.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xmirror.xc6.msky130_fd_pr__pfet_g5v0d10v5[id])
let return_current = abs(@m.xdut.xreturn.xs5.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran min_h9 find min_current at=$&before_h9
meas tran x5_h9 find x5_current at=$&before_h9
meas tran keepalive_sink_a find keepalive_sink at=$&at_middle
meas tran keepalive_copy_a find keepalive_copy at=$&at_middle
meas tran return_h9 find return_current at=$&before_h9
meas tran return_h11 find return_current at=$&at_h11
meas tran return_h12 find return_current at=$&t_reset_2
meas tran return_h14 find return_current at=$&at_h14
meas tran memory_gate_before find v(xdut.xmemory.mg) at=$&before_h9
meas tran memory_gate_after find v(xdut.xmemory.mg) at=$&after_h9
let min_h9_na = 1e9 * min_h9
let x5_h9_na = 1e9 * x5_h9
let keepalive_sink_na = 1e9 * keepalive_sink_a
let keepalive_copy_na = 1e9 * keepalive_copy_a
let return_h9_na = 1e9 * return_h9
let return_h11_na = 1e9 * return_h11
let return_h12_na = 1e9 * return_h12
let return_h14_na = 1e9 * return_h14
let memory_gate_step_mv = 1000 * (memory_gate_after - memory_gate_before)
print min_h9_na x5_h9_na keepalive_sink_na keepalive_copy_na
print return_h9_na return_h11_na return_h12_na return_h14_na memory_gate_step_mv

* residual from frame 2, scaled by the gain that frame 3's known signal shows
let background_a = v(bgv)[0]
let gain_v_per_a = (swing_frame3_mv - swing_frame2_mv) / 1000 / v(calv)[0]
let residual_na = 1e9 * swing_frame2_mv / 1000 / gain_v_per_a
let residual_pct = 100 * residual_na * 1e-9 / background_a
let allowed_a = 0.02 * background_a
if allowed_a < 3n
  let allowed_a = 3n
end
let residual_ratio = abs(residual_na * 1e-9) / allowed_a
print gain_v_per_a residual_na residual_pct residual_ratio
.endc
