* lithe_bandgap
.subckt lithe_bandgap VDD VSS EN ENB IB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 VBG VBGF
* Junctions of every MOS: as = ad = W*0.34u, ps = pd = 2*(W+0.34u).

* bias input
XMPB pb pb VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 100 nA unit, L as in lithe_bias
XMPBS IB ENB pb VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opens IB while off, no idle current
XMPBOFF pb EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, size not critical

* Kuijk core, Q1 alone against Q2 to Q9
XQ1 a a VSS VSS npn13G2 Nx=1 $ unit emitter at 1 uA
XQ2 c c VSS VSS npn13G2 Nx=1 $ one of eight, common centroid with XQ1
XQ3 c c VSS VSS npn13G2 Nx=1 $ one of eight, common centroid with XQ1
XQ4 c c VSS VSS npn13G2 Nx=1 $ one of eight, common centroid with XQ1
XQ5 c c VSS VSS npn13G2 Nx=1 $ one of eight, common centroid with XQ1
XQ6 c c VSS VSS npn13G2 Nx=1 $ one of eight, common centroid with XQ1
XQ7 c c VSS VSS npn13G2 Nx=1 $ one of eight, common centroid with XQ1
XQ8 c c VSS VSS npn13G2 Nx=1 $ one of eight, common centroid with XQ1
XQ9 c c VSS VSS npn13G2 Nx=1 $ one of eight, common centroid with XQ1
XR1 b c VSS rppd w=1u l=210u $ dVBE/R1 sets 1 uA a branch
XR2A top ta4 VSS rppd w=1u l=270u $ fixed part of R2, zero TC near 35 C at code 16
XR2B top tb4 VSS rppd w=1u l=270u $ matches XR2A

* trim segments of R2
* A segment is shorted while its TRIMBk is high, so VBG rises with the code. The
* segments sit at the diode end, where the switches get the most gate drive, and
* the switches are wide so that their on-resistance drift stays under 0.4 mV.
XRA4 ta4 ta3 VSS rppd w=1u l=133.6u $ 16 LSB
XRA3 ta3 ta2 VSS rppd w=1u l=66.8u $ 8 LSB
XRA2 ta2 ta1 VSS rppd w=1u l=33.4u $ 4 LSB
XRA1 ta1 ta0 VSS rppd w=1u l=16.7u $ 2 LSB
XRA0 ta0 a VSS rppd w=1u l=8.35u $ 1 LSB, 2.5 mV at VBG
XRB4 tb4 tb3 VSS rppd w=1u l=133.6u $ 16 LSB
XRB3 tb3 tb2 VSS rppd w=1u l=66.8u $ 8 LSB
XRB2 tb2 tb1 VSS rppd w=1u l=33.4u $ 4 LSB
XRB1 tb1 tb0 VSS rppd w=1u l=16.7u $ 2 LSB
XRB0 tb0 b VSS rppd w=1u l=8.35u $ 1 LSB, 2.5 mV at VBG
XSA4 ta4 TRIMB4 ta3 VSS sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ under 200 Ohm
XSA3 ta3 TRIMB3 ta2 VSS sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ under 200 Ohm
XSA2 ta2 TRIMB2 ta1 VSS sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ under 200 Ohm
XSA1 ta1 TRIMB1 ta0 VSS sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ under 200 Ohm
XSA0 ta0 TRIMB0 a VSS sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ under 200 Ohm
XSB4 tb4 TRIMB4 tb3 VSS sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ matches XSA4
XSB3 tb3 TRIMB3 tb2 VSS sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ matches XSA3
XSB2 tb2 TRIMB2 tb1 VSS sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ matches XSA2
XSB1 tb1 TRIMB1 tb0 VSS sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ matches XSA1
XSB0 tb0 TRIMB0 b VSS sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ matches XSA0

* divider from VBG to the top node, gain 1 + Ra/Rb = 1.15
* Ra carries the core current as well as Rb's, which adds 2*Ra/G of PTAT
* resistance, so R2 is shorter than a plain core's by that much.
XRA VBG top VSS rppd w=0.5u l=29.4u b=9 $ Ra, 153 kOhm
XRB top VSS VSS rppd w=0.5u l=98.5u b=19 $ Rb, 1 MOhm, 0.8 uA

* amplifier, first stage
XMT tail pb VDD VDD sg13_hv_pmos w=30u l=8u ng=15 as=10.2p ad=10.2p ps=60.68u pd=60.68u $ 15 units, 1.5 uA
XM1 d1 b tail VDD sg13_hv_pmos w=240u l=15u ng=24 as=81.6p ad=81.6p ps=480.68u pd=480.68u $ 3600 um2 for flicker noise, weak inversion
XM2 x a tail VDD sg13_hv_pmos w=240u l=15u ng=24 as=81.6p ad=81.6p ps=480.68u pd=480.68u $ matches XM1
XM3 d1 d1 VSS VSS sg13_hv_nmos w=10.6u l=96u ng=1 as=3.6p ad=3.6p ps=21.88u pd=21.88u $ 0.3 V overdrive keeps gm3/gm1 low
XM4 x d1 VSS VSS sg13_hv_nmos w=10.6u l=96u ng=1 as=3.6p ad=3.6p ps=21.88u pd=21.88u $ matches XM3

* amplifier, second stage
XM6 VBG x VSS VSS sg13_hv_nmos w=6.1u l=24u ng=1 as=2.07p ad=2.07p ps=12.88u pd=12.88u $ W/L of 2.3 x XM3 for 1.75 uA, shorter for a light x node
XM7 VBG pb VDD VDD sg13_hv_pmos w=90u l=8u ng=45 as=30.6p ad=30.6p ps=180.68u pd=180.68u $ 45 units, core and divider draw 2.8 uA
XCC ccz x cap_cmim w=45u l=45u $ 3 pF Miller
XRZ VBG ccz VSS rppd w=0.5u l=78u b=9 $ 400 kOhm, puts the zero near the pad-loaded output pole

* start-up leg, pulls x low until VBG passes about 0.7 V
XMSUP su pb VDD VDD sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 25 nA
XMSD su VBG VSS VSS sg13_hv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, sets the release voltage
XMSU x su VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ overrides the first stage
XMSUOFF su ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, size not critical

* power-down
XMOFFX x ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, size not critical
XMOFF VBG ENB VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ discharges VBG and the pad

* output filter
XRS VBG VBGF VSS rppd w=0.5u l=195u b=29 $ 3 MOhm, 120 us with Ch

* wire loads
XCW1 VBG VSS cparasitic c=20f
XCW2 top VSS cparasitic c=10f
XCW3 x VSS cparasitic c=5f
XCW4 pb VSS cparasitic c=10f
XCW5 VBGF VSS cparasitic c=10f
XCW6 a VSS cparasitic c=5f
XCW7 b VSS cparasitic c=5f
.ends lithe_bandgap
