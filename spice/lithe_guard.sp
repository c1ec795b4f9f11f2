* lithe_guard
.subckt lithe_guard VDD VSS EN IB IN OUT
* Junctions of every MOS: as = ad = W*0.34u, ps = pd = 2*(W+0.34u).

* bias, 100 nA in, 50 nA tail
XMREF IB IB VDD VDD sg13_hv_pmos w=4u l=8u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two units, takes IB
XMTAIL TAIL IB VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit, half of IB

* input pair and mirror
XMINP MIRR IN TAIL VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ wide, weak inversion keeps headroom at 1.2 V
XMINN OUT OUT TAIL VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLOAD1 MIRR MIRR VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long L, small gate load on the mirror pole
XMLOAD2 OUT MIRR VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-down
XMOFF IB EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends lithe_guard
