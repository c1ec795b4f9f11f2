LITHE sequencer through the level shifters

.param ground=0
.include $ROOT/benches/lithe/seq_driver.sp
.model lithe_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lithe_seq.vvp"]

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

XSEQ VDDL 0 CLK EN TM0 TM1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ BGEN BGENB S1 S1B S2 S2B G GB SEL1 SEL1B SEL2 SEL2B ENL ENLB
+ T0 TB0 T1 TB1 T2 TB2 T3 TB3 T4 TB4 T5 TB5 lithe_seq_drv

* Level shifters, each output loaded with about one switch and its wire
XLS1 VDD 0 BGEN BGENB BGEN_H BGENB_H lithe_ls
XLS2 VDD 0 S1 S1B S1_H S1B_H lithe_ls
XLS3 VDD 0 S2 S2B S2_H S2B_H lithe_ls
XLS4 VDD 0 G GB G_H GB_H lithe_ls
XLS5 VDD 0 SEL1 SEL1B SEL1_H SEL1B_H lithe_ls
XLS6 VDD 0 SEL2 SEL2B SEL2_H SEL2B_H lithe_ls
XLS7 VDD 0 ENL ENLB EN_H ENB_H lithe_ls
XLS8 VDD 0 T0 TB0 T0_H TB0_H lithe_ls
XLS9 VDD 0 T1 TB1 T1_H TB1_H lithe_ls
XLS10 VDD 0 T2 TB2 T2_H TB2_H lithe_ls
XLS11 VDD 0 T3 TB3 T3_H TB3_H lithe_ls
XLS12 VDD 0 T4 TB4 T4_H TB4_H lithe_ls
XLS13 VDD 0 T5 TB5 T5_H TB5_H lithe_ls

CL1 BGEN_H 0 100f
CL2 BGENB_H 0 100f
CL3 S1_H 0 100f
CL4 S1B_H 0 100f
CL5 S2_H 0 100f
CL6 S2B_H 0 100f
CL7 G_H 0 100f
CL8 GB_H 0 100f
CL9 SEL1_H 0 100f
CL10 SEL1B_H 0 100f
CL11 SEL2_H 0 100f
CL12 SEL2B_H 0 100f
CL13 EN_H 0 100f
CL14 ENB_H 0 100f
CL15 T0_H 0 100f
CL16 TB0_H 0 100f
CL17 T1_H 0 100f
CL18 TB1_H 0 100f
CL19 T2_H 0 100f
CL20 TB2_H 0 100f
CL21 T3_H 0 100f
CL22 TB3_H 0 100f
CL23 T4_H 0 100f
CL24 TB4_H 0 100f

.control
set num_threads=1
save vdd en bgen_h s1_h s2_h g_h t5_h t4_h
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
meas tran t_s2 when v(s2_h)=$&mid fall=1 td=0.4m
meas tran t_bgen1 when v(bgen_h)=$&mid rise=1 td=1m
meas tran t_bgen2 when v(bgen_h)=$&mid rise=2 td=1m
meas tran trim_code find v(t5_h) at=10m
if t_en < 0 or t_s2 < 0 or t_bgen1 < 0 or t_bgen2 < 0 or trim_code < 0
  echo "error: a measure failed"
  quit 1
end
if trim_code < mid or v(t4_h)[length(t4_h) - 1] > mid
  echo "error: TRIM lines do not pass through"
  quit 1
end

* Figures
let s2_open_ms = (t_s2 - t_en) * 1e3
let period_ms = (t_bgen2 - t_bgen1) * 1e3
let overlap = vecmax((v(s1_h) gt mid) and (v(g_h) gt mid))
echo "s2_open_ms = $&s2_open_ms"
echo "period_ms = $&period_ms"
echo "s1_g_overlap = $&overlap"
.endc

.end
