LITHE sequencer through the level shifters

.param ground=0
.include $ROOT/benches/lithe/seq_driver.sp
.model lithe_seq_rtl d_cosim simulation="$ROOT/build/rtl/lithe_seq_cosim.so"

* Supplies
VSUPPLY VDD 0 {vdd}
VLOGIC VDDL 0 {vddl}

* Pins through 1 kOhm with 100 ns edges
VCLK CLK_SRC 0 pulse(0 {vddl} 0.5m 100n 100n {0.5m - 100n} 1m)
VEN EN_SRC 0 pwl(0 0 0.3m 0 {0.3m + 100n} {vddl})
RCLK CLK_SRC CLK 1k
REN EN_SRC EN 1k
RTM0 TM0 0 1k
RTM1 TM1 0 1k
RTRIM0 TRIM0 0 1k
RTRIM1 TRIM1 0 1k
RTRIM2 TRIM2 0 1k
RTRIM3 TRIM3 0 1k
RTRIM4 TRIM4 0 1k
RTRIM5 TRIM5 VDDL 1k
RCKSEL CKSEL 0 1k
RRI0 RI0 0 1k
RRI1 RI1 0 1k
ROSC OSC 0 1k

XSEQ VDDL 0 CLK EN TM0 TM1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CKSEL RI0 RI1 OSC
+ BGEN BGENB S1 S1B S2 S2B G GB SEL1 SEL1B SEL2 SEL2B ENL ENLB
+ T0 TB0 T1 TB1 T2 TB2 T3 TB3 T4 TB4 T5 TB5 OSCEN OSCENB lithe_seq_drv

* Level shifters, each output named after its line and loaded with about one switch and its wire
XLS1 VDD 0 BGEN BGENB H_BGEN H_BGENB lithe_ls
XLS2 VDD 0 S1 S1B H_S1 H_S1B lithe_ls
XLS3 VDD 0 S2 S2B H_S2 H_S2B lithe_ls
XLS4 VDD 0 G GB H_G H_GB lithe_ls
XLS5 VDD 0 SEL1 SEL1B H_SEL1 H_SEL1B lithe_ls
XLS6 VDD 0 SEL2 SEL2B H_SEL2 H_SEL2B lithe_ls
XLS7 VDD 0 ENL ENLB H_ENL H_ENLB lithe_ls
XLS8 VDD 0 T0 TB0 H_T0 H_TB0 lithe_ls
XLS9 VDD 0 T1 TB1 H_T1 H_TB1 lithe_ls
XLS10 VDD 0 T2 TB2 H_T2 H_TB2 lithe_ls
XLS11 VDD 0 T3 TB3 H_T3 H_TB3 lithe_ls
XLS12 VDD 0 T4 TB4 H_T4 H_TB4 lithe_ls
XLS13 VDD 0 T5 TB5 H_T5 H_TB5 lithe_ls
XLS14 VDD 0 OSCEN OSCENB H_OSCEN H_OSCENB lithe_ls

CL1 H_BGEN 0 100f
CL2 H_BGENB 0 100f
CL3 H_S1 0 100f
CL4 H_S1B 0 100f
CL5 H_S2 0 100f
CL6 H_S2B 0 100f
CL7 H_G 0 100f
CL8 H_GB 0 100f
CL9 H_SEL1 0 100f
CL10 H_SEL1B 0 100f
CL11 H_SEL2 0 100f
CL12 H_SEL2B 0 100f
CL13 H_ENL 0 100f
CL14 H_ENLB 0 100f
CL15 H_T0 0 100f
CL16 H_TB0 0 100f
CL17 H_T1 0 100f
CL18 H_TB1 0 100f
CL19 H_T2 0 100f
CL20 H_TB2 0 100f
CL21 H_T3 0 100f
CL22 H_TB3 0 100f
CL23 H_T4 0 100f
CL24 H_TB4 0 100f
CL25 H_T5 0 100f
CL26 H_TB5 0 100f
CL27 H_OSCEN 0 100f
CL28 H_OSCENB 0 100f

.control
set num_threads=1
set lines = ( bgen bgenb s1 s1b s2 s2b g gb sel1 sel1b sel2 sel2b enl enlb )
set lines = ( $lines t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 t5 tb5 oscen oscenb )
save vdd en
foreach line $lines
  save $line h_$line
end
tran 20u 70m

* Levels
let mid = v(vdd)[0] / 2
let mid_logic = vecmax(v(en)) / 2

* Edges, each with a sentinel so that a failed measure stops the deck
let t_en = -1
let t_s2 = -1
let t_bgen1 = -1
let t_bgen2 = -1
let trim_code = -1
meas tran t_en when v(en)=$&mid_logic rise=1
meas tran t_s2 when v(h_s2)=$&mid fall=1 td=0.4m
meas tran t_bgen1 when v(h_bgen)=$&mid rise=1 td=1m
meas tran t_bgen2 when v(h_bgen)=$&mid rise=2 td=1m
meas tran trim_code find v(h_t5) at=10m
if t_en < 0 or t_s2 < 0 or t_bgen1 < 0 or t_bgen2 < 0 or trim_code < 0
  echo "error: a measure failed"
  quit 1
end
if trim_code < mid or v(h_t4)[length(h_t4) - 1] > mid
  echo "error: TRIM lines do not pass through"
  quit 1
end

* Level shifters: excursions beyond the rails and the slowest edge
* Each line's edges are counted on the samples first, so that no measure is expected to fail,
* and each delay runs from the line at VDDL/2 to the shifter's output at VDD/2. Edges count
* from 0.1 ms, since every line starts low until the sequencer's first evaluation at 0.2 us
* and a shifter with both inputs low keeps whatever state its operating point gave it.
let start = 0.1m
let later = time gt start
let over_vdd = -1
let under_vss = -1
let rise_worst = 0
let fall_worst = 0
let edges = 0
foreach line $lines
  let over = vecmax(v(h_$line) - v(vdd))
  let under = -vecmin(v(h_$line))
  if over > over_vdd
    let over_vdd = over
  end
  if under > under_vss
    let under_vss = under
  end

  let high = v($line) gt mid_logic
  let last = length(high) - 1
  let ups = floor(mean((high[1,last] gt high[0,last - 1]) and later[1,last]) * last + 0.5)
  let downs = floor(mean((high[1,last] lt high[0,last - 1]) and later[1,last]) * last + 0.5)
  let k = 1
  while k <= ups
    let edge_delay = -1
    meas tran edge_delay trig v($line) val=$&mid_logic rise=$&k td=$&start targ v(h_$line) val=$&mid rise=$&k td=$&start
    if edge_delay <= 0
      echo "error: h_$line did not follow rising edge $&k of $line"
      quit 1
    end
    if edge_delay > rise_worst
      let rise_worst = edge_delay
    end
    let k = k + 1
  end
  let k = 1
  while k <= downs
    let edge_delay = -1
    meas tran edge_delay trig v($line) val=$&mid_logic fall=$&k td=$&start targ v(h_$line) val=$&mid fall=$&k td=$&start
    if edge_delay <= 0
      echo "error: h_$line did not follow falling edge $&k of $line"
      quit 1
    end
    if edge_delay > fall_worst
      let fall_worst = edge_delay
    end
    let k = k + 1
  end
  let edges = edges + ups + downs
end
if edges < 20
  echo "error: only $&edges level-shifter edges in the run"
  quit 1
end

* Figures
let s2_open_ms = (t_s2 - t_en) * 1e3
let period_ms = (t_bgen2 - t_bgen1) * 1e3
let overlap = vecmax((v(h_s1) gt mid) and (v(h_g) gt mid))
let ls_over_vdd_mv = over_vdd * 1e3
let ls_under_vss_mv = under_vss * 1e3
let ls_rise_ns = rise_worst * 1e9
let ls_fall_ns = fall_worst * 1e9
let ls_delay_ns = ls_rise_ns
if ls_fall_ns > ls_delay_ns
  let ls_delay_ns = ls_fall_ns
end
echo "s2_open_ms = $&s2_open_ms"
echo "period_ms = $&period_ms"
echo "s1_g_overlap = $&overlap"
echo "ls_edges = $&edges"
echo "ls_over_vdd_mv = $&ls_over_vdd_mv"
echo "ls_under_vss_mv = $&ls_under_vss_mv"
echo "ls_rise_ns = $&ls_rise_ns"
echo "ls_fall_ns = $&ls_fall_ns"
echo "ls_delay_ns = $&ls_delay_ns"
.endc

.end
