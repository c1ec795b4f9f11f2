LITHE output buffer loop, cload from the sign-off row

.param cload=200p

* supplies, buffer alone on VDDB so its own current can be read
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* enables and bias
RHI vdd hi 1k
RLO lo 0 1k
XBIAS vdd 0 hi lo ib_bg ib_gd ib_buf lithe_bias
XLBG ib_bg ib_bg vdd vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLGD ib_gd ib_gd vdd vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* HOLD node, held at 1.2 V through a large resistor, AC enters here
VHELD held_src 0 1.2 ac 1
RHELD held_src hold 100Meg
CHOLD hold 0 40p

XBUF vddb 0 hi lo ib_buf hold vout lithe_buffer

* ADC reference load
CLOAD vout 0 {cload}

.save v(hold) v(vout) i(VDDB)

.control
set num_threads=1
op
let idd = -i(VDDB)
let offset = v(vout) - v(hold)
if idd < 0.5u
  echo "error: buffer not biased, idd =" $&idd
  quit 1
end
let idd_ua = idd*1e6
let offset_mv = offset*1e3
echo idd_ua = $&idd_ua
echo offset_mv = $&offset_mv

* The feedback is wired inside the cell, so the loop gain comes from the closed-loop
* response of the follower, T = H/(1 - H).
ac dec 40 1 100Meg
let h = v(vout)/v(hold)
let t = h/(1 - h)
let tmag = mag(t)
let tph = 180/pi*cph(t)
set wr_singlescale
wrdata loop_gain.txt db(t) tph
let ugf = 0
meas ac ugf when tmag=1 fall=1
meas ac phugf find tph at=ugf
meas ac gain find tmag at=1
if ugf < 1
  echo "error: no unity-gain crossing"
  quit 1
end
let pm_deg = 180 + phugf
let ugf_khz = ugf/1e3
let gain_db = 20*log10(gain)
echo pm_deg = $&pm_deg
echo ugf_khz = $&ugf_khz
echo gain_db = $&gain_db
.endc
.end
