* heskim supply rejection at 500 nA background

* The fixture is that of the other frame benches, with a sine in series with VDD.
* The cosimulated sequencer allows one transient a run, so the steady reading comes
* from the same run: frames 0 to 2 see a clean supply, the ripple starts just after
* frame 2 has been read, and every later frame is compared with frame 2. At 500 nA
* frames 2 and 3 of the residual bench agree within 0.05 mV.
.param background=500n ripple=10m ripple_frequency=100k rippled_frames=3

* supplies, the ripple in series with VDD
vdd VDDS 0 dc {vdd} pwl(0 0 1n {vdd})
vripple VDD VDDS dc 0 sin(0 {ripple} {ripple_frequency} {t_ripple})
vddd VDDD 0 dc {vddd} pwl(0 0 1n {vddd})

* bias reference, 0.6 V through 1 kOhm
vref_source REFS 0 dc 0.6 pwl(0 0 1n 0.6)
rref_source REFS VREF 1k

* detector with its shunt and capacitance, background alone
rdetector DET DRET 1meg
vdetector_return DRET 0 dc 0.6 pwl(0 0 1n 0.6)
cdetector DET 0 1p
idetector DET 0 pwl(0 0 1n {background})

* channel with its output load
rskim_source SKIMS VSKIM 10k
xdut DET TESTIN VREF VSKIM OUT L_EN L_RST L_MEM L_SUB L_KA L_SMP L_DUMP L_TSEL VDD VDDD 0 heskim
cload OUT 0 2p
rtestin_open TESTIN 0 1g
.include ../cells/heskim.sp

.include sequenced.inc
.include skim_setting.inc

* coarse skim at half the background; VSKIM follows the rippled VDD as a pad driven
* from the board's VDD would
xsetting SET SETTING_VDD skim_setting target={background/2}
bskim SKIMS 0 v = max(v(VDD) - v(SET), 0)

* ripple from h10 of frame 3, after frame 2 is read and before SMP closes
.param t_ripple={t_frame0+3*t_frame+5.2u}
.param frames={3+rippled_frames}
vframes FRAMES 0 {frames}

* 20 steps a ripple period at most
.tran 100n {t_frame0+frames*t_frame+5.2u} 0 {min(100n, 0.05/ripple_frequency)}

.control
set num_threads=1
save v(out) v(l_rst) v(l_smp) v(frames)
run
let frames = floor(v(frames)[0] + 0.5)

* check the frame timing that the ripple start assumes
meas tran t_first_h12 when v(l_rst)=0.8 fall=1 from=8.95u to=9.05u
let h12_offset_ns = 1e9 * (t_first_h12 - 9u)
print h12_offset_ns

* read the swing of every frame as the residual bench does
let swings = vector(frames)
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
  let index = index + 1
end

* compare each rippled frame with frame 2
let steady_mv = 1000 * swings[2]
let change_mv_frame1 = 1000 * (swings[1] - swings[2])
print steady_mv change_mv_frame1
let ripple_change_mv = 0
let index = 3
while index < frames
  let change = 1000 * (swings[index] - swings[2])
  let change_mv_frame$&index = change
  print change_mv_frame$&index
  if abs(change) > ripple_change_mv
    let ripple_change_mv = abs(change)
  end
  let index = index + 1
end
print ripple_change_mv
.endc
