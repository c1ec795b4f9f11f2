* droop: 32 ms hold of the guarded hold core at the corner, fed from the core's output impedance

* The bench's ground is the held level: VSS sits at -1.2 V and the core's source at 0 V, so
* HOLD floats near 0 V. At 1.2 V the solver's tolerances and the resolution of the node
* voltage leave charge errors of up to 130 uV over 32 ms on a floating 40 pF node.

XHOLD vbgf mid hold guard h_s1 h_s1b h_s2 h_s2b h_g h_gb vss lithe_hold
XGUARD vdd vss h_en ib_gd hold guard lithe_guard
XBUF vdd vss h_en h_enb ib_buf hold vout lithe_buffer
XBIAS vdd vss h_en h_enb ib_bg ib_gd ib_buf lithe_bias
XLS1 vdd vss s1 s1b h_s1 h_s1b lithe_ls
XLS2 vdd vss s2 s2b h_s2 h_s2b lithe_ls
XLG vdd vss g gb h_g h_gb lithe_ls
XLEN vdd vss en enb h_en h_enb lithe_ls

* the core's bias output, steered to a diode as in the core
XMBG ib_bg ib_bg vdd vdd sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

Vss vss 0 -1.2
Vdd vdd vss {vdd}
Vcore core 0 0
Rs core vbgf 6Meg
Cload vout vss 200p

* START until 3 ms, then S2 opens at 3 ms, S1 at 3.5 ms, G closes at 4 ms
Ven en_s vss pwl(0 0 50u 0 50.1u {vddl})
Venb enb_s vss pwl(0 {vddl} 50u {vddl} 50.1u 0)
Vs1 s1_s vss pwl(0 {vddl} 3.5m {vddl} 3.5001m 0)
Vs1b s1b_s vss pwl(0 0 3.5m 0 3.5001m {vddl})
Vs2 s2_s vss pwl(0 {vddl} 3m {vddl} 3.0001m 0)
Vs2b s2b_s vss pwl(0 0 3m 0 3.0001m {vddl})
Vg g_s vss pwl(0 0 4m 0 4.0001m {vddl})
Vgb gb_s vss pwl(0 {vddl} 4m {vddl} 4.0001m 0)
Ren en_s en 1k
Renb enb_s enb 1k
Rs1 s1_s s1 1k
Rs1b s1b_s s1b 1k
Rs2 s2_s s2 1k
Rs2b s2b_s s2b 1k
Rg g_s g 1k
Rgb gb_s gb 1k

.options reltol=1e-5 vntol=1e-9

.control
set num_threads=1
save v(hold) v(vbgf) v(guard) i(vdd)

* gear at 20 us, the figure
tran 10u 35.2m 0 20u
meas tran vstart find v(vbgf) at=2.999m
meas tran vcharged find v(hold) at=2.999m
meas tran vend find v(hold) at=35m
meas tran vpedestal find v(hold) at=3.5m
meas tran vguard find v(guard) at=35m
meas tran idd avg i(vdd) from=20m to=35m

* the hold must have charged before S2 opens; any later loss is droop and is judged
if abs(vstart) > 0.1m or abs(vcharged - vstart) > 1m
  echo "error: the hold did not charge (vbgf $&vstart, hold $&vcharged before S2 opens)"
  quit 1
end
let droop = abs(vend - vstart) * 1e6
let pedestal = (vpedestal - vstart) * 1e6
let iddua = -idd * 1e6
let goff = (vguard - vend) * 1e3
echo "droop_uv = $&droop"
echo "pedestal_uv = $&pedestal"
echo "guard_offset_mv = $&goff"
echo "hold_side_current_ua = $&iddua"
set droop = "$&droop"

* the same hold at half the step, and with trap
tran 10u 35.2m 0 10u
meas tran vhalf find v(hold) at=35m
meas tran vhalfstart find v(vbgf) at=2.999m
let halfshift = abs(abs(vhalf - vhalfstart) * 1e6 - $droop)
echo "droop_half_step_shift_uv = $&halfshift"
option method=trap
tran 10u 35.2m 0 20u
meas tran vtrap find v(hold) at=35m
meas tran vtrapstart find v(vbgf) at=2.999m
let trapshift = abs(abs(vtrap - vtrapstart) * 1e6 - $droop)
echo "droop_trap_shift_uv = $&trapshift"
.endc
.end
