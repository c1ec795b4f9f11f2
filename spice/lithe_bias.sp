* lithe_bias
.subckt lithe_bias VDD VSS EN ENB IB_BG IB_GD IB_BUF
* Junctions of every MOS: as = ad = W*0.34u, ps = pd = 2*(W+0.34u).

* constant-gm core
XMN1 NBIAS NBIAS VSS VSS sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit, weak inversion at 100 nA
XMN2 PBIAS NBIAS SRC VSS sg13_hv_nmos w=64u l=4u ng=8 as=21.76p ad=21.76p ps=128.68u pd=128.68u $ eight units, ratio 1:8
XMP3 NBIAS PBIAS VDD VDD sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long L for mirror accuracy
XMP4 PBIAS PBIAS VDD VDD sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XR1 SRC VSS VSS rppd w=0.5u l=43u b=27 $ about 630 kOhm, n*Vt*ln(8) over 100 nA

* outputs, unit copies of XMN1
* The core's output is cascoded because the core switches it between its own bias diode and
* a dummy. Without the cascode that swing reaches NBIAS through XMBG's drain-gate capacitance
* and kicks the guard and buffer bias at every refresh.
XMBG BG_CASC NBIAS VSS VSS sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMBGC IB_BG VCASC BG_CASC VSS sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ short, low VGS at 100 nA

* The guard and buffer outputs are cascoded too. Their drains sit a VSG below VDD, so without
* the cascode a supply step changes the buffer's tail current, and its 1 pF input pair moves
* HOLD by the change of its VSG (21 uV for 0.3 V).
XMGD GD_CASC NBIAS VSS VSS sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMGDC IB_GD VCASC GD_CASC VSS sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMBUF BUF_CASC NBIAS VSS VSS sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMBUFC IB_BUF VCASC BUF_CASC VSS sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* cascode bias, 25 nA
XMPC VCASC PBIAS VDD VDD sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ quarter of XMP3
XMNC VCASC VCASC VSS VSS sg13_hv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, VGS a drain saturation above XMBGC's

* power-down
XMOFFP PBIAS EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOFFN NBIAS ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start-up leg
* KICK is charged to VDD while EN is low, and XCKICK lifts it when VDD ramps with EN
* already high. It links the two diodes until the running core pulls it down, so the
* leg draws no static current.
XMPRE KICK EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKICK PBIAS KICK LINK VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSTEN LINK EN NBIAS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opens the leg while EN is low
XMSENSE KICK NBIAS VSS VSS sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ discharges KICK
XCKICK KICK VDD cap_cmim w=8u l=8u $ 96 fF, several times the KICK node

* wire loads
XCBG IB_BG VSS cparasitic c=20f
XCGD IB_GD VSS cparasitic c=20f
XCBUF IB_BUF VSS cparasitic c=20f
XCN NBIAS VSS cparasitic c=5f
.ends lithe_bias
