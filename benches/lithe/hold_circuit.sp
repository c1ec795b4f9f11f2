* Hold core with its drivers as in lithe_analog, through one refresh and its hold
* The deck defines Vdd between vdd and vss. Node 0 is the held level, 1.2 V above VSS.

XHOLD vbgf mid hold guard h_s1 h_s1b h_s2 h_s2b h_g h_gb vss lithe_hold
XGUARD vdd vss h_en ib_gd hold guard lithe_guard
XBUF vdd vss h_en h_enb ib_buf hold vout lithe_buffer
XBIAS vdd vss h_en h_enb ib_bg ib_gd ib_buf vss lithe_bias
XLS1 vdd vss s1 s1b h_s1 h_s1b lithe_ls
XLS2 vdd vss s2 s2b h_s2 h_s2b lithe_ls
XLG vdd vss g gb h_g h_gb lithe_ls
XLEN vdd vss en enb h_en h_enb lithe_ls

* the core's bias output, steered to a diode as in the core
XMBG ib_bg ib_bg vdd vdd sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* core output impedance and the ADC's load
Rs core vbgf 6Meg
Cload vout vss 200p

* sequencer line drivers
Ren en_s en 1k
Renb enb_s enb 1k
Rs1 s1_s s1 1k
Rs1b s1b_s s1b 1k
Rs2 s2_s s2 1k
Rs2b s2b_s s2b 1k
Rg g_s g 1k
Rgb gb_s gb 1k

Vss vss 0 -1.2

* the core holds VBGF until BG_EN falls with G's closing, then pulls it to VSS
Vcore core 0 pwl(0 0 4m 0 4.001m -1.2)

* START until 3 ms, then S2 opens at 3 ms, S1 at 3.5 ms, G closes at 4 ms
Ven en_s vss pwl(0 0 50u 0 50.1u {vddl})
Venb enb_s vss pwl(0 {vddl} 50u {vddl} 50.1u 0)
Vs1 s1_s vss pwl(0 {vddl} 3.5m {vddl} 3.5001m 0)
Vs1b s1b_s vss pwl(0 0 3.5m 0 3.5001m {vddl})
Vs2 s2_s vss pwl(0 {vddl} 3m {vddl} 3.0001m 0)
Vs2b s2b_s vss pwl(0 0 3m 0 3.0001m {vddl})
Vg g_s vss pwl(0 0 4m 0 4.0001m {vddl})
Vgb gb_s vss pwl(0 {vddl} 4m {vddl} 4.0001m 0)
