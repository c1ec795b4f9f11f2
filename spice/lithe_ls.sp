* lithe_ls
* Every MOS is one finger, with as = ad = W * 0.34u and ps = pd = 2 * (W + 0.34u).
.subckt lithe_ls VDD VSS IN INB OUT OUTB

* input pair, driven from VDDL
XMN1 PULL IN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 60 uA at 1.08 V gate (ss, 0 C), ten times the load it must overpower
XMN2 PULLB INB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cross-coupled loads
XMP1 PULL PULLB VDD VDD sg13_hv_pmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long and narrow so the input pair wins at ff and 3.6 V
XMP2 PULLB PULL VDD VDD sg13_hv_pmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output inverters
XMN3 OUT PULL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives a T-gate gate and its wire in a few ns
XMP3 OUT PULL VDD VDD sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 2.5 times XMN3, so both outputs have matched edges
XMN4 OUTB PULLB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4 OUTB PULLB VDD VDD sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

.ends lithe_ls
