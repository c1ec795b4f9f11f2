* lithe_analog: the analog part of LITHE with its level shifters
* Control inputs are the VDDL-level complementary lines of the sequencer. Their VDD-level
* copies carry the prefix h_ (ngspice folds case, so the names must differ in letters).
.subckt lithe_analog VDD VSS VDDL VOUT ATEST OSC BGEN BGENB S1 S1B S2 S2B G GB SEL1 SEL1B SEL2 SEL2B
+ EN ENB TRIM0 TRIMB0 TRIM1 TRIMB1 TRIM2 TRIMB2 TRIM3 TRIMB3 TRIM4 TRIMB4 TRIM5 TRIMB5 OSCEN OSCENB

* level shifters, fourteen
XLBGEN VDD VSS BGEN BGENB h_bgen h_bgenb lithe_ls
XLS1 VDD VSS S1 S1B h_s1 h_s1b lithe_ls
XLS2 VDD VSS S2 S2B h_s2 h_s2b lithe_ls
XLG VDD VSS G GB h_g h_gb lithe_ls
XLSEL1 VDD VSS SEL1 SEL1B h_sel1 h_sel1b lithe_ls
XLSEL2 VDD VSS SEL2 SEL2B h_sel2 h_sel2b lithe_ls
XLEN VDD VSS EN ENB h_en h_enb lithe_ls
XLT0 VDD VSS TRIM0 TRIMB0 h_trim0 h_trimb0 lithe_ls
XLT1 VDD VSS TRIM1 TRIMB1 h_trim1 h_trimb1 lithe_ls
XLT2 VDD VSS TRIM2 TRIMB2 h_trim2 h_trimb2 lithe_ls
XLT3 VDD VSS TRIM3 TRIMB3 h_trim3 h_trimb3 lithe_ls
XLT4 VDD VSS TRIM4 TRIMB4 h_trim4 h_trimb4 lithe_ls
XLT5 VDD VSS TRIM5 TRIMB5 h_trim5 h_trimb5 lithe_ls
XLOSC VDD VSS OSCEN OSCENB h_oscen h_oscenb lithe_ls

* bias, core, hold, buffers, test mux, refresh timer
XBIAS VDD VSS h_en h_enb ib_bg ib_gd ib_buf ib_osc lithe_bias
XBG VDD VSS h_bgen h_bgenb ib_bg h_trimb0 h_trimb1 h_trimb2 h_trimb3 h_trimb4 h_trimb5 vbg vbgf
+ lithe_bandgap
XHOLD vbgf mid hold guard h_s1 h_s1b h_s2 h_s2b h_g h_gb VSS lithe_hold
XGUARD VDD VSS h_en ib_gd hold guard lithe_guard
XBUF VDD VSS h_en h_enb ib_buf hold VOUT lithe_buffer
XMUX VDD VSS guard vbg h_sel1 h_sel1b h_sel2 h_sel2b ATEST lithe_mux
XOSC VDD VSS VDDL h_oscen h_oscenb ib_osc OSC lithe_osc

* wire loads on the top nets
XCW1 vbg VSS cparasitic c=30f
XCW2 hold VSS cparasitic c=20f
XCW3 guard VSS cparasitic c=30f
XCW4 VOUT VSS cparasitic c=50f
XCW5 ATEST VSS cparasitic c=50f
XCW6 ib_bg VSS cparasitic c=20f
XCW7 ib_gd VSS cparasitic c=20f
XCW8 ib_buf VSS cparasitic c=20f
XCW9 h_s2 VSS cparasitic c=10f
XCW10 h_s2b VSS cparasitic c=10f
XCW11 ib_osc VSS cparasitic c=20f
XCW12 OSC VSS cparasitic c=10f
.ends lithe_analog
