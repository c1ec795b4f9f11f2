* bufnoise: noise of the output buffer at VOUT in the hold, 200 pF load

XBUF vdd 0 hi lo ib_buf hold vout lithe_buffer
XGUARD vdd 0 hi ib_gd hold guard lithe_guard
XBIAS vdd 0 hi lo ib_bg ib_gd ib_buf lithe_bias
XLBG ib_bg ib_bg vdd vdd sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vdd vdd 0 {vdd}
Vhigh high_s 0 {vdd}
Rhigh high_s hi 1k
Rlow lo 0 1k
Cload vout 0 200p

* HOLD held by a source, so the figure is the buffer's own noise. Through Ch alone the
* femtoamp noise currents at HOLD would random-walk it without the refresh that bounds them.
Vheld hold 0 1.2
Vin in 0 0 ac 1
Rin in 0 1k

.control
set num_threads=1
op
let ibuf = -i(vdd) * 1e6
if ibuf < 1
  echo "error: the buffer is not running (supply $&ibuf uA)"
  quit 1
end
echo "supply_ua = $&ibuf"
noise v(vout) vin dec 20 0.01 1meg 1
setplot noise1
set wr_singlescale
wrdata buffer_spectrum.txt onoise_spectrum
setplot noise2
print onoise_total
.endc
.end
