* sequencer cosimulation

* bridges and logic models
* One threshold for both levels: an unknown bit mid-edge reads as a second clock edge in Icarus.
* The vvp must be built from rtl/sequencer.sv alone, because d_cosim takes
* the ports of the first top-level module in port order.
.model seq_adc adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=100p fall_delay=100p
.model seq_dac dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=1n t_fall=1n
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* inputs clk en test
Aseq_in [CLK EN TEST] [seq_clk seq_en_pin seq_test] seq_adc

* power-on reset pulse
* Icarus misses the low EN it is given at time zero, so EN is held high for
* the first 2 ns to give every flop a falling edge on en.
Vseq_por seq_por_level 0 pwl(0 {vddd} 2n {vddd} 2.1n 0)
Aseq_por [seq_por_level] [seq_por] seq_adc
Aseq_en [seq_en_pin seq_por] seq_en seq_or
.model seq_or d_or rise_delay=100p fall_delay=100p

* outputs en_out rst mem sub ka smp dump tsel
Aseq [seq_clk seq_en seq_test]
+ [seq_en_out seq_rst seq_mem seq_sub seq_ka seq_smp seq_dump seq_tsel] seq_logic

* logic levels on VDDD
Aseq_out [seq_en_out seq_rst seq_mem seq_sub seq_ka seq_smp seq_dump seq_tsel]
+ [L_EN L_RST L_MEM L_SUB L_KA L_SMP L_DUMP L_TSEL] seq_dac
