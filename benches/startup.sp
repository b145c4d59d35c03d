* heskim start-up from a zero state

.include channel.inc

* idle channel; EN rises at t_enable in en_rise, the supplies ramp as channel.inc sets
* RST and DUMP are tied to VDDD, as the sequencer holds them high from its own supply.
.param t_enable=2u en_rise=5n
vl_rst L_RST VDDD 0
vl_mem L_MEM 0 0
vl_sub L_SUB 0 0
vl_ka L_KA 0 0
vl_smp L_SMP 0 0
vl_dump L_DUMP VDDD 0
vl_tsel L_TSEL 0 0
vskim VDD SKIMS dc 0
idetector DET 0 dc 100n

* settling window
* The window opens once both supplies are up and EN is high, or at the end of a dip.
* EN is then cycled, and the levels after that restart are the reference. A core that
* has not started inside the window is outside 2 % of the reference to its end, so it
* reads as the whole window, where a final value from the same window reads as settled.
.param t_up={max(max(t_enable, t_vdd+vdd_ramp), t_vddd+vddd_ramp)}
.param t_dip={t_up+30u}
.param t_open={vdd_dip < vdd ? t_dip+7u : t_up}
.param t_window=50u t_off=5u
.param t_cycle={t_open+t_window} t_stop={t_cycle+t_off+t_window}
vl_en L_EN 0 pwl(0 0 {t_enable} 0 {t_enable+en_rise} {vddd} {t_cycle} {vddd} {t_cycle+5n} 0 {t_cycle+t_off} 0 {t_cycle+t_off+5n} {vddd})
vopen OPEN 0 {t_open}
vcycle CYCLE 0 {t_cycle}

* start every node from zero
.tran 50n {t_stop} uic

.control
set num_threads=1
save v(open) v(cycle) v(vdd) v(xdut.xbias.src) v(xdut.nb) v(xdut.nc) v(xdut.pb) v(xdut.pc) v(xdut.pbf)
save v(xdut.xmemory.vc) v(xdut.xmemory.vs) v(xdut.xmemory.n2) v(xdut.xmemory.p1)
save v(xdut.xamplifier.pd) v(xdut.xamplifier.pdmid) v(xdut.xamplifier.floor)
save v(xdut.xmirror.g) v(xdut.xmirror.vc) v(xdut.xreturn.g)
run
let open_s = v(open)[0]
let cycle_s = v(cycle)[0]
let stop_s = time[length(time) - 1]
let in_window = (time ge open_s) * (time le cycle_s)

* every node that a block biases for itself, then the mirrors' gate lines
* PBF is PB behind the cmi_mirror filter, the slowest bias line by design.
* The bias core is read as the drop on its resistor. Nodes that bias PMOS
* devices are counted from VDD, so 2 % is 2 % of their source-gate voltage.
* The gate lines of cmi_mirror and mirror_1to5 carry the detector current, not a
* bias, so they are timed apart as signal_settle_us; the frame benches show when
* the first frame is valid.
set nodes = ( xdut.xbias.src xdut.nb xdut.nc xdut.pb xdut.pc xdut.pbf xdut.xmemory.vc xdut.xmemory.vs xdut.xmemory.n2 xdut.xmemory.p1 xdut.xamplifier.pd xdut.xamplifier.pdmid xdut.xamplifier.floor xdut.xmirror.g xdut.xmirror.vc xdut.xreturn.g )
set labels = ( core nb nc pb pc pbf memory_vc memory_vs memory_n2 memory_p1 amplifier_pd amplifier_pdmid amplifier_floor mirror_g mirror_vc return_g )
set from_vdd = ( 0 0 0 1 1 1 0 0 0 1 1 1 0 1 1 1 )
set signal_line = ( 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 )

* time each node into 2 % of its reference inside the window
* The reference is the mean of the last 5 us. A node whose mean over the 5 us
* before differs by more than 0.2 % is still moving, so its reference is not
* known and the run is voided.
let reference_from = stop_s - 5u
let earlier_from = stop_s - 10u
let window_end_from = cycle_s - 5u
let settle_us = 0
let signal_settle_us = 0
let index = 1
while index <= 16
  set node = $nodes[$&index]
  set label = $labels[$&index]
  set vdd_side = $from_vdd[$&index]
  set on_signal = $signal_line[$&index]
  if $vdd_side = 1
    let level = v(vdd) - v($node)
  else
    let level = v($node)
  end
  meas tran reference_level avg level from=$&reference_from to=$&stop_s
  meas tran earlier_level avg level from=$&earlier_from to=$&reference_from
  let drift_pct = 100 * abs(earlier_level / reference_level - 1)
  if drift_pct > 0.2
    echo "Error: $label still moves by $&drift_pct % over the last 10 us, so its reference is not known"
  end
  if index = 1
    meas tran window_end_level avg level from=$&window_end_from to=$&cycle_s
    let core_ratio = window_end_level / reference_level
    print core_ratio
  end
  let outside = abs(level / reference_level - 1) gt 0.02
  let last_outside_s = vecmax(time * outside * in_window)
  let node_us = 1e6 * (last_outside_s - open_s)
  if node_us < 0
    let node_us = 0
  end
  let settle_us_$label = node_us
  print settle_us_$label
  if $on_signal = 1
    if node_us > signal_settle_us
      let signal_settle_us = node_us
    end
  else
    if node_us > settle_us
      let settle_us = node_us
    end
  end
  let index = index + 1
end
print settle_us signal_settle_us
.endc
