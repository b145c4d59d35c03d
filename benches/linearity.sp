* heskim linearity: signal 0 to 500 nA over 500 nA background

.include channel.inc
.include sequenced.inc
.include skim_setting.inc

* frames 0 and 1 settle; frames 2 to 7 carry 0 to 500 nA from h10 to the next h0
.param background=500n t_edge=50n t_h10=5u
.func start(n) {t_frame0+n*t_frame}
idetector DET 0 pwl(0 0 1n {background}
+ {start(3)+t_h10} {background} {start(3)+t_h10+t_edge} {background+100n} {start(4)} {background+100n} {start(4)+t_edge} {background}
+ {start(4)+t_h10} {background} {start(4)+t_h10+t_edge} {background+200n} {start(5)} {background+200n} {start(5)+t_edge} {background}
+ {start(5)+t_h10} {background} {start(5)+t_h10+t_edge} {background+300n} {start(6)} {background+300n} {start(6)+t_edge} {background}
+ {start(6)+t_h10} {background} {start(6)+t_h10+t_edge} {background+400n} {start(7)} {background+400n} {start(7)+t_edge} {background}
+ {start(7)+t_h10} {background} {start(7)+t_h10+t_edge} {background+500n} {start(8)} {background+500n} {start(8)+t_edge} {background})

* coarse skim at half the background, from a replica settled before the transient
xsetting SET SETTING_VDD skim_setting target={background/2}
bskim SKIMS 0 v = max(v(VDD) - v(SET), 0)

.control
set num_threads=1
save v(out) v(l_rst) v(l_smp) v(set)

* run eight frames from a zero state and read frame 8's sample
tran 100n 136.2u

* check the frame timing the stimulus assumes
* The window holds only a first h12 within 50 ns of 9 us. Otherwise the measure
* fails, and the print below rests on it, so the run is void.
meas tran t_first_h12 when v(l_rst)=0.8 fall=1 from=8.95u to=9.05u
let h12_offset_ns = 1e9 * (t_first_h12 - 9u)
print h12_offset_ns

* read frames 2 to 7
let swings = vector(6)
let index = 0
while index < 6
  let frame = index + 3
  meas tran t_reset when v(l_rst)=0.8 fall=$&frame
  meas tran t_hold when v(l_smp)=0.8 fall=$&frame
  let at_level = t_reset - 20n
  let at_read = t_hold + 5u
  meas tran level find v(out) at=$&at_level
  meas tran reading find v(out) at=$&at_read
  let swings[index] = reading - level
  let index = index + 1
end
let swing_0na_mv = 1000 * swings[0]
let swing_100na_mv = 1000 * swings[1]
let swing_200na_mv = 1000 * swings[2]
let swing_300na_mv = 1000 * swings[3]
let swing_400na_mv = 1000 * swings[4]
let swing_500na_mv = 1000 * swings[5]
print swing_0na_mv swing_100na_mv swing_200na_mv swing_300na_mv swing_400na_mv swing_500na_mv

* deviation from the end-point line, as a share of full scale
let full_scale = swings[5] - swings[0]
let line = swings[0] + full_scale * vector(6) / 5
let nonlinearity_pct = 100 * vecmax(abs(swings - line)) / full_scale
print nonlinearity_pct
.endc
