* heskim output noise estimate at 500 nA background and 500 nA signal

* ngspice has no periodic noise analysis and its devices are silent in transient,
* so this is an estimate: .noise at the memorise and integrate operating points,
* and measure/noise.py integrates the spectra and adds sampled kT/C.

.include channel.inc
.include skim_setting.inc

* phase inputs, memorise first
vl_en L_EN 0 {vddd}
vl_rst L_RST 0 0
vl_mem L_MEM 0 {vddd}
vl_sub L_SUB 0 0
vl_ka L_KA 0 0
vl_smp L_SMP 0 0
vl_dump L_DUMP 0 0
vl_tsel L_TSEL 0 0

* background only while memorising; the signal joins for integration
.param background=500n signal=500n
idetector DET 0 dc {background} ac 1

* background shot noise, 2qI onto DET
* The detector source is noiseless. A resistor of 2kT/(qI), held at its own 300.15 K
* and shorted by a zero source, makes exactly 2qI of current noise, and the copy puts
* it on DET without loading the node. The post script reports it as its own term.
vshot SHOT 0 dc 0
rshot SHOT 0 {2 * 1.380649e-23 * 300.15 / (1.602176634e-19 * background)} temp=27 noisy=1
fshot DET 0 vshot 1

* memory hold capacitor as drawn, read at this corner
* The extracted memory renumbers its devices, so the bench carries a kit capacitor of
* the drawn size and reads that one.
xmemory_cap MEMORY_CAP 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
rmemory_cap MEMORY_CAP 0 1meg
igm DET 0 dc 0
vcurrent_value IDV 0 {background+signal}
xsetting SET VDD skim_setting target={background/2}
bskim VDD SKIMS v = v(SET)

* VINT held mid-range; its current is read through a 1 V/A transresistance
vsense xdut.vint VHOLD 0
vhold VHOLD 0 1.6
hsense NSENSE 0 vsense 1

* held nodes: the memory gate is left free while memorising and tied to its
* memorised level for integration, the hold node is tied throughout. A held node
* makes no noise of its own, and a large resistor would let switch leakage move it.
vmemory_level MEMLEVEL 0 0
rmemory_level MEMLEVEL xdut.xmemory.mg 1t
vhold_level HOLDLEVEL 0 1.6
rhold_level HOLDLEVEL xdut.xintegrator.hold 1
btemperature TEMPV 0 v = temper

.control
set num_threads=1

* memorise: gate noise of the memory, sampled when MEM opens
* Sweeps stop at 100 MHz. Above about 250 MHz the kit's negative noise of the fully-on
* MEM switch makes the sum negative, and the memory loop's band ends near 1 MHz.
op
let vddd_level = v(vddd)
let memory_gate = v(xdut.xmemory.mg)
let temp_c = v(tempv)
let integrate_current = v(idv)
print memory_gate temp_c
noise v(xdut.xmemory.mg) idetector dec 20 10 100meg 1
setplot noise1
wrdata memorise.txt onoise_spectrum

* write every device's share of the memorise spectrum, one named column each
set wr_singlescale
set wr_vecnames
wrdata memorise_devices.txt all
unset wr_singlescale
unset wr_vecnames

* memory transconductance from a second operating point with 1 nA more detector
* current, which x5 delivers to the memory five times over, because the drawn
* memory's devices cannot be read by name
setplot op1
set gate_value = "$&memory_gate"
alter igm dc = 1n
op
let memory_gm = 5n / (v(xdut.xmemory.mg) - $gate_value)
print memory_gm
alter igm dc = 0

* integrate: memory held, keep-alive and return on, signal present
* The shot branch is turned off here, because the estimate counts it as sampled only.
setplot op1
alter fshot gain = 0
alter vl_mem dc = 0
alter vl_dump dc = vddd_level
alter vl_sub dc = vddd_level
alter vl_ka dc = vddd_level
alter idetector dc = integrate_current
alter vmemory_level dc = memory_gate
alter rmemory_level = 1
op
let x1_current_na = 1e9 * i(vsense)
let follower_out_low = v(out)
print x1_current_na follower_out_low
noise v(nsense) idetector dec 20 10 100meg
setplot noise3
wrdata integrate.txt onoise_spectrum
noise v(out) idetector dec 20 10 100meg
setplot noise5
wrdata follower.txt onoise_spectrum

* follower gain from a second operating point of the hold node, 0.1 V up
alter vhold_level dc = 1.7
op
let follower_out_high = v(out)
print follower_out_high

* capacitances at this corner, the 10 us window, and the delay from h9 to mid-integration
* VINT integrates on the four Cint capacitors and the hold capacitor, because SMP is
* closed from h11. Wiring is left out, which makes every term slightly larger.
let window_s = 10u
let chold_f = @c.xdut.xintegrator.xchold.c1[c]
let cint_f = @c.xdut.xintegrator.xcint1.c1[c] + @c.xdut.xintegrator.xcint2.c1[c] + @c.xdut.xintegrator.xcint3.c1[c] + @c.xdut.xintegrator.xcint4.c1[c] + chold_f
let cmem_f = @c.xmemory_cap.c1[c]
let hold_delay_s = 6.5u
print window_s cint_f chold_f cmem_f hold_delay_s
.endc
