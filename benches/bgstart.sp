LITHE bandgap start-up from BG_EN

* Two copies, each with its own bias: the test mux open (n), and the mux closed onto
* the ATEST pad and 10 pF of tester (p), as in TM=01 and the TM=10 precharge.

* supplies, each bandgap alone on its own source so its current can be read
Vdd vdd 0 {vdd}
Vn vdd vdd_n 0
Vp vdd vdd_p 0

* bias enabled at 0.1 ms, BG_EN at 2 ms, 100 ns edges through the driver impedance
Ven en_s 0 PWL(0 0 0.1m 0 0.1001m {vdd})
Venb enb_s 0 PWL(0 {vdd} 0.1m {vdd} 0.1001m 0)
Ren en_s en 1k
Renb enb_s enb 1k
Vbgen bgen_s 0 PWL(0 0 2m 0 2.0001m {vdd})
Vbgenb bgenb_s 0 PWL(0 {vdd} 2m {vdd} 2.0001m 0)
Rbgen bgen_s bgen 1k
Rbgenb bgenb_s bgenb 1k

* trim code 32 and the mux lines, static
Vhigh high_s 0 {vdd}
Rhigh high_s hi 1k
Rlow lo 0 1k
Vguard guard_s 0 1.2
Rguard guard_s guard 10k

* Ch straight on VBGF is the heaviest load the core can see in a refresh.
XBIAS_n vdd 0 en enb ib_bg_n ib_gd_n ib_buf_n 0 lithe_bias
XLGD_n ib_gd_n ib_gd_n vdd vdd sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLBUF_n ib_buf_n ib_buf_n vdd vdd sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBG_n vdd_n 0 bgen bgenb ib_bg_n hi hi hi hi hi lo vbg_n vbgf_n lithe_bandgap
Chold_n vbgf_n 0 40p
XMUX_n vdd 0 guard vbg_n lo hi lo hi atest_n lithe_mux
XCPAD_n atest_n 0 cparasitic c=1p
XCW1_n vbg_n 0 cparasitic c=30f

XBIAS_p vdd 0 en enb ib_bg_p ib_gd_p ib_buf_p 0 lithe_bias
XLGD_p ib_gd_p ib_gd_p vdd vdd sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLBUF_p ib_buf_p ib_buf_p vdd vdd sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBG_p vdd_p 0 bgen bgenb ib_bg_p hi hi hi hi hi lo vbg_p vbgf_p lithe_bandgap
Chold_p vbgf_p 0 40p
XMUX_p vdd 0 guard vbg_p lo hi hi lo atest_p lithe_mux
XCPAD_p atest_p 0 cparasitic c=1p
CTESTER_p atest_p 0 10p
RTESTER_p atest_p 0 1G
XCW1_p vbg_p 0 cparasitic c=30f

.save v(vbg_n) v(vbg_p) i(Vn) i(Vp)

.control
set num_threads=1
tran 1u 4m 0 2u

let step = 2m

* sentinels, a failed measure keeps them
let vfinal_n = -1
let vfinal_p = -1
let icell_n = -1
let icell_p = -1
let ioff = -1
let voff = -1
meas tran vfinal_n avg v(vbg_n) from=3.95m to=4m
meas tran vfinal_p avg v(vbg_p) from=3.95m to=4m
meas tran icell_n avg i(Vn) from=3.95m to=4m
meas tran icell_p avg i(Vp) from=3.95m to=4m
meas tran ioff avg i(Vn) from=1.8m to=1.95m
meas tran voff avg v(vbg_n) from=1.8m to=1.95m
* VBG off sits a few pV either side of VSS, so only the sentinel itself means no figure
if ioff < -0.5 or voff < -0.5
  echo "error: no off-state figures"
  quit 1
end
if vfinal_n < 1.1 or vfinal_n > 1.3 or icell_n < 3u or vfinal_p < 1.1 or vfinal_p > 1.3 or icell_p < 3u
  echo "error: a core did not start (vbg $&vfinal_n and $&vfinal_p V, supply $&icell_n and $&icell_p A)"
  quit 1
end

* last sample outside the 0.5 mV band after the step
let outside_n = (abs(v(vbg_n) - vfinal_n) gt 0.5m) and (time gt step)
let outside_p = (abs(v(vbg_p) - vfinal_p) gt 0.5m) and (time gt step)
let settle_n = vecmax(time * outside_n) - step
let settle_p = vecmax(time * outside_p) - step
if settle_n < 0 or settle_p < 0
  echo "error: VBG never left its band"
  quit 1
end

let settle_nopad_ms = settle_n * 1e3
let settle_pad_ms = settle_p * 1e3
let settle_ms = max(settle_nopad_ms, settle_pad_ms)
let cell_ua = icell_n * 1e6
let off_na = ioff * 1e9
let vbg_off_mv = voff * 1e3
echo "settle_nopad_ms = $&settle_nopad_ms"
echo "settle_pad_ms = $&settle_pad_ms"
echo "settle_ms = $&settle_ms"
echo "vbg_v = $&vfinal_n"
echo "cell_ua = $&cell_ua"
echo "off_na = $&off_na"
echo "vbg_off_mv = $&vbg_off_mv"
.endc
.end
