* heskim TEST mode with a tester on TESTIN

.include channel.inc
.include sequenced.inc
.include skim_setting.inc

* TEST high from enable, so frame 0 is a normal TEST frame and every odd frame keeps SUB open
.param test_level={vddd}

* frame timing
.param t_edge=50n t_h10=5u t_h1=0.5u
.func start(n) {t_frame0+n*t_frame}

* tester levels on TESTIN
* The tester drives TESTIN as a voltage through its own 50 ohm and 50 pF of cable,
* and the on-chip 0.5 MOhm sets the current. The levels are nominal, 500 nA of
* background and a 200 nA step from h10 of frame 4, so the currents follow the
* resistor's corner and the tester's DC current readings carry the true values.
* The step is taken back a quarter clock after the next h0, once the sample is
* taken and before MEM closes.
.param r_nominal=500k forced=500n step=200n
.param v_background={0.6-forced*r_nominal} v_step={-step*r_nominal}
vtester TESTERS 0 pwl(0 0 1n {v_background}
+ {start(4)+t_h10} {v_background} {start(4)+t_h10+t_edge} {v_background+v_step}
+ {start(5)+t_h1/2} {v_background+v_step} {start(5)+t_h1/2+t_edge} {v_background})
rtester TESTERS TESTIN 50
ccable TESTIN 0 50p

* coarse skim: 250 nA, and 350 nA from h10 of frame 5
* The third replica is not used by the channel. It gives the setting for 300 nA,
* for comparison with the setting that the tester routine finds.
xsetting_low SET_LOW SETTING_VDD skim_setting target=250n
xsetting_high SET_HIGH SETTING_VDD skim_setting target=350n
xsetting_check SET_CHECK SETTING_VDD skim_setting target=300n
vskim_high SKIM_HIGH 0 pwl(0 0 {start(5)+t_h10} 0 {start(5)+t_h10+t_edge} 1)
bskim SKIMS 0 v = max(v(VDD) - v(SET_LOW) - (v(SET_HIGH) - v(SET_LOW))*v(SKIM_HIGH), 0)

.control
set num_threads=1
save v(out) v(l_rst) v(l_smp) v(l_sub) v(l_tsel) v(set_low) v(set_high) v(set_check) v(vddd) i(vtester)
save v(xdut.xintegrator.hold)
save @m.xdut.xinput.xmin.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xinput.xnka1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xinput.xnka2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xinput.xnka3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xinput.xnka4.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xskim.xpout.msky130_fd_pr__pfet_g5v0d10v5[id]

* run six frames from a zero state and read frames 2 to 5
tran 100n 101.2u

* check the frame timing the stimulus assumes
* The window holds only a first h12 within 50 ns of 9 us. Otherwise the measure
* fails, and the print below rests on it, so the run is void.
meas tran t_first_h12 when v(l_rst)=0.8 fall=1 from=8.95u to=9.05u
let h12_offset_ns = 1e9 * (t_first_h12 - 9u)
print h12_offset_ns

* read each frame's swing, its SUB and TSEL levels and the tester current
* OUT is read 2 us after the sample. It drifts by under 0.1 mV in the next 3 us
* at tt, alike in every frame.
let frames = 6
let swings_mv = 0 * vector(frames)
let resets = 0 * vector(frames)
let holds = 0 * vector(frames)
let sub_level = 0 * vector(frames)
let tsel_low = 0 * vector(frames)
let tester_na = 0 * vector(frames)
let half_vddd = 0.5 * v(vddd)[length(v(vddd)) - 1]
let index = 2
while index < frames
  let edge = index + 1
  meas tran t_reset when v(l_rst)=0.8 fall=$&edge
  meas tran t_hold when v(l_smp)=0.8 fall=$&edge
  let at_level = t_reset - 20n
  let at_read = t_hold + 2u
  let before_hold = t_hold - 100n
  meas tran level find v(out) at=$&at_level
  meas tran reading find v(out) at=$&at_read
  meas tran sub_least min v(l_sub) from=$&t_reset to=$&before_hold
  meas tran sub_most max v(l_sub) from=$&t_reset to=$&before_hold
  meas tran tsel_least min v(l_tsel) from=$&t_reset to=$&t_hold
  meas tran tester_mean avg i(vtester) from=$&t_reset to=$&t_hold
  let swings_mv[index] = 1000 * (reading - level)
  let resets[index] = t_reset
  let holds[index] = t_hold
  if sub_least > half_vddd
    let sub_level[index] = 1
  end
  if sub_most < half_vddd
    let sub_level[index] = -1
  end
  let tsel_low[index] = tsel_least lt half_vddd
  let tester_na[index] = 1e9 * tester_mean
  let index = index + 1
end
print swings_mv[2] swings_mv[3] swings_mv[4] swings_mv[5]
print tester_na[2] tester_na[3] tester_na[4] tester_na[5]

* check the frame kinds: SUB closed through integration in even frames, open in odd ones
let kinds_wrong = 0
let index = 2
while index < frames
  let expected = 1 - 2 * (index - 2 * floor(index / 2))
  if sub_level[index] ne expected
    echo "Error: SUB in frame $&index is not as the TEST parity sets it"
    let kinds_wrong = kinds_wrong + 1
  end
  if tsel_low[index]
    echo "Error: TSEL falls during frame $&index"
    let kinds_wrong = kinds_wrong + 1
  end
  let index = index + 1
end
print kinds_wrong

* tester readings: background current from frame 2, step current from frame 4
* The tester reads DC currents with TESTIN held at each level. The bench takes
* them as the mean over an integration window, where no edge falls.
let background_na = tester_na[2]
let step_na = tester_na[4] - tester_na[2]
print background_na step_na

* gain from the step frame, and memory error from the plain normal frame
let gain_mv_per_na = (swings_mv[4] - swings_mv[2]) / step_na
let out_error_na = swings_mv[2] / gain_mv_per_na
print gain_mv_per_na out_error_na

* check the gain against the capacitors and the follower
* The capacitance is that of the kit's capacitors on VINT and the hold node plus
* 52 fF of wiring and junctions, as in the residual bench. A tester current that
* is not the current at XIN, or a step that has not settled by h12, moves the
* gain by more than the 5 % that the capacitors' tracking and x1 leave.
let window_start = resets[4] + 1u
let window_stop = holds[4] - 0.5u
let integration_s = holds[4] - resets[4]
let capacitors_f = @c.xdut.xintegrator.xcint1.c1[c] + @c.xdut.xintegrator.xcint2.c1[c] + @c.xdut.xintegrator.xcint3.c1[c] + @c.xdut.xintegrator.xcint4.c1[c] + @c.xdut.xintegrator.xchold.c1[c]
let capacitance_pf = 1e12 * capacitors_f + 0.052
meas tran hold_start find v(xdut.xintegrator.hold) at=$&window_start
meas tran hold_stop find v(xdut.xintegrator.hold) at=$&window_stop
meas tran out_start find v(out) at=$&window_start
meas tran out_stop find v(out) at=$&window_stop
let follower_gain = (out_stop - out_start) / (hold_stop - hold_start)
let expected_mv_per_na = 1e-6 * follower_gain * integration_s / (1e-12 * capacitance_pf)
let gain_error_pct = 100 * (gain_mv_per_na / expected_mv_per_na - 1)
print capacitance_pf follower_gain expected_mv_per_na gain_error_pct

* probe the memory error at XIN: MIN less the keep-alive sink over frame 2's integration
* x1 copies MIN, and the keep-alive copy on VINT takes the sink's current out again,
* so this is the current that the integrator would see through an ideal x1.
let min_current = @m.xdut.xinput.xmin.msky130_fd_pr__nfet_g5v0d10v5[id]
let keepalive_sink = @m.xdut.xinput.xnka1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xinput.xnka2.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xinput.xnka3.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xinput.xnka4.msky130_fd_pr__nfet_g5v0d10v5[id]
let input_error = min_current - keepalive_sink
let probe_start = resets[2]
let probe_stop = holds[2]
meas tran probed_error_a avg input_error from=$&probe_start to=$&probe_stop
let probed_error_na = 1e9 * probed_error_a
print probed_error_na

* compare the two against the larger of 0.5 % of the forced background and 0.5 nA
let error_difference_na = out_error_na - probed_error_na
let allowed_na = 0.005 * background_na
if allowed_na < 0.5
  let allowed_na = 0.5
end
let error_difference_ratio = abs(error_difference_na) / allowed_na
print error_difference_na allowed_na error_difference_ratio

* probe the current taken ahead of the memory in the SUB-open frames 3 and 5
* It is the background less what MIN carries beyond the keep-alive sink, so the
* skim and the share of the 1:5 trickle that reaches XIN. The skim is probed alone too.
let skim_current = @m.xdut.xskim.xpout.msky130_fd_pr__pfet_g5v0d10v5[id]
let start_low = resets[3]
let stop_low = holds[3]
let start_high = resets[5]
let stop_high = holds[5]
meas tran input_low_a avg input_error from=$&start_low to=$&stop_low
meas tran input_high_a avg input_error from=$&start_high to=$&stop_high
meas tran skim_low_a avg skim_current from=$&start_low to=$&stop_low
meas tran skim_high_a avg skim_current from=$&start_high to=$&stop_high
let removed_low_na = background_na - swings_mv[3] / gain_mv_per_na
let removed_high_na = background_na - swings_mv[5] / gain_mv_per_na
let probed_removed_low_na = background_na - 1e9 * input_low_a
let probed_removed_high_na = background_na - 1e9 * input_high_a
let probed_skim_low_na = 1e9 * skim_low_a
let probed_skim_high_na = 1e9 * skim_high_a
print removed_low_na probed_removed_low_na probed_skim_low_na
print removed_high_na probed_removed_high_na probed_skim_high_na

* skim settings, VDD less VSKIM, from the replicas
meas tran vskim_low_v find v(set_low) at=1u
meas tran vskim_high_v find v(set_high) at=1u
meas tran vskim_check_v find v(set_check) at=1u

* void the run on a wrong frame kind or an implausible gain
if kinds_wrong > 0
  echo "Error: $&kinds_wrong frame kinds are not those of the TEST sequence"
end
if abs(gain_error_pct) > 5
  echo "Error: the tester's gain is $&gain_error_pct % off the gain from capacitance and follower, more than 5 %"
end

* write the tester readings for the tester routine
set run_plot = $curplot
setplot new
let frame = vector(4) + 2
let vskim_v = 0 * vector(4) + {$run_plot}.vskim_low_v
let vskim_v[3] = {$run_plot}.vskim_high_v
let background_na = 0 * vector(4) + {$run_plot}.background_na
let step_na = 0 * vector(4)
let step_na[2] = {$run_plot}.step_na
let out_mv = 0 * vector(4)
let out_mv[0] = {$run_plot}.swings_mv[2]
let out_mv[1] = {$run_plot}.swings_mv[3]
let out_mv[2] = {$run_plot}.swings_mv[4]
let out_mv[3] = {$run_plot}.swings_mv[5]
setscale frame
set wr_vecnames
set wr_singlescale
set numdgt=9
wrdata readings.txt vskim_v background_na step_na out_mv

* write the probed error and the replica's 300 nA setting beside them
setplot new
let row = vector(1)
let probed_error_na = {$run_plot}.probed_error_na
let vskim_check_v = {$run_plot}.vskim_check_v
setscale row
wrdata probe.txt probed_error_na vskim_check_v
.endc
