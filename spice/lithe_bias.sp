* lithe_bias
.subckt lithe_bias VDD VSS EN ENB IB_BG IB_GD IB_BUF IB_OSC
* sg13_hv_nmos draws a drain-to-bulk current that rises steeply with its drain voltage (ff, 70 C,
* 100 nA: about 0.6 nA at 2.8 V, 1 pA at 1.6 V), and that current follows the supply. So no nMOS
* here has its drain above about 2.1 V at 3.6 V; pMOS diodes and a pMOS cascode take up the
* supply, each in a well on its own source, so that its leakage stays in its branch.

* constant-gm core
XMN1 NBIAS NBIAS VSS VSS sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit, weak inversion at 100 nA
XMN2 N2_CASC NBIAS SRC VSS sg13_hv_nmos w=64u l=4u ng=8 as=21.76p ad=21.76p ps=128.68u pd=128.68u $ eight units, ratio 1:8
XR1 SRC VSS VSS rppd w=0.5u l=41.7u b=27 $ about 610 kOhm, n*Vt*ln(8) over 95 nA at tt
XMP3 P3_CASC PBIAS VDD VDD sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long L for mirror accuracy
XMP4 PBIAS PBIAS VDD VDD sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copies XMP3

* XMN2's drain is held by a cascode, and the cascode's drain sits two pMOS diodes below PBIAS.
XMN2C N2_DROP VCASC N2_CASC VSS sg13_hv_nmos w=64u l=1u ng=8 as=21.76p ad=21.76p ps=128.68u pd=128.68u $ eight of XMBGC, its low VGS leaves XMN2 0.14 V at ss, 0 C
XMD1 N2_D1 N2_D1 PBIAS PBIAS sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ wide and short, 0.64 V at ss, 0 C
XMD2 N2_DROP N2_DROP N2_D1 N2_D1 sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ as XMD1
* XMP3C copies XMD1 with its gate on XMD1's drain, so XMP3's drain sits at PBIAS as XMP4's does,
* and the supply falls across XMP3C.
XMP3C NBIAS N2_D1 P3_CASC P3_CASC sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ copies XMD1

* outputs, unit copies of XMN1
* Each output is cascoded, and the cascode's drain sits two pMOS diodes below the output, about
* 0.45 V above its source at slow_cold 2.7 V. The core switches its output between its own bias
* diode and a dummy; the cascode keeps that swing off NBIAS.
XMBG BG_CASC NBIAS VSS VSS sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ copies XMN1
XMBGC BG_DROP VCASC_BG BG_CASC VSS sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ short, low VGS at 100 nA
XMBGD1 BG_D1 BG_D1 IB_BG IB_BG sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ as XMD1
XMBGD2 BG_DROP BG_DROP BG_D1 BG_D1 sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ as XMD1
XMGD GD_CASC NBIAS VSS VSS sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ copies XMN1
XMGDC GD_DROP VCASC GD_CASC VSS sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as XMBGC
XMGDD1 GD_D1 GD_D1 IB_GD IB_GD sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ as XMD1
XMGDD2 GD_DROP GD_DROP GD_D1 GD_D1 sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ as XMD1
XMBUF BUF_CASC NBIAS VSS VSS sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ copies XMN1
XMBUFC BUF_DROP VCASC BUF_CASC VSS sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as XMBGC
XMBUFD1 BUF_D1 BUF_D1 IB_BUF IB_BUF sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ as XMD1
XMBUFD2 BUF_DROP BUF_DROP BUF_D1 BUF_D1 sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ as XMD1
* The oscillator's leg is an eighth of a unit. Its consumer switches it off, which pulls IB_OSC
* to VSS, so it has a cascode bias of its own as the core's output has.
XMOSC OSC_CASC NBIAS VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ an eighth of XMN1
XMOSCC OSC_DROP VCASC_OSC OSC_CASC VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ an eighth of XMBGC
XMOSCD1 OSC_D1 OSC_D1 IB_OSC IB_OSC sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ an eighth of XMD1
XMOSCD2 OSC_DROP OSC_DROP OSC_D1 OSC_D1 sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMOSCD1

* cascode bias, 25 nA each
* The core's output has a cascode bias of its own. When BG_EN switches the core's output onto
* its bias diode, still at VDD, IB_BG jumps by 0.8 V, and a shared bias carried that kick
* through XMN2C into the core and every output.
XMPC VCASC PBIAS VDD VDD sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ quarter of XMP3
XMNC VCASC VCASC VSS VSS sg13_hv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, VGS a drain saturation above XMBGC's
XMPCBG VCASC_BG PBIAS VDD VDD sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copies XMPC
XMNCBG VCASC_BG VCASC_BG VSS VSS sg13_hv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copies XMNC
XMPCOSC VCASC_OSC PBIAS VDD VDD sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copies XMPC
XMNCOSC VCASC_OSC VCASC_OSC VSS VSS sg13_hv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copies XMNC

* power-down
XMOFFP PBIAS EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, a switch to the rail
XMOFFN NBIAS ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, a switch to the rail

* start-up leg
* KICK is charged to VDD while EN is low, and XCKICK lifts it when VDD ramps with EN
* already high. It links the two diodes until the running core pulls it down, so the
* leg draws no static current.
XMPRE KICK EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, charges KICK
XMKICK PBIAS KICK LINK VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, start-up current only
XMSTEN LINK EN NBIAS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opens the leg while EN is low
XMSENSE KICK NBIAS VSS VSS sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ copies XMN1, discharges KICK
XCKICK KICK VDD cap_cmim w=8u l=8u $ 96 fF, several times the KICK node

* wire loads
XCBG IB_BG VSS cparasitic c=20f
XCGD IB_GD VSS cparasitic c=20f
XCBUF IB_BUF VSS cparasitic c=20f
XCOSC IB_OSC VSS cparasitic c=20f
XCN NBIAS VSS cparasitic c=5f
.ends lithe_bias
