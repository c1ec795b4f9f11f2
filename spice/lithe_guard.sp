* lithe_guard
.subckt lithe_guard VDD VSS EN IB IN OUT

* bias, 100 nA in, 50 nA tail
XMREF IB IB VDD VDD sg13_hv_pmos w=4u l=8u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two units, takes IB
XMTAIL TAIL IB VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit, half of IB

* input pair and mirror
* The pair's well sits on TAIL. On VDD its gate-to-well charge moved HOLD by 0.7 mV per volt
* of supply.
XMINP MIRR IN TAIL TAIL sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ wide, weak inversion keeps headroom at 1.2 V
XMINN OUT OUT TAIL TAIL sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLOAD1 MIRR MIRR VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long L, small gate load on the mirror pole
XMLOAD2 OUT MIRR VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output capacitor
* The switch gates kick the GUARD wells by 40 mV at each edge. TAIL follows GUARD through
* XMINN, and XMINP's gate-to-well charge carries the kick into HOLD, so GUARD is held down.
XCOUT OUT VSS cap_cmim w=18.3u l=18.3u $ 0.5 pF, kick under 5 mV, slews 0.1 V/us on 50 nA

* power-down
XMOFF IB EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends lithe_guard
