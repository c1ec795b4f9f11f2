LITHE refresh oscillator from its enable

* supplies, the oscillator on its own sources so its currents can be read
VDDB vddb 0 {vdd}
VDDO vddo 0 {vdd}
VDDC vddc 0 {vdd}
VDDL vddl 0 {vddl}
VDDS vdds 0 {vddl}

* Every enable is low at 0 s, so the operating point is that of a cell with all blocks off.
* The bias starts at 10 us, the oscillator at t_on from VDDL-level lines with 2 ns edges.
VEN en_src 0 PWL(0 0 10u 0 10.1u {vdd})
VENB enb_src 0 PWL(0 {vdd} 10u {vdd} 10.1u 0)
REN en_src en 1k
RENB enb_src enb 1k
XBIAS vddb 0 en enb ib_bg ib_gd ib_buf ib_osc lithe_bias

.param t_on=0.2m t_off=8m edge=2n
VOSCEN oscen_line 0 PWL(0 0 {t_on} 0 {t_on+edge} {vddl} {t_off} {vddl} {t_off+edge} 0)
VOSCENB oscenb_line 0 PWL(0 {vddl} {t_on} {vddl} {t_on+edge} 0 {t_off} 0 {t_off+edge} {vddl})
XLS vddc 0 oscen_line oscenb_line oscen oscenb lithe_ls

XOSC vddo 0 vddl oscen oscenb ib_osc osc lithe_osc

* the sequencer's clock input
XSEQ seqclk osc vdds 0 sg13g2_buf_1

* consumers' bias diodes, IB_GD loaded as lithe_guard loads it, through a 0 V sense source
VSENSE ib_gd ib_gd_load 0
XLGD ib_gd_load ib_gd_load vddc vddc sg13_hv_pmos w=4u l=8u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLBG ib_bg ib_bg vddc vddc sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLBUF ib_buf ib_buf vddc vddc sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.save v(osc) v(oscen_line) v(vddl) i(VDDO) i(VDDL) i(VSENSE)

.control
set num_threads=1
* OSC's edges last about a nanosecond. At the default trtol a step spans an edge, and the
* 10 to 90 % time read 35 ns.
option trtol=1
tran 0.1u 9m 0 1u

let vddl_level = v(vddl)[0]
let half = vddl_level/2
let low = 0.1*vddl_level
let high = 0.9*vddl_level
let idd = -i(VDDO)
let idd_logic = -i(VDDL)
let guard_bias = -i(VSENSE)

* edges at the sequencer's input, VDDL/2
let t_en = -1
let rise1 = -1
let rise2 = -1
let rise3 = -1
let rise4 = -1
let rise5 = -1
let rise6 = -1
let fall2 = -1
let fall3 = -1
let fall4 = -1
let fall5 = -1
meas tran t_en when v(oscen_line)=$&half rise=1
meas tran rise1 when v(osc)=$&half rise=1
meas tran rise2 when v(osc)=$&half rise=2
meas tran rise3 when v(osc)=$&half rise=3
meas tran rise4 when v(osc)=$&half rise=4
meas tran rise5 when v(osc)=$&half rise=5
meas tran rise6 when v(osc)=$&half rise=6
meas tran fall2 when v(osc)=$&half fall=2
meas tran fall3 when v(osc)=$&half fall=3
meas tran fall4 when v(osc)=$&half fall=4
meas tran fall5 when v(osc)=$&half fall=5
if rise1 < 0 or rise6 < 0 or fall5 < 0 or t_en < 0
  echo "error: OSC did not toggle six times after EN, rise1 =" $&rise1 ", rise6 =" $&rise6
  quit 1
end
if fall2 < rise2 or fall5 > rise6
  echo "error: OSC's falling edges out of order"
  quit 1
end

* 10 to 90 % edges of the whole periods
let rise_edge2 = -1
let rise_edge3 = -1
let rise_edge4 = -1
let rise_edge5 = -1
let fall_edge2 = -1
let fall_edge3 = -1
let fall_edge4 = -1
let fall_edge5 = -1
meas tran rise_edge2 trig v(osc) val=$&low rise=2 targ v(osc) val=$&high rise=2
meas tran rise_edge3 trig v(osc) val=$&low rise=3 targ v(osc) val=$&high rise=3
meas tran rise_edge4 trig v(osc) val=$&low rise=4 targ v(osc) val=$&high rise=4
meas tran rise_edge5 trig v(osc) val=$&low rise=5 targ v(osc) val=$&high rise=5
meas tran fall_edge2 trig v(osc) val=$&high fall=2 targ v(osc) val=$&low fall=2
meas tran fall_edge3 trig v(osc) val=$&high fall=3 targ v(osc) val=$&low fall=3
meas tran fall_edge4 trig v(osc) val=$&high fall=4 targ v(osc) val=$&low fall=4
meas tran fall_edge5 trig v(osc) val=$&high fall=5 targ v(osc) val=$&low fall=5
let edges = vector(8)
let edges[0] = rise_edge2
let edges[1] = rise_edge3
let edges[2] = rise_edge4
let edges[3] = rise_edge5
let edges[4] = fall_edge2
let edges[5] = fall_edge3
let edges[6] = fall_edge4
let edges[7] = fall_edge5
if vecmin(edges) <= 0
  echo "error: an OSC edge was not measured"
  quit 1
end

* currents over the whole periods, and with EN low
let idd_avg = -1
let idd_logic_avg = -1
let idd_off = -1
let idd_logic_off = -1
let osc_off_max = -1
meas tran idd_avg avg idd from=$&rise2 to=$&rise6
meas tran idd_logic_avg avg idd_logic from=$&rise2 to=$&rise6
* t_off is 8 ms
meas tran idd_off avg idd from=8.5m to=9m
meas tran idd_logic_off avg idd_logic from=8.5m to=9m
meas tran osc_off_max max v(osc) from=8.1m to=9m
if idd_avg < 0 or idd_off = -1 or osc_off_max = -1
  echo "error: a current was not measured"
  quit 1
end
if osc_off_max > low
  echo "error: OSC not held low with EN low, max =" $&osc_off_max
  quit 1
end

* IB_GD while the oscillator runs, and after each toggle of its enable
let ib_gd_mean = -1
let ib_gd_max = -1
let ib_gd_min = -1
let ib_gd_before = -1
let ib_gd_on_max = -1
let ib_gd_on_min = -1
let ib_gd_off_max = -1
let ib_gd_off_min = -1
let t_on_end = t_en + 200u
let t_off_end = 8m + 200u
meas tran ib_gd_mean avg guard_bias from=$&rise2 to=$&rise6
meas tran ib_gd_max max guard_bias from=$&rise2 to=$&rise6
meas tran ib_gd_min min guard_bias from=$&rise2 to=$&rise6
meas tran ib_gd_before avg guard_bias from=100u to=$&t_en
meas tran ib_gd_on_max max guard_bias from=$&t_en to=$&t_on_end
meas tran ib_gd_on_min min guard_bias from=$&t_en to=$&t_on_end
meas tran ib_gd_off_max max guard_bias from=8m to=$&t_off_end
meas tran ib_gd_off_min min guard_bias from=8m to=$&t_off_end
if ib_gd_mean < 20n or ib_gd_before < 20n
  echo "error: IB_GD missing, mean =" $&ib_gd_mean
  quit 1
end

let period = (rise6 - rise2)/4
let high_time = ((fall2 - rise2) + (fall3 - rise3) + (fall4 - rise4) + (fall5 - rise5))/4
let freq_khz = 1e-3/period
let freq_error_pct = 100*abs(freq_khz - 1)
let start_ms = (rise1 - t_en)*1e3
let duty_pct = 100*high_time/period
let edge_ns = vecmax(edges)*1e9
let current_na = idd_avg*1e9
let vddl_current_na = idd_logic_avg*1e9
let off_current_na = idd_off*1e9
let off_vddl_current_na = idd_logic_off*1e9
let ripple = max(ib_gd_max - ib_gd_mean, ib_gd_mean - ib_gd_min)
let ib_gd_ripple_pct = 100*ripple/ib_gd_mean
let kick = max(max(ib_gd_on_max, ib_gd_off_max) - ib_gd_before, ib_gd_before - min(ib_gd_on_min, ib_gd_off_min))
let ib_gd_kick_pct = 100*kick/ib_gd_before
echo freq_khz = $&freq_khz
echo freq_error_pct = $&freq_error_pct
echo start_ms = $&start_ms
echo duty_pct = $&duty_pct
echo edge_ns = $&edge_ns
echo current_na = $&current_na
echo vddl_current_na = $&vddl_current_na
echo off_current_na = $&off_current_na
echo off_vddl_current_na = $&off_vddl_current_na
echo ib_gd_ripple_pct = $&ib_gd_ripple_pct
echo ib_gd_kick_pct = $&ib_gd_kick_pct
.endc
.end
