* lithe_mux: test mux onto ATEST
.subckt lithe_mux VDD VSS IN1 IN2 SEL1 SEL1B SEL2 SEL2B OUT

* SEL1, GUARD to ATEST
* 1 um halves charge the pad and 10 pF of tester in well under a microsecond. Wells sit
* on VDD because ATEST can be anywhere between the rails when a tester is attached.
XM1N OUT SEL1 IN1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1P OUT SEL1B IN1 VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SEL2, VBG to ATEST
XM2N OUT SEL2 IN2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2P OUT SEL2B IN2 VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends lithe_mux
