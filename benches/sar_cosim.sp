.subckt sar_cosim CLKL RST_N COMP SAMPLE CAL LATCH_EN UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0
+ DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ T5 T4 T3 T2 T1 T0
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DVALID DONE VDD VSS

* The clock gates of the DAC, trim and data registers add their AND gate to
* the flip-flop in the path to the outputs. Ratios to tclkq from the kit
* Liberty, and2_0 A to X rising at 0.1 ns input slew (tclkq is dfrtp_1):
*   corner         DAC gate, 4 fF   bus gate, 20 fF
*   tt_025C_1v80   0.142 ns         0.295 ns
*   ss_n40C_1v60   0.258 ns         0.585 ns
*   ff_100C_1v95   0.097 ns         0.202 ns
.param dac_gate_ratio=0.4 bus_gate_ratio=0.8

* INPUT BRIDGES
ain [%vd(CLKL VSS) %vd(RST_N VSS) %vd(COMP VSS)] [clkl_d rst_n_d comp_d] sar_cosim_in
.model sar_cosim_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* CONTROLLER
acore [clkl_d rst_n_d comp_d]
+ [sample_d cal_d latch_en_d up8_q up7_q up6_q up5_q up4_q
+ up3_q up2_q up1_q up0_q dn8_q dn7_q dn6_q dn5_q
+ dn4_q dn3_q dn2_q dn1_q dn0_q t5_q t4_q t3_q
+ t2_q t1_q t0_q d9_q d8_q d7_q d6_q d5_q
+ d4_q d3_q d2_q d1_q d0_q dvalid_d done_d]
+ sar_cosim_core
.model sar_cosim_core d_cosim simulation="$ROOT/build/cosim/rutile_sar_cosim.so" delay={tclkq}

* CLOCK GATE DELAYS
aup8 up8_q up8_d sar_cosim_dac_gate
aup7 up7_q up7_d sar_cosim_dac_gate
aup6 up6_q up6_d sar_cosim_dac_gate
aup5 up5_q up5_d sar_cosim_dac_gate
aup4 up4_q up4_d sar_cosim_dac_gate
aup3 up3_q up3_d sar_cosim_dac_gate
aup2 up2_q up2_d sar_cosim_dac_gate
aup1 up1_q up1_d sar_cosim_dac_gate
aup0 up0_q up0_d sar_cosim_dac_gate
adn8 dn8_q dn8_d sar_cosim_dac_gate
adn7 dn7_q dn7_d sar_cosim_dac_gate
adn6 dn6_q dn6_d sar_cosim_dac_gate
adn5 dn5_q dn5_d sar_cosim_dac_gate
adn4 dn4_q dn4_d sar_cosim_dac_gate
adn3 dn3_q dn3_d sar_cosim_dac_gate
adn2 dn2_q dn2_d sar_cosim_dac_gate
adn1 dn1_q dn1_d sar_cosim_dac_gate
adn0 dn0_q dn0_d sar_cosim_dac_gate
at5 t5_q t5_d sar_cosim_bus_gate
at4 t4_q t4_d sar_cosim_bus_gate
at3 t3_q t3_d sar_cosim_bus_gate
at2 t2_q t2_d sar_cosim_bus_gate
at1 t1_q t1_d sar_cosim_bus_gate
at0 t0_q t0_d sar_cosim_bus_gate
ad9 d9_q d9_d sar_cosim_bus_gate
ad8 d8_q d8_d sar_cosim_bus_gate
ad7 d7_q d7_d sar_cosim_bus_gate
ad6 d6_q d6_d sar_cosim_bus_gate
ad5 d5_q d5_d sar_cosim_bus_gate
ad4 d4_q d4_d sar_cosim_bus_gate
ad3 d3_q d3_d sar_cosim_bus_gate
ad2 d2_q d2_d sar_cosim_bus_gate
ad1 d1_q d1_d sar_cosim_bus_gate
ad0 d0_q d0_d sar_cosim_bus_gate
.model sar_cosim_dac_gate d_buffer rise_delay={dac_gate_ratio*tclkq} fall_delay={dac_gate_ratio*tclkq} input_load=0
.model sar_cosim_bus_gate d_buffer rise_delay={bus_gate_ratio*tclkq} fall_delay={bus_gate_ratio*tclkq} input_load=0

* OUTPUT BRIDGES
aout [sample_d cal_d latch_en_d up8_d up7_d up6_d up5_d up4_d
+ up3_d up2_d up1_d up0_d dn8_d dn7_d dn6_d dn5_d
+ dn4_d dn3_d dn2_d dn1_d dn0_d t5_d t4_d t3_d
+ t2_d t1_d t0_d d9_d d8_d d7_d d6_d d5_d
+ d4_d d3_d d2_d d1_d d0_d dvalid_d done_d]
+ [%vd(SAMPLE VSS) %vd(CAL VSS) %vd(LATCH_EN VSS) %vd(UP8 VSS) %vd(UP7 VSS) %vd(UP6 VSS)
+ %vd(UP5 VSS) %vd(UP4 VSS) %vd(UP3 VSS) %vd(UP2 VSS) %vd(UP1 VSS) %vd(UP0 VSS)
+ %vd(DN8 VSS) %vd(DN7 VSS) %vd(DN6 VSS) %vd(DN5 VSS) %vd(DN4 VSS) %vd(DN3 VSS)
+ %vd(DN2 VSS) %vd(DN1 VSS) %vd(DN0 VSS) %vd(T5 VSS) %vd(T4 VSS) %vd(T3 VSS)
+ %vd(T2 VSS) %vd(T1 VSS) %vd(T0 VSS) %vd(D9 VSS) %vd(D8 VSS) %vd(D7 VSS)
+ %vd(D6 VSS) %vd(D5 VSS) %vd(D4 VSS) %vd(D3 VSS) %vd(D2 VSS) %vd(D1 VSS)
+ %vd(D0 VSS) %vd(DVALID VSS) %vd(DONE VSS)]
+ sar_cosim_out
.model sar_cosim_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0 t_rise=50p t_fall=50p
.ends sar_cosim
