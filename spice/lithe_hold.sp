* lithe_hold: guarded sample-and-hold core
.subckt lithe_hold VBGF MID HOLD GUARD S1 S1B S2 S2B G GB VSS

* S1, core side to MID
* Small devices keep MID light, so the core is not disturbed when S1 closes.
XM1N MID S1 VBGF VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1P MID S1B VBGF GUARD sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* S2, MID to HOLD
* Minimum area sets the pedestal, equal n and p halves cancel most of it. On-resistance
* at 1.2 V with 2.7 V gates is well under 200 kOhm, negligible against the 6 MOhm Rs.
XM2N HOLD S2 MID VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2P HOLD S2B MID GUARD sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* G, GUARD onto MID during the hold
XMGN MID G GUARD VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGP MID GB GUARD GUARD sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Ch, 16 units of 2.5 pF, HOLD on the top plate
* 40.8 um square gives 2.497 pF at 1.5 fF/um2, so the array is 39.95 pF.
XC1 HOLD VSS cap_cmim w=40.8u l=40.8u
XC2 HOLD VSS cap_cmim w=40.8u l=40.8u
XC3 HOLD VSS cap_cmim w=40.8u l=40.8u
XC4 HOLD VSS cap_cmim w=40.8u l=40.8u
XC5 HOLD VSS cap_cmim w=40.8u l=40.8u
XC6 HOLD VSS cap_cmim w=40.8u l=40.8u
XC7 HOLD VSS cap_cmim w=40.8u l=40.8u
XC8 HOLD VSS cap_cmim w=40.8u l=40.8u
XC9 HOLD VSS cap_cmim w=40.8u l=40.8u
XC10 HOLD VSS cap_cmim w=40.8u l=40.8u
XC11 HOLD VSS cap_cmim w=40.8u l=40.8u
XC12 HOLD VSS cap_cmim w=40.8u l=40.8u
XC13 HOLD VSS cap_cmim w=40.8u l=40.8u
XC14 HOLD VSS cap_cmim w=40.8u l=40.8u
XC15 HOLD VSS cap_cmim w=40.8u l=40.8u
XC16 HOLD VSS cap_cmim w=40.8u l=40.8u
.ends lithe_hold
