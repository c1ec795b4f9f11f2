* lithe_seq under Verilator, with a kit buffer on every line

* Only the including deck knows the project root, so it defines the d_cosim model, for example
* .model lithe_seq_rtl d_cosim simulation="$ROOT/build/rtl/lithe_seq_cosim.so"
* It also sets .param ground, the level of node 0 above VSS, against which the bridges' levels
* are taken.

.subckt lithe_seq_drv VDDL VSS CLK EN TM0 TM1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CKSEL RI0 RI1 OSC
+ BGEN BGENB S1 S1B S2 S2B G GB SEL1 SEL1B SEL2 SEL2B EN_OUT EN_OUTB
+ TRIM_OUT0 TRIM_OUTB0 TRIM_OUT1 TRIM_OUTB1 TRIM_OUT2 TRIM_OUTB2 TRIM_OUT3 TRIM_OUTB3 TRIM_OUT4 TRIM_OUTB4
+ TRIM_OUT5 TRIM_OUTB5 OSCEN OSCENB

* Input bridges
* A single threshold keeps every input at 0 or 1, since the verilated model has two states
* and ignores an unknown input.
ASAMPLE [CLK EN TM0 TM1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CKSEL RI0 RI1 OSC]
+ [CLK_D EN_D TM0_D TM1_D TRIM0_D TRIM1_D TRIM2_D TRIM3_D TRIM4_D TRIM5_D CKSEL_D RI0_D RI1_D OSC_D]
+ seq_adc
.model seq_adc adc_bridge in_low={vddl/2 - ground} in_high={vddl/2 - ground}

* Sequencer
ASEQ [CLK_D EN_D TM0_D TM1_D TRIM0_D TRIM1_D TRIM2_D TRIM3_D TRIM4_D TRIM5_D CKSEL_D RI0_D RI1_D OSC_D]
+ [BGEN_Q BGENB_Q S1_Q S1B_Q S2_Q S2B_Q G_Q GB_Q SEL1_Q SEL1B_Q SEL2_Q SEL2B_Q EN_Q ENB_Q
+ T0_Q TB0_Q T1_Q TB1_Q T2_Q TB2_Q T3_Q TB3_Q T4_Q TB4_Q T5_Q TB5_Q OSCEN_Q OSCENB_Q] lithe_seq_rtl

* Output bridges
* The default 1 ns edges make the solver take needless tiny steps.
ADRIVE [BGEN_Q BGENB_Q S1_Q S1B_Q S2_Q S2B_Q G_Q GB_Q SEL1_Q SEL1B_Q SEL2_Q SEL2B_Q EN_Q ENB_Q
+ T0_Q TB0_Q T1_Q TB1_Q T2_Q TB2_Q T3_Q TB3_Q T4_Q TB4_Q T5_Q TB5_Q OSCEN_Q OSCENB_Q]
+ [BGEN_A BGENB_A S1_A S1B_A S2_A S2B_A G_A GB_A SEL1_A SEL1B_A SEL2_A SEL2B_A EN_A ENB_A
+ T0_A TB0_A T1_A TB1_A T2_A TB2_A T3_A TB3_A T4_A TB4_A T5_A TB5_A OSCEN_A OSCENB_A] seq_dac
.model seq_dac dac_bridge out_low={-ground} out_high={vddl - ground} t_rise=20n t_fall=20n

* Line buffers
XB1 BGEN BGEN_A VDDL VSS sg13g2_buf_1
XB2 BGENB BGENB_A VDDL VSS sg13g2_buf_1
XB3 S1 S1_A VDDL VSS sg13g2_buf_1
XB4 S1B S1B_A VDDL VSS sg13g2_buf_1
XB5 S2 S2_A VDDL VSS sg13g2_buf_1
XB6 S2B S2B_A VDDL VSS sg13g2_buf_1
XB7 G G_A VDDL VSS sg13g2_buf_1
XB8 GB GB_A VDDL VSS sg13g2_buf_1
XB9 SEL1 SEL1_A VDDL VSS sg13g2_buf_1
XB10 SEL1B SEL1B_A VDDL VSS sg13g2_buf_1
XB11 SEL2 SEL2_A VDDL VSS sg13g2_buf_1
XB12 SEL2B SEL2B_A VDDL VSS sg13g2_buf_1
XB13 EN_OUT EN_A VDDL VSS sg13g2_buf_1
XB14 EN_OUTB ENB_A VDDL VSS sg13g2_buf_1
XB15 TRIM_OUT0 T0_A VDDL VSS sg13g2_buf_1
XB16 TRIM_OUTB0 TB0_A VDDL VSS sg13g2_buf_1
XB17 TRIM_OUT1 T1_A VDDL VSS sg13g2_buf_1
XB18 TRIM_OUTB1 TB1_A VDDL VSS sg13g2_buf_1
XB19 TRIM_OUT2 T2_A VDDL VSS sg13g2_buf_1
XB20 TRIM_OUTB2 TB2_A VDDL VSS sg13g2_buf_1
XB21 TRIM_OUT3 T3_A VDDL VSS sg13g2_buf_1
XB22 TRIM_OUTB3 TB3_A VDDL VSS sg13g2_buf_1
XB23 TRIM_OUT4 T4_A VDDL VSS sg13g2_buf_1
XB24 TRIM_OUTB4 TB4_A VDDL VSS sg13g2_buf_1
XB25 TRIM_OUT5 T5_A VDDL VSS sg13g2_buf_1
XB26 TRIM_OUTB5 TB5_A VDDL VSS sg13g2_buf_1
XB27 OSCEN OSCEN_A VDDL VSS sg13g2_buf_1
XB28 OSCENB OSCENB_A VDDL VSS sg13g2_buf_1

.ends lithe_seq_drv
