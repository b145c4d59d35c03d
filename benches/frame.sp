* heskim frame: 500 nA signal over four backgrounds

.include channel.inc
.include sequenced.inc
.include skim_setting.inc

* frame starts
.param tf2={t_frame0+2*t_frame} tf3={t_frame0+3*t_frame} tf4={t_frame0+4*t_frame} tf5={t_frame0+5*t_frame}
.param tf7={t_frame0+7*t_frame} tf8={t_frame0+8*t_frame} tf9={t_frame0+9*t_frame} tf10={t_frame0+10*t_frame}
.param t_edge=50n t_h10=5u

* detector current: 50 nA reference, then 1 uA, 100 nA and 500 nA, signal from h10 of the read frames
* The third frame is read at 50 nA and 100 nA and the second at 1 uA and 500 nA. In a
* run of twelve frames the second frame read about 2.9 mV under the third at 50 nA and
* 100 nA, and within 0.4 mV of it at 1 uA and 500 nA (design notes).
idetector DET 0 pwl(
+ 0 0 1n 50n {tf2+t_h10} 50n {tf2+t_h10+t_edge} 550n
+ {tf3} 550n {tf3+t_edge} 1u {tf4+t_h10} 1u {tf4+t_h10+t_edge} 1.5u
+ {tf5} 1.5u {tf5+t_edge} 100n {tf7+t_h10} 100n {tf7+t_h10+t_edge} 600n
+ {tf8} 600n {tf8+t_edge} 500n {tf9+t_h10} 500n {tf9+t_h10+t_edge} 1u
+ {tf10} 1u {tf10+t_edge} 500n)

* coarse skim: off for the reference, then half of each background
xsetting_1u SET1 SETTING_VDD skim_setting target=500n
xsetting_100n SET2 SETTING_VDD skim_setting target=50n
xsetting_500n SET3 SETTING_VDD skim_setting target=250n
vwindow_1u WIN1 0 pwl(0 0 {tf3} 0 {tf3+t_edge} 1 {tf5} 1 {tf5+t_edge} 0)
vwindow_100n WIN2 0 pwl(0 0 {tf5} 0 {tf5+t_edge} 1 {tf8} 1 {tf8+t_edge} 0)
vwindow_500n WIN3 0 pwl(0 0 {tf8} 0 {tf8+t_edge} 1)
bskim SKIMS 0 v = max(v(VDD) - v(SET1)*v(WIN1) - v(SET2)*v(WIN2) - v(SET3)*v(WIN3), 0)

.control
set num_threads=1
save v(out) v(l_rst) v(l_smp) v(set1) v(set2) v(set3)

* run ten frames, up to the last frame's reading
tran 100n 168.2u
meas tran vsg_1u_v find v(set1) at=1u
meas tran vsg_100n_v find v(set2) at=1u
meas tran vsg_500n_v find v(set3) at=1u

* check the frame timing the stimulus assumes
* The window holds only a first h12 within 50 ns of 9 us. Otherwise the measure
* fails, and the print below rests on it, so the run is void.
meas tran t_first_h12 when v(l_rst)=0.8 fall=1 from=8.95u to=9.05u
let h12_offset_ns = 1e9 * (t_first_h12 - 9u)
print h12_offset_ns

* read each measured frame against its reset level
meas tran t_reset_ref when v(l_rst)=0.8 fall=3
meas tran t_hold_ref when v(l_smp)=0.8 fall=3
meas tran t_reset_1u when v(l_rst)=0.8 fall=5
meas tran t_hold_1u when v(l_smp)=0.8 fall=5
meas tran t_reset_100n when v(l_rst)=0.8 fall=8
meas tran t_hold_100n when v(l_smp)=0.8 fall=8
meas tran t_reset_500n when v(l_rst)=0.8 fall=10
meas tran t_hold_500n when v(l_smp)=0.8 fall=10
let read_ref = t_hold_ref + 5u
let read_1u = t_hold_1u + 5u
let read_100n = t_hold_100n + 5u
let read_500n = t_hold_500n + 5u
let level_ref = t_reset_ref - 20n
let level_1u = t_reset_1u - 20n
let level_100n = t_reset_100n - 20n
let level_500n = t_reset_500n - 20n
meas tran out_ref find v(out) at=$&read_ref
meas tran out_1u find v(out) at=$&read_1u
meas tran out_100n find v(out) at=$&read_100n
meas tran out_500n find v(out) at=$&read_500n
meas tran reset_ref find v(out) at=$&level_ref
meas tran reset_1u find v(out) at=$&level_1u
meas tran reset_100n find v(out) at=$&level_100n
meas tran reset_500n find v(out) at=$&level_500n

* compare each swing with the reference swing
let swing_ref_v = out_ref - reset_ref
let swing_1u_v = out_1u - reset_1u
let swing_100n_v = out_100n - reset_100n
let swing_500n_v = out_500n - reset_500n
print swing_ref_v swing_1u_v swing_100n_v swing_500n_v
let error_pct = abs(100 * (swing_1u_v - swing_ref_v) / swing_ref_v)
print error_pct
let error_pct = abs(100 * (swing_100n_v - swing_ref_v) / swing_ref_v)
print error_pct
let error_pct = abs(100 * (swing_500n_v - swing_ref_v) / swing_ref_v)
print error_pct
.endc
