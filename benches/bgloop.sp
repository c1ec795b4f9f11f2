LITHE bandgap amplifier loop, broken at the amplifier output

* Four copies of the same circuit share one operating point and one AC run:
* with (p) and without (n) the ATEST pad and tester on VBG, each with a voltage
* (v) and a current (i) injection for Middlebrook's double-injection method.
* The injection sits across Ra. A current of 1 A from VBG into the top node is
* the same as a source of Ra volts in series with the resistive part of Ra, so
* the loop is broken at the amplifier output without opening it.

Vdd vdd 0 {vdd}

* static lines through the level shifters' output impedance
Vhigh high_s 0 {vdd}
Rhigh high_s hi 1k
Rlow lo 0 1k

* copy pv: pad and tester on VBG, voltage injection
Vpv vdd vdd_pv 0
XBIAS_pv vdd 0 hi lo ib_bg_pv ib_gd_pv ib_buf_pv lithe_bias
XLBUF_pv ib_buf_pv ib_buf_pv vdd vdd sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBG_pv vdd_pv 0 hi lo ib_bg_pv lo lo lo lo lo hi hi hi hi hi hi lo vbg_pv vbgf_pv lithe_bandgap
XHOLD_pv vbgf_pv mid_pv hold_pv guard_pv hi lo hi lo lo hi 0 lithe_hold
XGUARD_pv vdd 0 hi ib_gd_pv hold_pv guard_pv lithe_guard
XMUX_pv vdd 0 guard_pv vbg_pv lo hi hi lo atest_pv lithe_mux
XCPAD_pv atest_pv 0 cparasitic c=1p
CTESTER_pv atest_pv 0 10p
RTESTER_pv atest_pv 0 1G
IINJ_pv vbg_pv xbg_pv.top dc 0 ac 1

* copy pi: pad and tester on VBG, current injection
Vpi vdd vdd_pi 0
XBIAS_pi vdd 0 hi lo ib_bg_pi ib_gd_pi ib_buf_pi lithe_bias
XLBUF_pi ib_buf_pi ib_buf_pi vdd vdd sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBG_pi vdd_pi 0 hi lo ib_bg_pi lo lo lo lo lo hi hi hi hi hi hi lo vbg_pi vbgf_pi lithe_bandgap
XHOLD_pi vbgf_pi mid_pi hold_pi guard_pi hi lo hi lo lo hi 0 lithe_hold
XGUARD_pi vdd 0 hi ib_gd_pi hold_pi guard_pi lithe_guard
XMUX_pi vdd 0 guard_pi vbg_pi lo hi hi lo atest_pi lithe_mux
XCPAD_pi atest_pi 0 cparasitic c=1p
CTESTER_pi atest_pi 0 10p
RTESTER_pi atest_pi 0 1G
IINJ_pi 0 vbg_pi dc 0 ac 1

* copy nv: mux open, voltage injection
Vnv vdd vdd_nv 0
XBIAS_nv vdd 0 hi lo ib_bg_nv ib_gd_nv ib_buf_nv lithe_bias
XLBUF_nv ib_buf_nv ib_buf_nv vdd vdd sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBG_nv vdd_nv 0 hi lo ib_bg_nv lo lo lo lo lo hi hi hi hi hi hi lo vbg_nv vbgf_nv lithe_bandgap
XHOLD_nv vbgf_nv mid_nv hold_nv guard_nv hi lo hi lo lo hi 0 lithe_hold
XGUARD_nv vdd 0 hi ib_gd_nv hold_nv guard_nv lithe_guard
XMUX_nv vdd 0 guard_nv vbg_nv lo hi lo hi atest_nv lithe_mux
XCPAD_nv atest_nv 0 cparasitic c=1p
CTESTER_nv atest_nv 0 10p
RTESTER_nv atest_nv 0 1G
IINJ_nv vbg_nv xbg_nv.top dc 0 ac 1

* copy ni: mux open, current injection
Vni vdd vdd_ni 0
XBIAS_ni vdd 0 hi lo ib_bg_ni ib_gd_ni ib_buf_ni lithe_bias
XLBUF_ni ib_buf_ni ib_buf_ni vdd vdd sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBG_ni vdd_ni 0 hi lo ib_bg_ni lo lo lo lo lo hi hi hi hi hi hi lo vbg_ni vbgf_ni lithe_bandgap
XHOLD_ni vbgf_ni mid_ni hold_ni guard_ni hi lo hi lo lo hi 0 lithe_hold
XGUARD_ni vdd 0 hi ib_gd_ni hold_ni guard_ni lithe_guard
XMUX_ni vdd 0 guard_ni vbg_ni lo hi lo hi atest_ni lithe_mux
XCPAD_ni atest_ni 0 cparasitic c=1p
CTESTER_ni atest_ni 0 10p
RTESTER_ni atest_ni 0 1G
IINJ_ni 0 vbg_ni dc 0 ac 1

* At slow_cold, gmin stepping failed on the diodes' self-heating at zero current, and the
* transient op that took over left the cores off. Every core starts near its running state.
.nodeset v(vbg_pv)=1.2 v(xbg_pv.top)=0.8 v(xbg_pv.a)=0.67 v(xbg_pv.b)=0.67 v(xbg_pv.c)=0.62
.nodeset v(vbg_pi)=1.2 v(xbg_pi.top)=0.8 v(xbg_pi.a)=0.67 v(xbg_pi.b)=0.67 v(xbg_pi.c)=0.62
.nodeset v(vbg_nv)=1.2 v(xbg_nv.top)=0.8 v(xbg_nv.a)=0.67 v(xbg_nv.b)=0.67 v(xbg_nv.c)=0.62
.nodeset v(vbg_ni)=1.2 v(xbg_ni.top)=0.8 v(xbg_ni.a)=0.67 v(xbg_ni.b)=0.67 v(xbg_ni.c)=0.62

.save v(vbg_pv) v(vbg_pi) v(xbg_pi.top) v(vbg_nv) v(vbg_ni) v(xbg_ni.top)
.save i(Vpv) i(Vpi) i(Vnv) i(Vni)
.save @n.xbg_pi.xra.nr1[r_ac] @n.xbg_ni.xra.nr1[r_ac]

.control
set num_threads=1

* every copy must run, with its core and amplifier biased
op
let icell = vector(4)
let icell[0] = i(Vpv) * 1e6
let icell[1] = i(Vpi) * 1e6
let icell[2] = i(Vnv) * 1e6
let icell[3] = i(Vni) * 1e6
let vref = vector(4)
let vref[0] = v(vbg_pv)
let vref[1] = v(vbg_pi)
let vref[2] = v(vbg_nv)
let vref[3] = v(vbg_ni)
if vecmin(icell) < 3 or vecmin(vref) < 1.1 or vecmax(vref) > 1.3
  echo "error: a core is not running"
  print icell vref
  quit 1
end
let rpad = @n.xbg_pi.xra.nr1[r_ac]
let rnopad = @n.xbg_ni.xra.nr1[r_ac]
set rpad = "$&rpad"
set rnopad = "$&rnopad"
let cell_ua = icell[0]
let vbg_v = vref[0]
echo "cell_ua = $&cell_ua"
echo "vbg_v = $&vbg_v"

ac dec 20 10 100Meg
let rpad = $rpad
let rnopad = $rnopad

* Tv = -vy/vx, vx = vy + Ra; Ti = (current into the amplifier side) / (current into Ra)
let tvpad = -v(vbg_pv) / (v(vbg_pv) + rpad)
let ixpad = (v(vbg_pi) - v(xbg_pi.top)) / rpad
let tipad = (1 - ixpad) / ixpad
let tpad = (tvpad * tipad - 1) / (tvpad + tipad + 2)
let tvnopad = -v(vbg_nv) / (v(vbg_nv) + rnopad)
let ixnopad = (v(vbg_ni) - v(xbg_ni.top)) / rnopad
let tinopad = (1 - ixnopad) / ixnopad
let tnopad = (tvnopad * tinopad - 1) / (tvnopad + tinopad + 2)

let magpad = mag(tpad)
let phpad = 180 / pi * cph(tpad)
let magnopad = mag(tnopad)
let phnopad = 180 / pi * cph(tnopad)

* sentinels, a failed measure keeps them
let ugfpad = -1
let ugfnopad = -1
meas ac ugfpad when magpad=1 fall=1
meas ac ugfnopad when magnopad=1 fall=1
if ugfpad < 0 or ugfnopad < 0
  echo "error: no unity-gain crossing"
  quit 1
end
let phasepad = 1000
let phasenopad = 1000
let gainpad = -1
meas ac phasepad find phpad at=$&ugfpad
meas ac phasenopad find phnopad at=$&ugfnopad
meas ac gainpad find magpad at=10
if phasepad > 999 or phasenopad > 999 or gainpad < 0
  echo "error: loop phase or gain not measured"
  quit 1
end

let pm_pad_deg = 180 + phasepad
let pm_nopad_deg = 180 + phasenopad
let pm_deg = min(pm_pad_deg, pm_nopad_deg)
let ugf_pad_khz = ugfpad / 1e3
let ugf_nopad_khz = ugfnopad / 1e3
let gain_db = 20 * log10(gainpad)
echo "pm_pad_deg = $&pm_pad_deg"
echo "pm_nopad_deg = $&pm_nopad_deg"
echo "ugf_pad_khz = $&ugf_pad_khz"
echo "ugf_nopad_khz = $&ugf_nopad_khz"
echo "loop_gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"
.endc
.end
