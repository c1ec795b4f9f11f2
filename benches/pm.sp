LITHE output buffer loop, cload from the sign-off row

.param cload=200p

* supplies, buffer alone on VDDB so its own current can be read
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* enables and bias
RHI vdd hi 1k
RLO lo 0 1k
XBIAS vdd 0 hi lo ib_bg ib_gd ib_buf 0 lithe_bias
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

set loop_output = vout
set loop_file = loop_gain.txt
.endc

.include $ROOT/benches/lithe/loop_gain.sp
.end
