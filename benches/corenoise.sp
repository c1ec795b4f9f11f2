* corenoise: noise of the core at code 32 through Rs onto Ch, S1 and S2 closed, and of the buffer

Vdd vdd 0 {vdd}
Vcell vdd vdd_cell 0
XBIAS vdd 0 hi lo ib_bg ib_gd ib_buf 0 lithe_bias
XLGD ib_gd ib_gd vdd vdd sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBG vdd_cell 0 hi lo ib_bg hi hi hi hi hi lo vbg vbgf lithe_bandgap
XHOLD vbgf mid hold guard hi lo hi lo lo hi 0 lithe_hold
Vguard guard 0 1.2
Vin in 0 0 ac 1
Rin in 0 1k

* buffer on a quiet 1.2 V input, so that only its own noise reaches VOUT
Vbuf held 0 1.2 ac 1
XBUF vdd 0 hi lo ib_buf held vout lithe_buffer
Cload vout 0 200p

* static lines through the level shifters' output impedance
Vhigh high_s 0 {vdd}
Rhigh high_s hi 1k
Rlow lo 0 1k

.control
set num_threads=1
set wr_singlescale

op
let icell = i(Vcell) * 1e6
let vb = v(vbg)
let vo = v(vout)
if icell < 3 or vb < 1.1 or vb > 1.3 or vo < 1.1 or vo > 1.3
  echo "error: core or buffer not running (core $&icell uA, vbg $&vb V, vout $&vo V)"
  quit 1
end
echo "cell_ua = $&icell"
echo "vbg_v = $&vb"

* Each noise analysis adds a spectrum plot and a total plot, noise1 to noise10.
* The held sample is taken every 33 ms and held for the whole period, so the
* spectrum at HOLD is folded about multiples of fs and shaped by sinc^2.
set fs = 30.3030303

* buffer, 0.1 to 10 Hz at VOUT
noise v(vout) vbuf dec 50 0.1 10
setplot noise2
let buffer_uv = onoise_total * 1e6
set buffer = "$&buffer_uv"

* baseband, 0.1 to 10 Hz at HOLD
noise v(hold) vin dec 50 0.1 10
setplot noise3
let s2 = onoise_spectrum ^ 2 * (sin(pi * frequency / $fs) / (pi * frequency / $fs)) ^ 2
let n = length(s2)
let df = frequency[1,n-1] - frequency[0,n-2]
let baseband = mean(df * (s2[1,n-1] + s2[0,n-2]) / 2) * (n - 1)
set baseband = "$&baseband"
setplot noise4
let unfolded_uv = onoise_total * 1e6
set unfolded = "$&unfolded_uv"

* images from fs/2 to 100 fs, on a grid of fs/100 so every image lands on a point
noise v(hold) vin lin 10000 0.303030303 3030.30303
setplot noise5
let m = 100
let step = $fs / m
let k = floor(frequency / step + 0.5)
let rest = (k - m * floor(k / m)) * step
let upper = $fs - rest
let lower_w = (rest ge 0.1) * (rest le 10.001) * (sin(pi * rest / $fs) / (pi * rest / $fs + 1e-30)) ^ 2
let upper_w = (upper ge 0.1) * (upper le 10.001) * (sin(pi * upper / $fs) / (pi * upper / $fs)) ^ 2
let weight = (k ge m / 2) * (lower_w + upper_w)
let images = mean(weight * onoise_spectrum ^ 2) * length(weight) * step
let average_weight = mean(weight[m/2,length(weight)-1])
set images = "$&images"
set average = "$&average_weight"

* above 100 fs the spectrum is smooth over one fs, so it takes the average weight
noise v(hold) vin dec 20 3030.30303 100meg
setplot noise7
let s2 = onoise_spectrum ^ 2
let n = length(s2)
let df = frequency[1,n-1] - frequency[0,n-2]
let tail = mean(df * (s2[1,n-1] + s2[0,n-2]) / 2) * (n - 1) * $average

let core_uv = sqrt($baseband + $images + tail) * 1e6
let total_uv = sqrt(core_uv ^ 2 + $buffer ^ 2)
let baseband_uv = sqrt($baseband) * 1e6
let images_uv = sqrt($images) * 1e6
let tail_uv = sqrt(tail) * 1e6

echo "hold_inband_unfolded_uv = $unfolded"
echo "baseband_uv = $&baseband_uv"
echo "images_uv = $&images_uv"
echo "tail_uv = $&tail_uv"
echo "average_weight = $average"
echo "core_uv = $&core_uv"
echo "buffer_uv = $buffer"
echo "noise_estimate_uv = $&total_uv"

* the spectrum at HOLD, and every device's share of it with names
noise v(hold) vin dec 20 0.1 100meg 1
setplot noise9
wrdata noise_spectrum.txt onoise_spectrum
set wr_vecnames
wrdata device_spectra.txt all
.endc
.end
