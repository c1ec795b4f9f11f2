* lithe_buffer
.subckt lithe_buffer VDD VSS EN ENB IB IN OUT

* bias, 100 nA in
XMREF IB IB VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit, takes IB
XMTAIL TAIL IB VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit, 100 nA
XMSRC OUT IB VDD VDD sg13_hv_pmos w=32u l=8u ng=16 as=10.88p ad=10.88p ps=64.68u pd=64.68u $ sixteen units, 1.6 uA

* first stage, OUT to the diode side
* The pair sits in its own well on TAIL, so no body effect eats the headroom at 1.2 V.
XMINN MIRR OUT TAIL TAIL sg13_hv_pmos w=14u l=28u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u $ large area for offset drift and flicker
XMINP STAGE1 IN TAIL TAIL sg13_hv_pmos w=14u l=28u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XMLOAD1 MIRR MIRR VSS VSS sg13_hv_nmos w=2u l=32u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long L, low gm keeps its noise down
XMLOAD2 STAGE1 MIRR VSS VSS sg13_hv_nmos w=2u l=32u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* second stage
XMGAIN OUT STAGE1 VSS VSS sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ near weak inversion at 1.6 uA for gm

* compensation
XCC ZERO OUT cap_cmim w=58u l=58u $ 5 pF, sets the unity-gain frequency
XRZ STAGE1 ZERO VSS rppd w=0.5u l=50u b=27 $ about 740 kOhm, zero near the unity-gain frequency

* power-down, output to VSS
XMOFFB IB EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOFFG STAGE1 ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOFFO OUT ENB VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ discharges 200 pF in a few us

* wire loads
XCW1 STAGE1 VSS cparasitic c=5f
XCW2 OUT VSS cparasitic c=20f
.ends lithe_buffer
