LITHE bias start-up from EN

* supplies, bias alone on VDDB so its own current can be read
VDDB vddb 0 {vdd}
VDDC vddc 0 {vdd}

* enable, stepped at 0.5 ms through the driver impedance
VEN en_src 0 PWL(0 0 0.5m 0 0.5001m {vdd})
VENB enb_src 0 PWL(0 {vdd} 0.5m {vdd} 0.5001m 0)
REN en_src en 1k
RENB enb_src enb 1k

XBIAS vddb 0 en enb ib_bg ib_gd ib_buf 0 lithe_bias

* consumer diodes, IB_BUF through a 0 V sense source
VSENSE ib_buf ib_buf_load 0
XLBG ib_bg ib_bg vddc vddc sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLGD ib_gd ib_gd vddc vddc sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLBUF ib_buf_load ib_buf_load vddc vddc sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.save i(VSENSE) i(VDDB)

.control
set num_threads=1
tran 0.1u 3m 0 0.5u

let step = 0.5m
let ifinal = 0
let ioff = 0
let iddfinal = 0
let ibuf = -i(VSENSE)
let idd = -i(VDDB)
meas tran ifinal avg ibuf from=2.8m to=3m
meas tran ioff avg ibuf from=0.3m to=0.45m
meas tran iddfinal avg idd from=2.8m to=3m
if ifinal < 20n
  echo "error: bias did not start, ifinal =" $&ifinal
  quit 1
end

* last sample outside the 2 % band, after the step
let outside = (abs(ibuf - ifinal) gt 0.02*ifinal) and (time gt step)
let settle = vecmax(time*outside) - step
if settle < 0
  let settle = 0
end

let settle_ms = settle*1e3
let ib_na = ifinal*1e9
let ioff_na = ioff*1e9
let idd_ua = iddfinal*1e6
echo settle_ms = $&settle_ms
echo ib_na = $&ib_na
echo ioff_na = $&ioff_na
echo idd_ua = $&idd_ua
.endc
.end
