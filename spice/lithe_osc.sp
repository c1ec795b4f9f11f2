* lithe_osc
* Every pMOS copy of the bias is a 72 um2 unit (3u/24u), so the ramp's 1:12 share of the
* reference current errs by under 5 % at 3 sigma. The ramps run within 60 mV of VSS, so their
* switches are nMOS and the comparators have pMOS inputs.
.subckt lithe_osc VDD VSS VDDL EN ENB IBIAS OSC

* bias input
XMDIODE PB PB VDD VDD sg13_hv_pmos w=36u l=24u ng=12 as=12.24p ad=12.24p ps=72.68u pd=72.68u $ twelve units, 1 nA each
XMSER PB ENB IBIAS VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, a switch
XMOFF PB EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, a switch to the rail
XMIDLE IBIAS ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, idles the bias leg
* IB_OSC alone takes 0.2 ms to pull the 2400 um2 of gates on PB down from VDD, so ENB's
* falling edge pulls PB most of the way at once.
XCKICK PB ENB cap_cmim w=25.8u l=25.8u $ 1 pF, a 0.6 V step on PB at tt

* reference, 58 mV
XMREF VREF PB VDD VDD sg13_hv_pmos w=36u l=24u ng=12 as=12.24p ad=12.24p ps=72.68u pd=72.68u $ twelve units
XRREF1 VREF RREF1 VSS rppd w=0.5u l=41.7u b=27 $ eight copies of lithe_bias's XR1
XRREF2 RREF1 RREF2 VSS rppd w=0.5u l=41.7u b=27
XRREF3 RREF2 RREF3 VSS rppd w=0.5u l=41.7u b=27
XRREF4 RREF3 RREF4 VSS rppd w=0.5u l=41.7u b=27
XRREF5 RREF4 RREF5 VSS rppd w=0.5u l=41.7u b=27
XRREF6 RREF5 RREF6 VSS rppd w=0.5u l=41.7u b=27
XRREF7 RREF6 RREF7 VSS rppd w=0.5u l=41.7u b=27
XRREF8 RREF7 VSS VSS rppd w=0.5u l=41.7u b=27

* ramps, one source steered between them
XMRAMP RSRC PB VDD VDD sg13_hv_pmos w=3u l=24u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ one unit, 1:12
XMSWA RSRC QB CA VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, little leakage onto the ramp
XMSWB RSRC Q CB VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMSWA
XMRSTA CA Q VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMSWA
XMRSTEN CA ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMSWA
XMRSTB CB QB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMSWA
* Each ramp is 7.6 pF, sized so that 12 C RREF and the comparator's delay of about 70 us
* give 0.97 kHz at tt, which slow_cold and fast_hot move by -18 and +24 %.
XCA1 CA VSS cap_cmim w=35.6u l=35.6u $ 1.9 pF
XCA2 CA VSS cap_cmim w=35.6u l=35.6u
XCA3 CA VSS cap_cmim w=35.6u l=35.6u
XCA4 CA VSS cap_cmim w=35.6u l=35.6u
XCB1 CB VSS cap_cmim w=35.6u l=35.6u
XCB2 CB VSS cap_cmim w=35.6u l=35.6u
XCB3 CB VSS cap_cmim w=35.6u l=35.6u
XCB4 CB VSS cap_cmim w=35.6u l=35.6u

* comparator A, SB falls when CA passes VREF
XMTAILA TAILA PB VDD VDD sg13_hv_pmos w=6u l=24u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ two units
XMTOFFA TAILA ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, a switch to the rail
XMINA DA CA TAILA TAILA sg13_hv_pmos w=5u l=9u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 45 um2, the pair's offset sigma 0.95 mV
XMINRA OA VREF TAILA TAILA sg13_hv_pmos w=5u l=9u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as XMINA
XMLDA DA DA VSS VSS sg13_hv_nmos w=4u l=30u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 120 um2, offset as the pair's
XMLOA OA DA VSS VSS sg13_hv_nmos w=4u l=30u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMLDA
* At enable OA charges faster than the mirror's 240 um2 of gates and would set the latch.
* EN's rising edge lifts DA above its level, so the mirror holds OA low.
XCKA DA EN cap_cmim w=10u l=10u $ 150 fF
XMCLA OA ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, a switch to the rail
XMSTA SB OA VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide, trips near 0.33 V at tt, well below OA's high level
XMSTLA SB PB VDD VDD sg13_hv_pmos w=3u l=24u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ one unit, starves the stage
XMSTOA SB EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, a switch to the rail

* comparator B, RB falls when CB passes VREF
XMTAILB TAILB PB VDD VDD sg13_hv_pmos w=6u l=24u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as comparator A
XMTOFFB TAILB ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMINB DB CB TAILB TAILB sg13_hv_pmos w=5u l=9u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMINRB OB VREF TAILB TAILB sg13_hv_pmos w=5u l=9u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMLDB DB DB VSS VSS sg13_hv_nmos w=4u l=30u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLOB OB DB VSS VSS sg13_hv_nmos w=4u l=30u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCKB DB EN cap_cmim w=10u l=10u
XMCLB OB ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSTB RB OB VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSTLB RB PB VDD VDD sg13_hv_pmos w=3u l=24u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMSTOB RB EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch of starved NAND gates, Q high while CB ramps
* Each pull-up draws one unit, so the comparators' slow edges cost no crowbar current.
XMSQ PQ PB VDD VDD sg13_hv_pmos w=3u l=24u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ one unit
XMPQOFF PQ EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, a switch to the rail
XMQP1 Q SB PQ VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQP2 Q QB PQ VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQN1 Q SB NQ VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQN2 NQ QB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSQB PQB PB VDD VDD sg13_hv_pmos w=3u l=24u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ one unit
XMPQBOFF PQB EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, a switch to the rail
XMQBP1 QB RB PQB VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQBP2 QB Q PQB VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQBN1 QB RB NQB VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQBN2 NQB Q VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQBON QB EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, holds CB reset and CA ramping

* output on VDDL
* A cross-coupled pair with weak loads, as in lithe_ls: while Q's edge of several us passes,
* only the weak load fights the pull-down, and then the pair flips in about 15 ns at tt.
XMDN1 X Q VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ overpowers XMDP1 with Q near 0.65 V at tt
XMDN2 Y QB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMDN1
XMDP1 X Y VDDL VDDL sg13_hv_pmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long and narrow, so XMDN1 wins early in Q's edge
XMDP2 Y X VDDL VDDL sg13_hv_pmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMDP1
XMI1N XB X VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, a light load on X
XMI1P XB X VDDL VDDL sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2N XBB XB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice XMI1N
XMI2P XBB XB VDDL VDDL sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI3N OSC XBB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1.1 ns edges into the sequencer at ss, 0 C, 1.08 V
XMI3P OSC XBB VDDL VDDL sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends lithe_osc
