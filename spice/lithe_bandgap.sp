* lithe_bandgap
.subckt lithe_bandgap VDD VSS EN ENB IB TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 VBG VBGF
* The switches are 1 um long, so that a gate pin fits between the source and drain pins of
* the drawing, and they are strong enough at that length.

* bias input
XMPB pb pb VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 100 nA unit, L as in lithe_bias
XMPBS IB ENB pb VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBOFF pb EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias steered to a dummy diode while off
* IB then stays near VDD - 0.8 V, so lithe_bias's output never drops into triode and the
* guard and buffer, which share its NBIAS, see no kick when BG_EN switches. XMPBD copies XMPB.
XMPBD pbd pbd VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPBSD IB EN pbd VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Kuijk core, Q1 of 4 units against Q2 of 32
* Every unit is its own instance, since the kit draws the emitter area of each one
* separately and only repeated units average it. The 36 units form one 6 by 6
* common-centroid array, Q1 the middle two by two. The drawing's dummies, a ring of 28 units
* and a strip at each end of the resistor arrays, have every terminal on VSS and are left out
* here, as LVS leaves them out.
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
* Resistors of the core
* R1, both halves of R2 and the trim segments are 2 um rppd strips of about 59.5 um,
* interleaved in one array, so their ratio holds over gradients and etch. A strip is
* 7.72 kOhm with its contacts. R1 is 7 strips for about 1 uA a branch, and each half of R2
* is 10 strips, with trim segment 5 bringing it to 1.200 V at code 32.
XR1_1 b r1_1 VSS rppd w=2u l=59.45u
XR1_2 r1_1 r1_2 VSS rppd w=2u l=59.45u
XR1_3 r1_2 r1_3 VSS rppd w=2u l=59.45u
XR1_4 r1_3 r1_4 VSS rppd w=2u l=59.45u
XR1_5 r1_4 r1_5 VSS rppd w=2u l=59.45u
XR1_6 r1_5 r1_6 VSS rppd w=2u l=59.45u
XR1_7 r1_6 c VSS rppd w=2u l=59.45u
XR2A_1 top r2a_1 VSS rppd w=2u l=59.45u
XR2A_2 r2a_1 r2a_2 VSS rppd w=2u l=59.45u
XR2A_3 r2a_2 r2a_3 VSS rppd w=2u l=59.45u
XR2A_4 r2a_3 r2a_4 VSS rppd w=2u l=59.45u
XR2A_5 r2a_4 r2a_5 VSS rppd w=2u l=59.45u
XR2A_6 r2a_5 r2a_6 VSS rppd w=2u l=59.45u
XR2A_7 r2a_6 r2a_7 VSS rppd w=2u l=59.45u
XR2A_8 r2a_7 r2a_8 VSS rppd w=2u l=59.45u
XR2A_9 r2a_8 r2a_9 VSS rppd w=2u l=59.45u
XR2A_10 r2a_9 ta5 VSS rppd w=2u l=59.45u
XR2B_1 top r2b_1 VSS rppd w=2u l=59.45u
XR2B_2 r2b_1 r2b_2 VSS rppd w=2u l=59.45u
XR2B_3 r2b_2 r2b_3 VSS rppd w=2u l=59.45u
XR2B_4 r2b_3 r2b_4 VSS rppd w=2u l=59.45u
XR2B_5 r2b_4 r2b_5 VSS rppd w=2u l=59.45u
XR2B_6 r2b_5 r2b_6 VSS rppd w=2u l=59.45u
XR2B_7 r2b_6 r2b_7 VSS rppd w=2u l=59.45u
XR2B_8 r2b_7 r2b_8 VSS rppd w=2u l=59.45u
XR2B_9 r2b_8 r2b_9 VSS rppd w=2u l=59.45u
XR2B_10 r2b_9 tb5 VSS rppd w=2u l=59.45u

* trim segments of R2
* A segment is shorted while its TRIMBk is high, so VBG rises with the code. The
* segments sit at the diode end, where the switches get the most gate drive, and the
* switches are wide (about 80 Ohm) so that their on-resistance drift stays under 0.4 mV.
* A segment of n strips is 2^k LSB (1.93 kOhm, a quarter strip) plus its switch's
* on-resistance (80 Ohm), shared out over its strips, so every carry, 31 to 32 included,
* steps by one LSB.
* The segments are 2 um wide because a mismatch between the two halves of a segment
* moves the PTAT current as well. At 1 um wide, single carries of mismatch samples
* stepped by up to 3.7 mV.
XRA5_1 ta5 ra5_1 VSS rppd w=2u l=59.53u
XRA5_2 ra5_1 ra5_2 VSS rppd w=2u l=59.53u
XRA5_3 ra5_2 ra5_3 VSS rppd w=2u l=59.53u
XRA5_4 ra5_3 ra5_4 VSS rppd w=2u l=59.53u
XRA5_5 ra5_4 ra5_5 VSS rppd w=2u l=59.53u
XRA5_6 ra5_5 ra5_6 VSS rppd w=2u l=59.53u
XRA5_7 ra5_6 ra5_7 VSS rppd w=2u l=59.53u
XRA5_8 ra5_7 ta4 VSS rppd w=2u l=59.53u
XRA4_1 ta4 ra4_1 VSS rppd w=2u l=59.61u
XRA4_2 ra4_1 ra4_2 VSS rppd w=2u l=59.61u
XRA4_3 ra4_2 ra4_3 VSS rppd w=2u l=59.61u
XRA4_4 ra4_3 ta3 VSS rppd w=2u l=59.61u
XRA3_1 ta3 ra3_1 VSS rppd w=2u l=59.76u
XRA3_2 ra3_1 ta2 VSS rppd w=2u l=59.76u
XRA2 ta2 ta1 VSS rppd w=2u l=60.07u
XRA1 ta1 ta0 VSS rppd w=2u l=30.21u
XRA0 ta0 a VSS rppd w=2u l=15.28u
XRB5_1 tb5 rb5_1 VSS rppd w=2u l=59.53u
XRB5_2 rb5_1 rb5_2 VSS rppd w=2u l=59.53u
XRB5_3 rb5_2 rb5_3 VSS rppd w=2u l=59.53u
XRB5_4 rb5_3 rb5_4 VSS rppd w=2u l=59.53u
XRB5_5 rb5_4 rb5_5 VSS rppd w=2u l=59.53u
XRB5_6 rb5_5 rb5_6 VSS rppd w=2u l=59.53u
XRB5_7 rb5_6 rb5_7 VSS rppd w=2u l=59.53u
XRB5_8 rb5_7 tb4 VSS rppd w=2u l=59.53u
XRB4_1 tb4 rb4_1 VSS rppd w=2u l=59.61u
XRB4_2 rb4_1 rb4_2 VSS rppd w=2u l=59.61u
XRB4_3 rb4_2 rb4_3 VSS rppd w=2u l=59.61u
XRB4_4 rb4_3 tb3 VSS rppd w=2u l=59.61u
XRB3_1 tb3 rb3_1 VSS rppd w=2u l=59.76u
XRB3_2 rb3_1 tb2 VSS rppd w=2u l=59.76u
XRB2 tb2 tb1 VSS rppd w=2u l=60.07u
XRB1 tb1 tb0 VSS rppd w=2u l=30.21u
XRB0 tb0 b VSS rppd w=2u l=15.28u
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
* Unit strips of 0.5 um by 59.85 um, 30.5 kOhm each. Ra is 5 strips (153 kOhm) and Rb
* 33 strips (1.0 MOhm, 0.8 uA), interleaved.
XRDA_1 VBG da_1 VSS rppd w=0.5u l=59.85u
XRDA_2 da_1 da_2 VSS rppd w=0.5u l=59.85u
XRDA_3 da_2 da_3 VSS rppd w=0.5u l=59.85u
XRDA_4 da_3 da_4 VSS rppd w=0.5u l=59.85u
XRDA_5 da_4 top VSS rppd w=0.5u l=59.85u
XRDB_1 top db_1 VSS rppd w=0.5u l=59.85u
XRDB_2 db_1 db_2 VSS rppd w=0.5u l=59.85u
XRDB_3 db_2 db_3 VSS rppd w=0.5u l=59.85u
XRDB_4 db_3 db_4 VSS rppd w=0.5u l=59.85u
XRDB_5 db_4 db_5 VSS rppd w=0.5u l=59.85u
XRDB_6 db_5 db_6 VSS rppd w=0.5u l=59.85u
XRDB_7 db_6 db_7 VSS rppd w=0.5u l=59.85u
XRDB_8 db_7 db_8 VSS rppd w=0.5u l=59.85u
XRDB_9 db_8 db_9 VSS rppd w=0.5u l=59.85u
XRDB_10 db_9 db_10 VSS rppd w=0.5u l=59.85u
XRDB_11 db_10 db_11 VSS rppd w=0.5u l=59.85u
XRDB_12 db_11 db_12 VSS rppd w=0.5u l=59.85u
XRDB_13 db_12 db_13 VSS rppd w=0.5u l=59.85u
XRDB_14 db_13 db_14 VSS rppd w=0.5u l=59.85u
XRDB_15 db_14 db_15 VSS rppd w=0.5u l=59.85u
XRDB_16 db_15 db_16 VSS rppd w=0.5u l=59.85u
XRDB_17 db_16 db_17 VSS rppd w=0.5u l=59.85u
XRDB_18 db_17 db_18 VSS rppd w=0.5u l=59.85u
XRDB_19 db_18 db_19 VSS rppd w=0.5u l=59.85u
XRDB_20 db_19 db_20 VSS rppd w=0.5u l=59.85u
XRDB_21 db_20 db_21 VSS rppd w=0.5u l=59.85u
XRDB_22 db_21 db_22 VSS rppd w=0.5u l=59.85u
XRDB_23 db_22 db_23 VSS rppd w=0.5u l=59.85u
XRDB_24 db_23 db_24 VSS rppd w=0.5u l=59.85u
XRDB_25 db_24 db_25 VSS rppd w=0.5u l=59.85u
XRDB_26 db_25 db_26 VSS rppd w=0.5u l=59.85u
XRDB_27 db_26 db_27 VSS rppd w=0.5u l=59.85u
XRDB_28 db_27 db_28 VSS rppd w=0.5u l=59.85u
XRDB_29 db_28 db_29 VSS rppd w=0.5u l=59.85u
XRDB_30 db_29 db_30 VSS rppd w=0.5u l=59.85u
XRDB_31 db_30 db_31 VSS rppd w=0.5u l=59.85u
XRDB_32 db_31 db_32 VSS rppd w=0.5u l=59.85u
XRDB_33 db_32 VSS VSS rppd w=0.5u l=59.85u

* amplifier, first stage
XMT tail pb VDD VDD sg13_hv_pmos w=30u l=8u ng=15 as=10.2p ad=10.2p ps=60.68u pd=60.68u $ 15 units, 1.5 uA
* The pair is 4500 um2 a side for flicker noise, in weak inversion. Each side is six units
* of five 10 um fingers, common-centroid in four rows of three.
XM1A d1 b tail VDD sg13_hv_pmos w=50u l=15u ng=5 as=17p ad=17p ps=100.68u pd=100.68u
XM1B d1 b tail VDD sg13_hv_pmos w=50u l=15u ng=5 as=17p ad=17p ps=100.68u pd=100.68u
XM1C d1 b tail VDD sg13_hv_pmos w=50u l=15u ng=5 as=17p ad=17p ps=100.68u pd=100.68u
XM1D d1 b tail VDD sg13_hv_pmos w=50u l=15u ng=5 as=17p ad=17p ps=100.68u pd=100.68u
XM1E d1 b tail VDD sg13_hv_pmos w=50u l=15u ng=5 as=17p ad=17p ps=100.68u pd=100.68u
XM1F d1 b tail VDD sg13_hv_pmos w=50u l=15u ng=5 as=17p ad=17p ps=100.68u pd=100.68u
XM2A x a tail VDD sg13_hv_pmos w=50u l=15u ng=5 as=17p ad=17p ps=100.68u pd=100.68u
XM2B x a tail VDD sg13_hv_pmos w=50u l=15u ng=5 as=17p ad=17p ps=100.68u pd=100.68u
XM2C x a tail VDD sg13_hv_pmos w=50u l=15u ng=5 as=17p ad=17p ps=100.68u pd=100.68u
XM2D x a tail VDD sg13_hv_pmos w=50u l=15u ng=5 as=17p ad=17p ps=100.68u pd=100.68u
XM2E x a tail VDD sg13_hv_pmos w=50u l=15u ng=5 as=17p ad=17p ps=100.68u pd=100.68u
XM2F x a tail VDD sg13_hv_pmos w=50u l=15u ng=5 as=17p ad=17p ps=100.68u pd=100.68u
* mirror halves, ABBA; 0.3 V overdrive keeps gm3/gm1 low
XM3A d1 d1 VSS VSS sg13_hv_nmos w=5.3u l=96u ng=1 as=1.8p ad=1.8p ps=11.28u pd=11.28u
XM3B d1 d1 VSS VSS sg13_hv_nmos w=5.3u l=96u ng=1 as=1.8p ad=1.8p ps=11.28u pd=11.28u
XM4A x d1 VSS VSS sg13_hv_nmos w=5.3u l=96u ng=1 as=1.8p ad=1.8p ps=11.28u pd=11.28u
XM4B x d1 VSS VSS sg13_hv_nmos w=5.3u l=96u ng=1 as=1.8p ad=1.8p ps=11.28u pd=11.28u

* amplifier, second stage
XM6 VBG x VSS VSS sg13_hv_nmos w=6.1u l=24u ng=1 as=2.07p ad=2.07p ps=12.88u pd=12.88u $ W/L of 2.3 x XM3 for 1.75 uA, shorter for a light x node
* 45 units in three rows, since the core and divider draw 2.8 uA
XM7A VBG pb VDD VDD sg13_hv_pmos w=30u l=8u ng=15 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM7B VBG pb VDD VDD sg13_hv_pmos w=30u l=8u ng=15 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM7C VBG pb VDD VDD sg13_hv_pmos w=30u l=8u ng=15 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XCC ccz x cap_cmim w=45u l=45u $ 3 pF Miller
* RZ, 400 kOhm in 12 strips, puts the zero near the pad-loaded output pole
XRZ_1 VBG rz_1 VSS rppd w=0.5u l=65.3u
XRZ_2 rz_1 rz_2 VSS rppd w=0.5u l=65.3u
XRZ_3 rz_2 rz_3 VSS rppd w=0.5u l=65.3u
XRZ_4 rz_3 rz_4 VSS rppd w=0.5u l=65.3u
XRZ_5 rz_4 rz_5 VSS rppd w=0.5u l=65.3u
XRZ_6 rz_5 rz_6 VSS rppd w=0.5u l=65.3u
XRZ_7 rz_6 rz_7 VSS rppd w=0.5u l=65.3u
XRZ_8 rz_7 rz_8 VSS rppd w=0.5u l=65.3u
XRZ_9 rz_8 rz_9 VSS rppd w=0.5u l=65.3u
XRZ_10 rz_9 rz_10 VSS rppd w=0.5u l=65.3u
XRZ_11 rz_10 rz_11 VSS rppd w=0.5u l=65.3u
XRZ_12 rz_11 ccz VSS rppd w=0.5u l=65.3u

* start-up leg, pulls x low until VBG passes about 0.7 V
XMSUP su pb VDD VDD sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 25 nA
XMSD su VBG VSS VSS sg13_hv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, sets the release voltage
XMSU x su VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ overrides the first stage
XMSUOFF su ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-down
XMOFFX x ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOFF VBG ENB VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ discharges VBG and the pad

* output filter
* Rs, 5.96 MOhm in 120 strips, 240 us with Ch
XRS_1 VBG rs_1 VSS rppd w=0.5u l=97.5u
XRS_2 rs_1 rs_2 VSS rppd w=0.5u l=97.5u
XRS_3 rs_2 rs_3 VSS rppd w=0.5u l=97.5u
XRS_4 rs_3 rs_4 VSS rppd w=0.5u l=97.5u
XRS_5 rs_4 rs_5 VSS rppd w=0.5u l=97.5u
XRS_6 rs_5 rs_6 VSS rppd w=0.5u l=97.5u
XRS_7 rs_6 rs_7 VSS rppd w=0.5u l=97.5u
XRS_8 rs_7 rs_8 VSS rppd w=0.5u l=97.5u
XRS_9 rs_8 rs_9 VSS rppd w=0.5u l=97.5u
XRS_10 rs_9 rs_10 VSS rppd w=0.5u l=97.5u
XRS_11 rs_10 rs_11 VSS rppd w=0.5u l=97.5u
XRS_12 rs_11 rs_12 VSS rppd w=0.5u l=97.5u
XRS_13 rs_12 rs_13 VSS rppd w=0.5u l=97.5u
XRS_14 rs_13 rs_14 VSS rppd w=0.5u l=97.5u
XRS_15 rs_14 rs_15 VSS rppd w=0.5u l=97.5u
XRS_16 rs_15 rs_16 VSS rppd w=0.5u l=97.5u
XRS_17 rs_16 rs_17 VSS rppd w=0.5u l=97.5u
XRS_18 rs_17 rs_18 VSS rppd w=0.5u l=97.5u
XRS_19 rs_18 rs_19 VSS rppd w=0.5u l=97.5u
XRS_20 rs_19 rs_20 VSS rppd w=0.5u l=97.5u
XRS_21 rs_20 rs_21 VSS rppd w=0.5u l=97.5u
XRS_22 rs_21 rs_22 VSS rppd w=0.5u l=97.5u
XRS_23 rs_22 rs_23 VSS rppd w=0.5u l=97.5u
XRS_24 rs_23 rs_24 VSS rppd w=0.5u l=97.5u
XRS_25 rs_24 rs_25 VSS rppd w=0.5u l=97.5u
XRS_26 rs_25 rs_26 VSS rppd w=0.5u l=97.5u
XRS_27 rs_26 rs_27 VSS rppd w=0.5u l=97.5u
XRS_28 rs_27 rs_28 VSS rppd w=0.5u l=97.5u
XRS_29 rs_28 rs_29 VSS rppd w=0.5u l=97.5u
XRS_30 rs_29 rs_30 VSS rppd w=0.5u l=97.5u
XRS_31 rs_30 rs_31 VSS rppd w=0.5u l=97.5u
XRS_32 rs_31 rs_32 VSS rppd w=0.5u l=97.5u
XRS_33 rs_32 rs_33 VSS rppd w=0.5u l=97.5u
XRS_34 rs_33 rs_34 VSS rppd w=0.5u l=97.5u
XRS_35 rs_34 rs_35 VSS rppd w=0.5u l=97.5u
XRS_36 rs_35 rs_36 VSS rppd w=0.5u l=97.5u
XRS_37 rs_36 rs_37 VSS rppd w=0.5u l=97.5u
XRS_38 rs_37 rs_38 VSS rppd w=0.5u l=97.5u
XRS_39 rs_38 rs_39 VSS rppd w=0.5u l=97.5u
XRS_40 rs_39 rs_40 VSS rppd w=0.5u l=97.5u
XRS_41 rs_40 rs_41 VSS rppd w=0.5u l=97.5u
XRS_42 rs_41 rs_42 VSS rppd w=0.5u l=97.5u
XRS_43 rs_42 rs_43 VSS rppd w=0.5u l=97.5u
XRS_44 rs_43 rs_44 VSS rppd w=0.5u l=97.5u
XRS_45 rs_44 rs_45 VSS rppd w=0.5u l=97.5u
XRS_46 rs_45 rs_46 VSS rppd w=0.5u l=97.5u
XRS_47 rs_46 rs_47 VSS rppd w=0.5u l=97.5u
XRS_48 rs_47 rs_48 VSS rppd w=0.5u l=97.5u
XRS_49 rs_48 rs_49 VSS rppd w=0.5u l=97.5u
XRS_50 rs_49 rs_50 VSS rppd w=0.5u l=97.5u
XRS_51 rs_50 rs_51 VSS rppd w=0.5u l=97.5u
XRS_52 rs_51 rs_52 VSS rppd w=0.5u l=97.5u
XRS_53 rs_52 rs_53 VSS rppd w=0.5u l=97.5u
XRS_54 rs_53 rs_54 VSS rppd w=0.5u l=97.5u
XRS_55 rs_54 rs_55 VSS rppd w=0.5u l=97.5u
XRS_56 rs_55 rs_56 VSS rppd w=0.5u l=97.5u
XRS_57 rs_56 rs_57 VSS rppd w=0.5u l=97.5u
XRS_58 rs_57 rs_58 VSS rppd w=0.5u l=97.5u
XRS_59 rs_58 rs_59 VSS rppd w=0.5u l=97.5u
XRS_60 rs_59 rs_60 VSS rppd w=0.5u l=97.5u
XRS_61 rs_60 rs_61 VSS rppd w=0.5u l=97.5u
XRS_62 rs_61 rs_62 VSS rppd w=0.5u l=97.5u
XRS_63 rs_62 rs_63 VSS rppd w=0.5u l=97.5u
XRS_64 rs_63 rs_64 VSS rppd w=0.5u l=97.5u
XRS_65 rs_64 rs_65 VSS rppd w=0.5u l=97.5u
XRS_66 rs_65 rs_66 VSS rppd w=0.5u l=97.5u
XRS_67 rs_66 rs_67 VSS rppd w=0.5u l=97.5u
XRS_68 rs_67 rs_68 VSS rppd w=0.5u l=97.5u
XRS_69 rs_68 rs_69 VSS rppd w=0.5u l=97.5u
XRS_70 rs_69 rs_70 VSS rppd w=0.5u l=97.5u
XRS_71 rs_70 rs_71 VSS rppd w=0.5u l=97.5u
XRS_72 rs_71 rs_72 VSS rppd w=0.5u l=97.5u
XRS_73 rs_72 rs_73 VSS rppd w=0.5u l=97.5u
XRS_74 rs_73 rs_74 VSS rppd w=0.5u l=97.5u
XRS_75 rs_74 rs_75 VSS rppd w=0.5u l=97.5u
XRS_76 rs_75 rs_76 VSS rppd w=0.5u l=97.5u
XRS_77 rs_76 rs_77 VSS rppd w=0.5u l=97.5u
XRS_78 rs_77 rs_78 VSS rppd w=0.5u l=97.5u
XRS_79 rs_78 rs_79 VSS rppd w=0.5u l=97.5u
XRS_80 rs_79 rs_80 VSS rppd w=0.5u l=97.5u
XRS_81 rs_80 rs_81 VSS rppd w=0.5u l=97.5u
XRS_82 rs_81 rs_82 VSS rppd w=0.5u l=97.5u
XRS_83 rs_82 rs_83 VSS rppd w=0.5u l=97.5u
XRS_84 rs_83 rs_84 VSS rppd w=0.5u l=97.5u
XRS_85 rs_84 rs_85 VSS rppd w=0.5u l=97.5u
XRS_86 rs_85 rs_86 VSS rppd w=0.5u l=97.5u
XRS_87 rs_86 rs_87 VSS rppd w=0.5u l=97.5u
XRS_88 rs_87 rs_88 VSS rppd w=0.5u l=97.5u
XRS_89 rs_88 rs_89 VSS rppd w=0.5u l=97.5u
XRS_90 rs_89 rs_90 VSS rppd w=0.5u l=97.5u
XRS_91 rs_90 rs_91 VSS rppd w=0.5u l=97.5u
XRS_92 rs_91 rs_92 VSS rppd w=0.5u l=97.5u
XRS_93 rs_92 rs_93 VSS rppd w=0.5u l=97.5u
XRS_94 rs_93 rs_94 VSS rppd w=0.5u l=97.5u
XRS_95 rs_94 rs_95 VSS rppd w=0.5u l=97.5u
XRS_96 rs_95 rs_96 VSS rppd w=0.5u l=97.5u
XRS_97 rs_96 rs_97 VSS rppd w=0.5u l=97.5u
XRS_98 rs_97 rs_98 VSS rppd w=0.5u l=97.5u
XRS_99 rs_98 rs_99 VSS rppd w=0.5u l=97.5u
XRS_100 rs_99 rs_100 VSS rppd w=0.5u l=97.5u
XRS_101 rs_100 rs_101 VSS rppd w=0.5u l=97.5u
XRS_102 rs_101 rs_102 VSS rppd w=0.5u l=97.5u
XRS_103 rs_102 rs_103 VSS rppd w=0.5u l=97.5u
XRS_104 rs_103 rs_104 VSS rppd w=0.5u l=97.5u
XRS_105 rs_104 rs_105 VSS rppd w=0.5u l=97.5u
XRS_106 rs_105 rs_106 VSS rppd w=0.5u l=97.5u
XRS_107 rs_106 rs_107 VSS rppd w=0.5u l=97.5u
XRS_108 rs_107 rs_108 VSS rppd w=0.5u l=97.5u
XRS_109 rs_108 rs_109 VSS rppd w=0.5u l=97.5u
XRS_110 rs_109 rs_110 VSS rppd w=0.5u l=97.5u
XRS_111 rs_110 rs_111 VSS rppd w=0.5u l=97.5u
XRS_112 rs_111 rs_112 VSS rppd w=0.5u l=97.5u
XRS_113 rs_112 rs_113 VSS rppd w=0.5u l=97.5u
XRS_114 rs_113 rs_114 VSS rppd w=0.5u l=97.5u
XRS_115 rs_114 rs_115 VSS rppd w=0.5u l=97.5u
XRS_116 rs_115 rs_116 VSS rppd w=0.5u l=97.5u
XRS_117 rs_116 rs_117 VSS rppd w=0.5u l=97.5u
XRS_118 rs_117 rs_118 VSS rppd w=0.5u l=97.5u
XRS_119 rs_118 rs_119 VSS rppd w=0.5u l=97.5u
XRS_120 rs_119 VBGF VSS rppd w=0.5u l=97.5u

.ends lithe_bandgap
