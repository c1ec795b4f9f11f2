* tc: VOUT over 0 to 70 C after one trim at 27 C, core, hold and buffer held in the TM=01 state

XBIAS vdd 0 h_en h_enb ib_bg ib_gd ib_buf 0 lithe_bias
XBG vdd 0 h_en h_enb ib_bg tb0 tb1 tb2 tb3 tb4 tb5 vbg vbgf lithe_bandgap
XHOLD vbgf mid hold guard h_en h_enb h_en h_enb h_enb h_en 0 lithe_hold
XGUARD vdd 0 h_en ib_gd hold guard lithe_guard
XBUF vdd 0 h_en h_enb ib_buf hold vout lithe_buffer
XMUX vdd 0 guard vbg h_enb h_en h_en h_enb atest lithe_mux
Cload vout 0 200p
Catest atest 0 11p

* Rs and RZ carry no current here, and in a few mismatch samples their strips' inner nodes
* left the matrix singular and the operating point failed. A shunt of 1 fS on every node
* lets them converge and moves VOUT by well under a microvolt.
.options rshunt=1e15

* VDD-level static lines, as the level shifters hold them, and the trim code as a voltage
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
Venb enb_s 0 0
Ren en_s h_en 1k
Renb enb_s h_enb 1k
Vcode code 0 32
Bn n 0 V = floor(V(code) + 0.5)
Bt0 t0_s 0 V = {vdd} * (V(n) - 2 * floor(V(n) / 2))
Bt1 t1_s 0 V = {vdd} * (floor(V(n) / 2) - 2 * floor(V(n) / 4))
Bt2 t2_s 0 V = {vdd} * (floor(V(n) / 4) - 2 * floor(V(n) / 8))
Bt3 t3_s 0 V = {vdd} * (floor(V(n) / 8) - 2 * floor(V(n) / 16))
Bt4 t4_s 0 V = {vdd} * (floor(V(n) / 16) - 2 * floor(V(n) / 32))
Bt5 t5_s 0 V = {vdd} * floor(V(n) / 32)
Btb0 tb0_s 0 V = {vdd} - V(t0_s)
Btb1 tb1_s 0 V = {vdd} - V(t1_s)
Btb2 tb2_s 0 V = {vdd} - V(t2_s)
Btb3 tb3_s 0 V = {vdd} - V(t3_s)
Btb4 tb4_s 0 V = {vdd} - V(t4_s)
Btb5 tb5_s 0 V = {vdd} - V(t5_s)
Rtb0 tb0_s tb0 1k
Rtb1 tb1_s tb1 1k
Rtb2 tb2_s tb2 1k
Rtb3 tb3_s tb3 1k
Rtb4 tb4_s tb4 1k
Rtb5 tb5_s tb5 1k

.control
set num_threads=1

* trim search at 27 C, every code in one sweep
dc vcode 0 63 1 temp 27 27 1
let vcodes = v(vout)
let error = abs(vcodes - 1.2)
let best = vecmin(error)
let code = 0
let chosen = -1
while code < 64
  if error[code] = best and chosen < 0
    let chosen = code
  end
  let code = code + 1
end

* The trim ends of a mismatch sample can sit far from 1.2 V, so the core is
* judged at the chosen code alone.
let icore = -1
let vnominal = -1
if chosen >= 0
  let icore = -i(vdd)[chosen] * 1e6
  let vnominal = vcodes[chosen]
end
if chosen < 0 or icore < 3 or vnominal < 1.1 or vnominal > 1.3
  echo "error: core or buffer not running (code $&chosen, vout $&vnominal V, supply $&icore uA)"
  quit 1
end

* largest gap between neighbours of the sorted codes
let largest = 0
let code = 0
while code < 64
  let above = vcodes - vcodes[code]
  let above = above + 10 * (above le 0)
  let gap = vecmin(above)
  if gap < 1 and gap > largest
    let largest = gap
  end
  let code = code + 1
end
let largest_step_mv = largest * 1e3
let trim_error_mv = best * 1e3
let vout_code0_v = vcodes[0]
let vout_code32_v = vcodes[32]
let vout_code63_v = vcodes[63]

* the next analysis opens a new plot, so the results go to control variables
set chosen = "$&chosen"
set icore = "$&icore"
set vnominal = "$&vnominal"
set trimerror = "$&trim_error_mv"
set code0 = "$&vout_code0_v"
set code32 = "$&vout_code32_v"
set code63 = "$&vout_code63_v"
set largest = "$&largest_step_mv"

* the sweep at the chosen code, one operating point a temperature
* A dc sweep of temperature solves its first point afresh, and in about one mismatch sample in
* a hundred it landed there in a state that power-up never reaches (VOUT 0.06 V at 25 C, then
* 1.14 V). An op at each temperature found the running state in those samples. The points go
* into the const plot, since every op opens a plot of its own.
alter vcode dc = $chosen
setplot const
let cold_temp = vector(6)
let cold_vout = vector(6)
let hot_temp = vector(10)
let hot_vout = vector(10)
let supply_low = 1
let point = 0
foreach celsius 25 20 15 10 5 0
  option temp=$celsius
  op
  let const.cold_temp[const.point] = $celsius
  let const.cold_vout[const.point] = v(vout)
  let const.supply_low = min(const.supply_low, -i(vdd))
  let const.point = const.point + 1
end
let const.point = 0
foreach celsius 25 30 35 40 45 50 55 60 65 70
  option temp=$celsius
  op
  let const.hot_temp[const.point] = $celsius
  let const.hot_vout[const.point] = v(vout)
  let const.supply_low = min(const.supply_low, -i(vdd))
  let const.point = const.point + 1
end
setplot new
let temperature = const.cold_temp
let vout = const.cold_vout
setscale temperature
wrdata vout_cold.txt vout
setplot new
let temperature = const.hot_temp
let vout = const.hot_vout
setscale temperature
wrdata vout_hot.txt vout
let low = min(vecmin(const.cold_vout), vecmin(const.hot_vout))
let high = max(vecmax(const.cold_vout), vecmax(const.hot_vout))
let ilow = const.supply_low * 1e6
if low < 1.1 or high > 1.3 or ilow < 3
  echo "error: the core or buffer stopped in the sweep (VOUT $&low to $&high V, supply down to $&ilow uA)"
  quit 1
end
let tc = (high - low) / ($vnominal * 70) * 1e6
let spanmv = (high - low) * 1e3
echo "trim_code = $chosen"
echo "supply_ua = $icore"
echo "vout_27_v = $vnominal"
echo "trim_error_mv = $trimerror"
echo "vout_code0_v = $code0"
echo "vout_code32_v = $code32"
echo "vout_code63_v = $code63"
echo "largest_step_mv = $largest"
echo "span_mv = $&spanmv"
echo "tc_ppm = $&tc"
.endc
.end
