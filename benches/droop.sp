* droop: 32 ms hold of the guarded hold core at the corner, fed from the core's output impedance

XHOLD vbgf mid hold guard h_s1 h_s1b h_s2 h_s2b h_g h_gb 0 lithe_hold
XGUARD vdd 0 h_en ib_gd hold guard lithe_guard
XBUF vdd 0 h_en h_enb ib_buf hold vout lithe_buffer
XBIAS vdd 0 h_en h_enb ib_bg ib_gd ib_buf lithe_bias
XLS1 vdd 0 s1 s1b h_s1 h_s1b lithe_ls
XLS2 vdd 0 s2 s2b h_s2 h_s2b lithe_ls
XLG vdd 0 g gb h_g h_gb lithe_ls
XLEN vdd 0 en enb h_en h_enb lithe_ls

* the core's unused bias output
XMBG ib_bg ib_bg vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

Vdd vdd 0 {vdd}
Vcore core 0 1.2
Rs core vbgf 3Meg
Cload vout 0 200p

* START until 3 ms, then S2 opens at 3 ms, S1 at 3.5 ms, G closes at 4 ms
Ven en_s 0 pwl(0 0 50u 0 50.1u {vddl})
Venb enb_s 0 pwl(0 {vddl} 50u {vddl} 50.1u 0)
Vs1 s1_s 0 pwl(0 {vddl} 3.5m {vddl} 3.5001m 0)
Vs1b s1b_s 0 pwl(0 0 3.5m 0 3.5001m {vddl})
Vs2 s2_s 0 pwl(0 {vddl} 3m {vddl} 3.0001m 0)
Vs2b s2b_s 0 pwl(0 0 3m 0 3.0001m {vddl})
Vg g_s 0 pwl(0 0 4m 0 4.0001m {vddl})
Vgb gb_s 0 pwl(0 {vddl} 4m {vddl} 4.0001m 0)
Ren en_s en 1k
Renb enb_s enb 1k
Rs1 s1_s s1 1k
Rs1b s1b_s s1b 1k
Rs2 s2_s s2 1k
Rs2b s2b_s s2b 1k
Rg g_s g 1k
Rgb gb_s gb 1k

* tight tolerances, so a tenfold smaller reltol moves the figure by under 10 uV
.options reltol=1e-5 vntol=1e-7

.control
set num_threads=1
save v(hold) v(vbgf) v(guard) v(vout) i(vdd)
tran 10u 35.2m 0 20u
meas tran vstart find v(vbgf) at=2.999m
meas tran vcharged find v(hold) at=2.999m
meas tran vend find v(hold) at=35m
meas tran vguard find v(guard) at=35m
meas tran idd avg i(vdd) from=20m to=35m
* the hold must have charged before S2 opens; any later loss is droop and is judged
if vstart < 1.1 or vcharged < 1.1
  echo "error: the hold did not charge (vbgf $&vstart, hold $&vcharged before S2 opens)"
  quit 1
end
let droop = abs(vend - vstart) * 1e6
let iddua = -idd * 1e6
let goff = (vguard - vend) * 1e3
echo "droop_uv = $&droop"
echo "guard_offset_mv = $&goff"
echo "hold_side_current_ua = $&iddua"
.endc
.end
