* lithe_bandgap
.subckt lithe_bandgap VDD VSS EN ENB IB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 VBG VBGF
* Junctions of every MOS: as = ad = W*0.34u, ps = pd = 2*(W+0.34u).

* bias input
XMPB pb pb VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 100 nA unit, L as in lithe_bias
XMPBS IB ENB pb VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBOFF pb EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias steered to a dummy diode while off
* IB then stays near VDD - 0.8 V, so lithe_bias's output never drops into triode and the
* guard and buffer, which share its NBIAS, see no kick when BG_EN switches. XMPBD copies XMPB.
XMPBD pbd pbd VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPBSD IB EN pbd VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Kuijk core, Q1 of 4 units against Q2 of 32
* Every unit is its own instance, since the kit draws the emitter area of each one
* separately and only repeated units average it. The 36 units form one 6 by 6
* common-centroid array.
* Self-heating is off (selft=0). A unit warms by about 2 mK at 0.25 uA, about 34 uV at VBG
* through the core's gain of 9.8, constant and trimmed out, while the model's self-heating
* returns NaN at the zero current of the off state and stops the operating point of
* whole-circuit runs in some mismatch samples.
XQA1 a a VSS VSS npn13G2 Nx=1 selft=0
XQA2 a a VSS VSS npn13G2 Nx=1 selft=0
XQA3 a a VSS VSS npn13G2 Nx=1 selft=0
XQA4 a a VSS VSS npn13G2 Nx=1 selft=0
XQB1 c c VSS VSS npn13G2 Nx=1 selft=0
XQB2 c c VSS VSS npn13G2 Nx=1 selft=0
XQB3 c c VSS VSS npn13G2 Nx=1 selft=0
XQB4 c c VSS VSS npn13G2 Nx=1 selft=0
XQB5 c c VSS VSS npn13G2 Nx=1 selft=0
XQB6 c c VSS VSS npn13G2 Nx=1 selft=0
XQB7 c c VSS VSS npn13G2 Nx=1 selft=0
XQB8 c c VSS VSS npn13G2 Nx=1 selft=0
XQB9 c c VSS VSS npn13G2 Nx=1 selft=0
XQB10 c c VSS VSS npn13G2 Nx=1 selft=0
XQB11 c c VSS VSS npn13G2 Nx=1 selft=0
XQB12 c c VSS VSS npn13G2 Nx=1 selft=0
XQB13 c c VSS VSS npn13G2 Nx=1 selft=0
XQB14 c c VSS VSS npn13G2 Nx=1 selft=0
XQB15 c c VSS VSS npn13G2 Nx=1 selft=0
XQB16 c c VSS VSS npn13G2 Nx=1 selft=0
XQB17 c c VSS VSS npn13G2 Nx=1 selft=0
XQB18 c c VSS VSS npn13G2 Nx=1 selft=0
XQB19 c c VSS VSS npn13G2 Nx=1 selft=0
XQB20 c c VSS VSS npn13G2 Nx=1 selft=0
XQB21 c c VSS VSS npn13G2 Nx=1 selft=0
XQB22 c c VSS VSS npn13G2 Nx=1 selft=0
XQB23 c c VSS VSS npn13G2 Nx=1 selft=0
XQB24 c c VSS VSS npn13G2 Nx=1 selft=0
XQB25 c c VSS VSS npn13G2 Nx=1 selft=0
XQB26 c c VSS VSS npn13G2 Nx=1 selft=0
XQB27 c c VSS VSS npn13G2 Nx=1 selft=0
XQB28 c c VSS VSS npn13G2 Nx=1 selft=0
XQB29 c c VSS VSS npn13G2 Nx=1 selft=0
XQB30 c c VSS VSS npn13G2 Nx=1 selft=0
XQB31 c c VSS VSS npn13G2 Nx=1 selft=0
XQB32 c c VSS VSS npn13G2 Nx=1 selft=0
XR1 b c VSS rppd w=1u l=210u $ dVBE/R1 sets 1 uA a branch
XR2A top ta5 VSS rppd w=1u l=287.5u $ fixed part of R2, 1.200 V at code 32
XR2B top tb5 VSS rppd w=1u l=287.5u

* trim segments of R2
* A segment is shorted while its TRIMBk is high, so VBG rises with the code. The
* segments sit at the diode end, where the switches get the most gate drive, and the
* switches are wide (about 80 Ohm) so that their on-resistance drift stays under 0.4 mV.
* Each segment is longer than its binary share by its switch's on-resistance less its
* rppd contacts (0.35 um), so every carry, 31 to 32 included, steps by one LSB.
* The segments are 2 um wide because a mismatch between the two halves of a segment
* moves the PTAT current as well. At 1 um wide, single carries of mismatch samples
* stepped by up to 3.7 mV.
XRA5 ta5 ta4 VSS rppd w=2u l=507.55u
XRA4 ta4 ta3 VSS rppd w=2u l=253.95u
XRA3 ta3 ta2 VSS rppd w=2u l=127.15u
XRA2 ta2 ta1 VSS rppd w=2u l=63.75u
XRA1 ta1 ta0 VSS rppd w=2u l=32.05u
XRA0 ta0 a VSS rppd w=2u l=16.2u $ 1 LSB, 2.4 mV at VBG
XRB5 tb5 tb4 VSS rppd w=2u l=507.55u
XRB4 tb4 tb3 VSS rppd w=2u l=253.95u
XRB3 tb3 tb2 VSS rppd w=2u l=127.15u
XRB2 tb2 tb1 VSS rppd w=2u l=63.75u
XRB1 tb1 tb0 VSS rppd w=2u l=32.05u
XRB0 tb0 b VSS rppd w=2u l=16.2u
XSA5 ta5 TRIMB5 ta4 VSS sg13_hv_nmos w=24u l=0.45u ng=2 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XSA4 ta4 TRIMB4 ta3 VSS sg13_hv_nmos w=24u l=0.45u ng=2 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XSA3 ta3 TRIMB3 ta2 VSS sg13_hv_nmos w=24u l=0.45u ng=2 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XSA2 ta2 TRIMB2 ta1 VSS sg13_hv_nmos w=24u l=0.45u ng=2 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XSA1 ta1 TRIMB1 ta0 VSS sg13_hv_nmos w=24u l=0.45u ng=2 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XSA0 ta0 TRIMB0 a VSS sg13_hv_nmos w=24u l=0.45u ng=2 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XSB5 tb5 TRIMB5 tb4 VSS sg13_hv_nmos w=24u l=0.45u ng=2 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XSB4 tb4 TRIMB4 tb3 VSS sg13_hv_nmos w=24u l=0.45u ng=2 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XSB3 tb3 TRIMB3 tb2 VSS sg13_hv_nmos w=24u l=0.45u ng=2 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XSB2 tb2 TRIMB2 tb1 VSS sg13_hv_nmos w=24u l=0.45u ng=2 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XSB1 tb1 TRIMB1 tb0 VSS sg13_hv_nmos w=24u l=0.45u ng=2 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XSB0 tb0 TRIMB0 b VSS sg13_hv_nmos w=24u l=0.45u ng=2 as=8.16p ad=8.16p ps=48.68u pd=48.68u

* divider from VBG to the top node, gain 1 + Ra/Rb = 1.15
* Ra carries the core current as well as Rb's, which adds 2*Ra/G of PTAT
* resistance, so R2 is shorter than a plain core's by that much.
XRA VBG top VSS rppd w=0.5u l=29.4u b=9 $ Ra, 153 kOhm
XRB top VSS VSS rppd w=0.5u l=98.5u b=19 $ Rb, 1 MOhm, 0.8 uA

* amplifier, first stage
XMT tail pb VDD VDD sg13_hv_pmos w=30u l=8u ng=15 as=10.2p ad=10.2p ps=60.68u pd=60.68u $ 15 units, 1.5 uA
XM1 d1 b tail VDD sg13_hv_pmos w=300u l=15u ng=30 as=102p ad=102p ps=600.68u pd=600.68u $ 4500 um2 for flicker noise, weak inversion
XM2 x a tail VDD sg13_hv_pmos w=300u l=15u ng=30 as=102p ad=102p ps=600.68u pd=600.68u
XM3 d1 d1 VSS VSS sg13_hv_nmos w=10.6u l=96u ng=1 as=3.6p ad=3.6p ps=21.88u pd=21.88u $ 0.3 V overdrive keeps gm3/gm1 low
XM4 x d1 VSS VSS sg13_hv_nmos w=10.6u l=96u ng=1 as=3.6p ad=3.6p ps=21.88u pd=21.88u

* amplifier, second stage
XM6 VBG x VSS VSS sg13_hv_nmos w=6.1u l=24u ng=1 as=2.07p ad=2.07p ps=12.88u pd=12.88u $ W/L of 2.3 x XM3 for 1.75 uA, shorter for a light x node
XM7 VBG pb VDD VDD sg13_hv_pmos w=90u l=8u ng=45 as=30.6p ad=30.6p ps=180.68u pd=180.68u $ 45 units, core and divider draw 2.8 uA
XCC ccz x cap_cmim w=45u l=45u $ 3 pF Miller
XRZ VBG ccz VSS rppd w=0.5u l=78u b=9 $ 400 kOhm, puts the zero near the pad-loaded output pole

* start-up leg, pulls x low until VBG passes about 0.7 V
XMSUP su pb VDD VDD sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 25 nA
XMSD su VBG VSS VSS sg13_hv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, sets the release voltage
XMSU x su VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ overrides the first stage
XMSUOFF su ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-down
XMOFFX x ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOFF VBG ENB VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ discharges VBG and the pad

* output filter
XRS VBG VBGF VSS rppd w=0.5u l=195u b=59 $ 6 MOhm, 240 us with Ch

* wire loads
XCW1 VBG VSS cparasitic c=20f
XCW2 top VSS cparasitic c=10f
XCW3 x VSS cparasitic c=5f
XCW4 pb VSS cparasitic c=10f
XCW5 VBGF VSS cparasitic c=10f
XCW6 a VSS cparasitic c=20f
XCW7 b VSS cparasitic c=10f
XCW8 c VSS cparasitic c=20f
.ends lithe_bandgap
