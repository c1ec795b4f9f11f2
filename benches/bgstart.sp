LITHE bandgap start-up from BG_EN

* supplies, the bandgap alone on VDDC so its own current can be read
Vdd vdd 0 {vdd}
Vcell vdd vdd_cell 0

* bias enabled at 0.1 ms, BG_EN at 2 ms, 100 ns edges through the driver impedance
Ven en_s 0 PWL(0 0 0.1m 0 0.1001m {vdd})
Venb enb_s 0 PWL(0 {vdd} 0.1m {vdd} 0.1001m 0)
Ren en_s en 1k
Renb enb_s enb 1k
Vbgen bgen_s 0 PWL(0 0 2m 0 2.0001m {vdd})
Vbgenb bgenb_s 0 PWL(0 {vdd} 2m {vdd} 2.0001m 0)
Rbgen bgen_s bgen 1k
Rbgenb bgenb_s bgenb 1k

* trim code 16, static
Vhigh high_s 0 {vdd}
Rhigh high_s hi 1k
Rlow lo 0 1k

XBIAS vdd 0 en enb ib_bg ib_gd ib_buf lithe_bias
XLGD ib_gd ib_gd vdd vdd sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLBUF ib_buf ib_buf vdd vdd sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBG vdd_cell 0 bgen bgenb ib_bg lo lo lo lo hi hi hi hi hi lo vbg vbgf lithe_bandgap

* Ch straight on VBGF is the heaviest load the core can see in a refresh.
* The test mux is open, with the ATEST pad behind it and the guard output on IN1.
Chold vbgf 0 40p
Vguard guard_s 0 1.2
Rguard guard_s guard 10k
XMUX vdd 0 guard vbg lo hi lo hi atest lithe_mux
XCPAD atest 0 cparasitic c=1p
XCW1 vbg 0 cparasitic c=30f

.save v(vbg) i(Vcell)

.control
set num_threads=1
tran 1u 4m 0 2u

let step = 2m

* sentinels, a failed measure keeps them
let vfinal = -1
let icell = -1
let ioff = -1
let voff = -1
meas tran vfinal avg v(vbg) from=3.95m to=4m
meas tran icell avg i(Vcell) from=3.95m to=4m
meas tran ioff avg i(Vcell) from=1.8m to=1.95m
meas tran voff avg v(vbg) from=1.8m to=1.95m
if ioff < 0 or voff < 0
  echo "error: no off-state figures"
  quit 1
end
if vfinal < 1.1 or vfinal > 1.3 or icell < 3u
  echo "error: core did not start (vbg $&vfinal V, supply $&icell A)"
  quit 1
end

* last sample outside the 0.5 mV band after the step
let outside = (abs(v(vbg) - vfinal) gt 0.5m) and (time gt step)
let settle = vecmax(time * outside) - step
if settle < 0
  echo "error: VBG never left its band"
  quit 1
end

let settle_ms = settle * 1e3
let cell_ua = icell * 1e6
let off_na = ioff * 1e9
let vbg_off_mv = voff * 1e3
echo "settle_ms = $&settle_ms"
echo "vbg_v = $&vfinal"
echo "cell_ua = $&cell_ua"
echo "off_na = $&off_na"
echo "vbg_off_mv = $&vbg_off_mv"
.endc
.end
