* cocado: analog top with the alignment and correction logic in d_cosim
.subckt cocado INP INN REFP REFN IBIAS CLK PD D0 D1 D2 D3 D4 D5 D6 D7 VALID VDDA VDDD VSS
Xcore INP INN REFP REFN IBIAS CLK PD DH1 DL1 DH2 DL2 DH3 DL3 DH4 DL4 DH5 DL5 DH6 DL6
+ F0 F1 F2 CLKD VDDA VSS cocado_core

* logic
* The deck defines the d_cosim model cocado_logic, because only the deck can name the .vvp
* through $ROOT. Vector order is most significant bit first.
Ain [CLKD PD DH6 DH5 DH4 DH3 DH2 DH1 DL6 DL5 DL4 DL3 DL2 DL1 F2 F1 F0]
+ [clkd_d pd_d dh6_d dh5_d dh4_d dh3_d dh2_d dh1_d dl6_d dl5_d dl4_d dl3_d dl2_d dl1_d f2_d f1_d f0_d]
+ cocado_inputs
Alogic [clkd_d pd_d dh6_d dh5_d dh4_d dh3_d dh2_d dh1_d dl6_d dl5_d dl4_d dl3_d dl2_d dl1_d f2_d f1_d f0_d]
+ [valid_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] cocado_logic
Aout [valid_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] [VALID D7 D6 D5 D4 D3 D2 D1 D0] cocado_outputs

.model cocado_inputs adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p
.model cocado_outputs dac_bridge out_low=0 out_high={vddd} t_rise=200p t_fall=200p
.ends cocado
