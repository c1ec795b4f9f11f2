LITHE bandgap amplifier loop, broken at the amplifier output

* One copy of the circuit runs four AC analyses: with and without the ATEST pad and tester
* on VBG, each with a voltage and a current injection for Middlebrook's double-injection
* method. The voltage injection sits across Ra. A current of 1 A from VBG into the top node
* is the same as a source of Ra volts in series with the resistive part of Ra, so the loop
* is broken at the amplifier output without opening it.
* Four copies in one deck had no operating point at slow_cold, where one copy has.

Vdd vdd 0 {vdd}

* static lines through the level shifters' output impedance
Vhigh high_s 0 {vdd}
Rhigh high_s hi 1k
Rlow lo 0 1k

* SEL2 closes the mux onto the pad and tester; the deck opens it for the second pair of runs
Vsel2 sel2_s 0 {vdd}
Vsel2b sel2b_s 0 0
Rsel2 sel2_s sel2 1k
Rsel2b sel2b_s sel2b 1k

Vcell vdd vdd_cell 0
XBIAS vdd 0 hi lo ib_bg ib_gd ib_buf 0 lithe_bias
XLBUF ib_buf ib_buf vdd vdd sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBG vdd_cell 0 hi lo ib_bg hi hi hi hi hi lo vbg vbgf lithe_bandgap
XHOLD vbgf mid hold guard hi lo hi lo lo hi 0 lithe_hold
XGUARD vdd 0 hi ib_gd hold guard lithe_guard
XMUX vdd 0 guard vbg lo hi sel2 sel2b atest lithe_mux
XCPAD atest 0 cparasitic c=1p
CTESTER atest 0 10p
RTESTER atest 0 1G

* injections: voltage (across Ra) and current (into VBG)
IV vbg xbg.top dc 0 ac 0
II 0 vbg dc 0 ac 0

* Ra's value from a copy of its five strips at Ra's voltage, since the extracted core has no
* device names to probe
Vra ra_top 0 0.156
XRA1 ra_top ra1 0 rppd w=0.5u l=59.85u
XRA2 ra1 ra2 0 rppd w=0.5u l=59.85u
XRA3 ra2 ra3 0 rppd w=0.5u l=59.85u
XRA4 ra3 ra4 0 rppd w=0.5u l=59.85u
XRA5 ra4 0 0 rppd w=0.5u l=59.85u

.save v(vdd) v(vbg) v(xbg.top) i(Vcell) i(Vra)

.control
set num_threads=1

* the core and amplifier must be running in both states of the mux
op
let icell = i(Vcell) * 1e6
let vref = v(vbg)
if icell < 3 or vref < 1.1 or vref > 1.3
  echo "error: the core is not running (pad on, $&icell uA, VBG $&vref V)"
  quit 1
end
let ra = -0.156 / i(Vra)
set ra = "$&ra"
let supply = v(vdd)
set supply = "$&supply"
echo "cell_ua = $&icell"
echo "vbg_v = $&vref"

alter @IV[acmag] = 1
ac dec 20 10 100Meg
let v_pad = v(vbg)
alter @IV[acmag] = 0
alter @II[acmag] = 1
ac dec 20 10 100Meg
let i_pad = (v(vbg) - v(xbg.top)) / $ra

alter @II[acmag] = 0
alter vsel2 dc = 0
alter vsel2b dc = $supply
op
let icell = i(Vcell) * 1e6
let vref = v(vbg)
if icell < 3 or vref < 1.1 or vref > 1.3
  echo "error: the core is not running (pad off, $&icell uA, VBG $&vref V)"
  quit 1
end
alter @IV[acmag] = 1
ac dec 20 10 100Meg
let v_no_pad = v(vbg)
alter @IV[acmag] = 0
alter @II[acmag] = 1
ac dec 20 10 100Meg
let i_no_pad = (v(vbg) - v(xbg.top)) / $ra

* Tv = -vy/vx, vx = vy + Ra; Ti = (current into the amplifier side) / (current into Ra)
let tv_pad = -ac1.v_pad / (ac1.v_pad + $ra)
let ti_pad = (1 - ac2.i_pad) / ac2.i_pad
let t_pad = (tv_pad * ti_pad - 1) / (tv_pad + ti_pad + 2)
let tv_no_pad = -ac3.v_no_pad / (ac3.v_no_pad + $ra)
let ti_no_pad = (1 - i_no_pad) / i_no_pad
let t_no_pad = (tv_no_pad * ti_no_pad - 1) / (tv_no_pad + ti_no_pad + 2)

let mag_pad = mag(t_pad)
let phase_pad = 180 / pi * cph(t_pad)
let mag_no_pad = mag(t_no_pad)
let phase_no_pad = 180 / pi * cph(t_no_pad)

* sentinels, a failed measure keeps them
let ugf_pad = -1
let ugf_no_pad = -1
meas ac ugf_pad when mag_pad=1 fall=1
meas ac ugf_no_pad when mag_no_pad=1 fall=1
if ugf_pad < 0 or ugf_no_pad < 0
  echo "error: no unity-gain crossing"
  quit 1
end
let phase_at_ugf_pad = 1000
let phase_at_ugf_no_pad = 1000
let gain_pad = -1
meas ac phase_at_ugf_pad find phase_pad at=$&ugf_pad
meas ac phase_at_ugf_no_pad find phase_no_pad at=$&ugf_no_pad
meas ac gain_pad find mag_pad at=10
if phase_at_ugf_pad > 999 or phase_at_ugf_no_pad > 999 or gain_pad < 0
  echo "error: loop phase or gain not measured"
  quit 1
end

let pm_pad_deg = 180 + phase_at_ugf_pad
let pm_no_pad_deg = 180 + phase_at_ugf_no_pad
let pm_deg = min(pm_pad_deg, pm_no_pad_deg)
let ugf_pad_khz = ugf_pad / 1e3
let ugf_no_pad_khz = ugf_no_pad / 1e3
let gain_db = 20 * log10(gain_pad)
echo "pm_pad_deg = $&pm_pad_deg"
echo "pm_no_pad_deg = $&pm_no_pad_deg"
echo "ugf_pad_khz = $&ugf_pad_khz"
echo "ugf_no_pad_khz = $&ugf_no_pad_khz"
echo "loop_gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"
.endc
.end
