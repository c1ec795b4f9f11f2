* droop: 32 ms hold of the guarded hold core at the corner, fed from the core's output impedance

* The bench's ground is the held level: VSS sits at -1.2 V and the core's source at 0 V, so
* HOLD floats near 0 V. At 1.2 V the solver's tolerances and the resolution of the node
* voltage leave charge errors of up to 130 uV over 32 ms on a floating 40 pF node.

.include $ROOT/benches/lithe/hold_circuit.sp

Vdd vdd vss {vdd}

.options reltol=1e-5 vntol=1e-9

.control
set num_threads=1
set wr_singlescale
save v(hold) v(vbgf) v(guard) i(vdd)

let holdtime = 32m
let opens = 3m
let before = opens - 1u
let settled = opens + 2m
let finish = opens + holdtime
let stop = finish + 0.2m
echo "hold_opens_s = $&opens"
echo "hold_time_s = $&holdtime"

* gear at 20 us, the figure
tran 10u $&stop 0 20u
wrdata hold_gear.txt v(hold)
meas tran vstart find v(vbgf) at=$&before
meas tran vbefore find v(hold) at=$&before
meas tran vend find v(hold) at=$&finish
meas tran vguard find v(guard) at=$&finish
meas tran vcore find v(vbgf) at=$&finish
meas tran idd avg i(vdd) from=$&settled to=$&finish

* the hold must have charged before S2 opens
if abs(vstart) > 0.1m or abs(vbefore - vstart) > 1m
  echo "error: the hold did not charge (vbgf $&vstart, hold $&vbefore before S2 opens)"
  quit 1
end
* the core must have let VBGF go during the hold
if vcore > -1
  echo "error: VBGF is $&vcore V from the held level at the end of the hold, not at VSS"
  quit 1
end
let end_shift = (vend - vbefore) * 1e6
let hold_side_current = -idd * 1e6
let guard_offset = (vguard - vend) * 1e3
echo "end_shift_uv = $&end_shift"
echo "guard_offset_mv = $&guard_offset"
echo "hold_side_current_ua = $&hold_side_current"

* the same hold at half the step, and with trap
tran 10u $&stop 0 10u
wrdata hold_half_step.txt v(hold)
option method=trap
tran 10u $&stop 0 20u
wrdata hold_trap.txt v(hold)
.endc
.end
