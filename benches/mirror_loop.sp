* heskim cmi_mirror gate-drive loop stability

* supplies and reference
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vref_source REFS 0 0.6
rref_source REFS VREF 1k

* detector on DET; above 1 uA the keep-alive joins, as while integrating a large current
* The 1:5 mirror returns a fifth of its 75 nA trickle to XIN, so at 20 nA the
* mirror carries about half, which the bench prints.
.param mirror_current=20n
rdetector DET DRET 1meg
vdetector_return DRET 0 0.6
cdetector DET 0 1p
ctester TESTIN 0 10p
idetector DET 0 dc {mirror_current > 1u ? mirror_current - 100n : mirror_current}
vcurrent_value IMV 0 {mirror_current}

* phase drivers: enabled, detector connected
vl_en L_EN 0 {vddd}
vl_ka L_KA 0 {mirror_current > 1u ? vddd : 0}
vl_tsel L_TSEL 0 0
xshift_en L_EN EN5 ENB5 VDDD VDD 0 level_shifter
xshift_ka L_KA KA5 KAB5 VDDD VDD 0 level_shifter
xshift_tsel L_TSEL TSEL5 TSELB5 VDDD VDD 0 level_shifter

* input stage with the blocks that load the mirror; skim off, x1 and x5 into held nodes
xbias EN5 ENB5 NB NC PB PC VDD 0 bias
xamplifier VREF XIN NG NB NC PB PC VDD 0 cmi_amplifier
xinput DET TESTIN XIN ND NG VREF KA5 KAB5 TSEL5 TSELB5 NB NC VDD 0 cmi_input
xmirror ND SENSE X1 X5 PB VDD 0 cmi_mirror
xskim VDD XIN VDD 0 skim
xreturn SUBOUT XIN NB NC VDD 0 mirror_1to5
vx1 X1 0 1.6
vx5 X5 0 1.5
cwire_xin XIN 0 40f
cwire_ng NG 0 15f
cwire_nd ND 0 20f

* loop opened at the follower gate: 1 GH keeps it closed at DC, 1 F injects the test signal
lbreak ND SENSE 1g
cinject SENSE INJ 1
vinject INJ 0 dc 0 ac 1

.include ../cells/heskim.sp

.control
set num_threads=1
save v(nd) v(sense) v(imv)

* mirror current at the operating point, read on MIN, which feeds the diode side alone
op
let mirror_na = 1e9 * abs(@m.xinput.xmin.msky130_fd_pr__nfet_g5v0d10v5[id])
let set_na = 1e9 * v(imv)
print set_na mirror_na

* loop gain from the follower gate round to ND
ac dec 40 100 1g
let loop_gain = -v(nd) / v(sense)
let magnitude_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
meas ac gain_dc_db find magnitude_db at=100
meas ac unity_hz when magnitude_db=0 fall=1
meas ac phase_at_unity find phase_deg at=$&unity_hz
let phase_margin_deg = 180 + phase_at_unity
print unity_hz gain_dc_db phase_margin_deg
.endc
