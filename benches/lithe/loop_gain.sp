* Loop gain of a unity-gain follower whose feedback is wired inside its cell
* The deck sets loop_output to the follower's output node, drives hold with an AC source, and
* may set loop_file for the gain and phase table.

.control
* T = H / (1 - H) from the closed-loop response H
ac dec 40 1 100Meg
let h = v($loop_output) / v(hold)
let t = h / (1 - h)
let tmag = mag(t)
let tph = 180 / pi * cph(t)
if $?loop_file
  set wr_singlescale
  wrdata $loop_file db(t) tph
end

let ugf = 0
meas ac ugf when tmag=1 fall=1
meas ac phugf find tph at=ugf
meas ac gain find tmag at=1
if ugf < 1
  echo "error: no unity-gain crossing"
  quit 1
end
let pm_deg = 180 + phugf
let ugf_khz = ugf / 1e3
let gain_db = 20 * log10(gain)
echo pm_deg = $&pm_deg
echo ugf_khz = $&ugf_khz
echo gain_db = $&gain_db
.endc
