* heskim input loop stability

* supplies and reference
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vref_source REFS 0 0.6
rref_source REFS VREF 1k

* detector on DET; tester on TESTIN, a voltage through 50 ohm and 50 pF of cable
rdetector DET DRET 1meg
vdetector_return DRET 0 0.6
cdetector DET 0 1p
vtester TESTERS 0 dc 0.6
rtester TESTERS TESTIN 50
ctester TESTIN 0 50p
.param iin=20n
idetector DET 0 dc {iin}
vcurrent_value IINV 0 {iin}

* phase drivers: enabled, keep-alive as integrating (keepalive=1) or as memorising (0), test select from vl_tsel
.param keepalive=1
vl_en L_EN 0 {vddd}
vl_ka L_KA 0 {vddd*keepalive}
vl_tsel L_TSEL 0 0
xshift_en L_EN EN5 ENB5 VDDD VDD 0 level_shifter
xshift_ka L_KA KA5 KAB5 VDDD VDD 0 level_shifter
xshift_tsel L_TSEL TSEL5 TSELB5 VDDD VDD 0 level_shifter

* input loop with the blocks that load it; skim off, x1 and x5 into held nodes
xbias EN5 ENB5 NB NC PB PC VDD 0 bias
xamplifier VREF XF NG NB NC PB PC VDD 0 cmi_amplifier
xinput DET TESTIN XIN ND NG VREF KA5 KAB5 TSEL5 TSELB5 NB NC VDD 0 cmi_input
xmirror ND ND X1 X5 PB VDD 0 cmi_mirror
xskim VDD XIN VDD 0 skim
xreturn SUBOUT XIN NB NC VDD 0 mirror_1to5
vx1 X1 0 1.6
vx5 X5 0 1.5
cwire_xin XIN 0 40f
cwire_ng NG 0 15f
cwire_nd ND 0 20f

* loop opened at the amplifier's XIN input: 1 GH keeps it closed at DC, 1 F injects the test signal
lbreak XIN XF 1g
cinject XF INJ 1
vinject INJ 0 dc 0 ac 1

.include ../cells/heskim.sp

.control
set num_threads=1
save v(xin) v(xf) v(iinv) v(vddd)

* report the current in MIN
op
let min_current_na = 1e9 * abs(@m.xinput.xmin.msky130_fd_pr__nfet_g5v0d10v5[id])
print min_current_na

* detector connection
ac dec 40 100 100meg
let loop_gain = -v(xin) / v(xf)
let magnitude_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
meas ac unity_hz when magnitude_db=0 fall=1
meas ac phase_at_unity find phase_deg at=$&unity_hz
meas ac gain_dc_db find magnitude_db at=100
let phase_margin_deg = 180 + phase_at_unity
print unity_hz gain_dc_db phase_margin_deg

* test connection: detector open, the tester's level set for the same current through the nominal 0.5 MOhm
op
let tester_level = 0.6 - 500k * v(iinv)
let vddd_level = v(vddd)
alter idetector dc = 0
alter vtester dc = tester_level
alter vl_tsel dc = $&vddd_level
ac dec 40 100 100meg
let loop_gain = -v(xin) / v(xf)
let magnitude_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
meas ac test_unity_hz when magnitude_db=0 fall=1
meas ac test_phase_at_unity find phase_deg at=$&test_unity_hz
let phase_margin_deg = 180 + test_phase_at_unity
print test_unity_hz phase_margin_deg
.endc
