* droop: 32 ms hold of the guarded hold core at the corner, fed from the core's output impedance

* The bench's ground is the held level: VSS sits at -1.2 V and the core's source at 0 V, so
* HOLD floats near 0 V. At 1.2 V the solver's tolerances and the resolution of the node
* voltage leave charge errors of up to 130 uV over 32 ms on a floating 40 pF node.

.include $ROOT/benches/lithe/hold_circuit.sp

Vdd vdd vss {vdd}

.options reltol=1e-5 vntol=1e-9

.control
set num_threads=1
save v(hold) v(vbgf) v(guard) i(vdd)

* Droop and pedestal are the worst deviation of HOLD from its level before S2 opens, over
* the whole hold and over the 2 ms that take in S2, S1 and G, so a pedestal and a leakage of
* opposite signs cannot cancel.
let holdtime = 32m
let opens = 3m
let before = opens - 1u
let settled = opens + 2m
let finish = opens + holdtime
let stop = finish + 0.2m

* gear at 20 us, the figure
tran 10u $&stop 0 20u
meas tran vstart find v(vbgf) at=$&before
meas tran vbefore find v(hold) at=$&before
meas tran hmax max v(hold) from=$&opens to=$&finish
meas tran hmin min v(hold) from=$&opens to=$&finish
meas tran pmax max v(hold) from=$&opens to=$&settled
meas tran pmin min v(hold) from=$&opens to=$&settled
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
let droop = max(abs(hmax - vbefore), abs(hmin - vbefore)) * 1e6
let pedestal = max(abs(pmax - vbefore), abs(pmin - vbefore)) * 1e6
let endshift = (vend - vbefore) * 1e6
let iddua = -idd * 1e6
let goff = (vguard - vend) * 1e3
echo "droop_uv = $&droop"
echo "pedestal_uv = $&pedestal"
echo "end_shift_uv = $&endshift"
echo "guard_offset_mv = $&goff"
echo "hold_side_current_ua = $&iddua"
set droop = "$&droop"

* the same hold at half the step, and with trap
tran 10u $&stop 0 10u
meas tran hbefore find v(hold) at=$&before
meas tran hhigh max v(hold) from=$&opens to=$&finish
meas tran hlow min v(hold) from=$&opens to=$&finish
let halfshift = abs(max(abs(hhigh - hbefore), abs(hlow - hbefore)) * 1e6 - $droop)
echo "droop_half_step_shift_uv = $&halfshift"
option method=trap
tran 10u $&stop 0 20u
meas tran tbefore find v(hold) at=$&before
meas tran thigh max v(hold) from=$&opens to=$&finish
meas tran tlow min v(hold) from=$&opens to=$&finish
let trapshift = abs(max(abs(thigh - tbefore), abs(tlow - tbefore)) * 1e6 - $droop)
echo "droop_trap_shift_uv = $&trapshift"
.endc
.end
