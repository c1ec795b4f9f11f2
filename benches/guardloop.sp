LITHE guard follower loop, heaviest load (TM=10)

* supplies, guard alone on VDDG so its own current can be read
VDD vdd 0 {vdd}
VDDG vddg 0 {vdd}

* EN on, hold state of TM=10 with G and SEL1 closed
RHI vdd hi 1k
RLO lo 0 1k
XBIAS vdd 0 hi lo ib_bg ib_gd ib_buf 0 lithe_bias
XLBG ib_bg ib_bg vdd vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLBUF ib_buf ib_buf vdd vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* held node at 1.2 V, AC enters here
VHELD held_src 0 1.2 ac 1
RHELD held_src hold 1k
XHOLD vbgf mid hold guard lo hi lo hi hi lo 0 lithe_hold
RVBGF vbgf 0 1Meg

XGUARD vddg 0 hi ib_gd hold guard lithe_guard

* test mux, ATEST pad and tester
RVBG vbg 0 1Meg
XMUX vdd 0 guard vbg hi lo lo hi atest lithe_mux
XCPAD atest 0 cparasitic c=1p
CTESTER atest 0 10p
RTESTER atest 0 1G

.save v(hold) v(guard) i(VDDG)

.control
set num_threads=1
op
let idd = -i(VDDG)
let offset = v(guard) - v(hold)
if idd < 20n
  echo "error: guard not biased, idd =" $&idd
  quit 1
end
let idd_ua = idd*1e6
let offset_mv = offset*1e3
echo idd_ua = $&idd_ua
echo offset_mv = $&offset_mv

set loop_output = guard
.endc

.include $ROOT/benches/lithe/loop_gain.sp
.end
