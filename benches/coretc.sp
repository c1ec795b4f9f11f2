LITHE bandgap core, zero-TC point at code 32

* Plain Kuijk core closed by an ideal loop. Ra of the cell carries the core
* current, so the PTAT resistor here is the cell's R2 at code 32 (542.1u at w = 1u and
* five switches, about 0.4 kOhm) plus 2*Ra/G (1039u).
* The ideal amplifier rests at 0.75 V with no input, so this loop has no
* zero-current state and needs no start-up.
Bloop top 0 V=0.75*(1+tanh(1e5*(v(pa)-v(pb))))
XRP1 top pa 0 rppd w=1u l=1583u
XRP2 top pb 0 rppd w=1u l=1583u
XRP3 pb pc 0 rppd w=1u l=210u
XQP1 pa pa 0 0 npn13G2 Nx=1 selft=0
XQP2 pa pa 0 0 npn13G2 Nx=1 selft=0
XQP3 pa pa 0 0 npn13G2 Nx=1 selft=0
XQP4 pa pa 0 0 npn13G2 Nx=1 selft=0
XQP5 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP6 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP7 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP8 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP9 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP10 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP11 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP12 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP13 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP14 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP15 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP16 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP17 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP18 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP19 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP20 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP21 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP22 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP23 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP24 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP25 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP26 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP27 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP28 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP29 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP30 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP31 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP32 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP33 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP34 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP35 pc pc 0 0 npn13G2 Nx=1 selft=0
XQP36 pc pc 0 0 npn13G2 Nx=1 selft=0

* the cell at code 32 with its own amplifier and bias
Vdd vdd 0 {vdd}
Vcell vdd vdd_cell 0
XBIAS vdd 0 en enb ib_bg ib_gd ib_buf 0 lithe_bias
XBG vdd_cell 0 en enb ib_bg tb0 tb1 tb2 tb3 tb4 tb5 vbg vbgf lithe_bandgap
XLGD ib_gd ib_gd vdd vdd sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLBUF ib_buf ib_buf vdd vdd sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Chold vbgf 0 40p

* static lines through the level shifters' output impedance
Ven en_s 0 {vdd}
Venb enb_s 0 0
Ren en_s en 1k
Renb enb_s enb 1k
Vlow low 0 0
Vhigh high 0 {vdd}
Rtb0 high tb0 1k
Rtb1 high tb1 1k
Rtb2 high tb2 1k
Rtb3 high tb3 1k
Rtb4 high tb4 1k
Rtb5 low tb5 1k

.save v(top) v(vbg) i(Vcell) i(Bloop)

.control
set num_threads=1
dc temp 0 70 0.5

* both cores must carry current
let icore = -i(Bloop)[54] * 1e6
let icell = i(Vcell)[54] * 1e6
if icore < 1 or icell < 3
  echo "error: a core is not running"
  quit 1
end
echo "core_ua = $&icore"
echo "cell_ua = $&icell"

* slopes at 27 C, in uV/C
let slope = deriv(v(top))
let slopecell = deriv(v(vbg))
let slope27 = slope[54] * 1e6
let slopecell27 = slopecell[54] * 1e6
echo "slope_27_uv_c = $&slope27"
echo "vbg_slope_27_uv_c = $&slopecell27"

* box TC of VBG at code 32, before trim
let highest = vecmax(v(vbg))
let lowest = vecmin(v(vbg))
let vbg27 = v(vbg)[54]
let boxtc = (highest - lowest) / (vbg27 * 70) * 1e6
echo "vbg_27_v = $&vbg27"
echo "vbg_tc_ppm = $&boxtc"

* zero-TC points, sentinels because a failed measure keeps them
let tz = -100
let tzcell = -100
meas dc tz when slope=0
meas dc tzcell when slopecell=0
if tz < 0 or tzcell < 0
  echo "error: no zero-TC point between 0 and 70 C"
  quit 1
end
let vz = -1
let vzcell = -1
meas dc vz find v(top) at=$&tz
meas dc vzcell find v(vbg) at=$&tzcell
if vz < 0 or vzcell < 0
  echo "error: zero-TC voltage not measured"
  quit 1
end
let gain = 1.2 / vz
echo "t_ztc_c = $&tz"
echo "v_ztc_v = $&vz"
echo "gain = $&gain"
echo "vbg_t_ztc_c = $&tzcell"
echo "vbg_ztc_v = $&vzcell"
.endc
.end
