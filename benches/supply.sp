* supply: HOLD and VOUT across a 0.3 V step of the cell supply during a hold

* Ground at the held level, as in the droop bench.
.include $ROOT/benches/lithe/hold_circuit.sp

* The step stays inside 2.7 to 3.6 V: down from 3.0 V and above, up from 2.7 V.
.param vstep = {vdd - 0.3 >= 2.7 - 1e-6 ? -0.3 : 0.3}

Vdd vdd vss pwl(0 {vdd} 10m {vdd} 10.01m {vdd + vstep} 15m {vdd + vstep} 15.01m {vdd})

.options reltol=1e-5 vntol=1e-9

.control
set num_threads=1
save v(hold) v(vout) v(vdd) v(vbgf)

* The edges kick HOLD by about 60 uV and VOUT by up to 0.9 mV through the buffer's input pair,
* and VOUT is back within 10 uV in under 100 us. What stays is judged from 1 ms after each edge,
* as the worst deviation from the level just before the step.
tran 10u 20m 0 20u
meas tran hold_before find v(hold) at=9.99m
meas tran hold_high max v(hold) from=10m to=20m
meas tran hold_low min v(hold) from=10m to=20m
meas tran stepped_high max v(hold) from=11m to=15m
meas tran stepped_low min v(hold) from=11m to=15m
meas tran restored_high max v(hold) from=16m to=20m
meas tran restored_low min v(hold) from=16m to=20m
meas tran vout_before find v(vout) at=9.99m
meas tran vout_high max v(vout) from=10m to=20m
meas tran vout_low min v(vout) from=10m to=20m
meas tran vout_stepped_high max v(vout) from=11m to=15m
meas tran vout_stepped_low min v(vout) from=11m to=15m
meas tran supply_before find v(vdd) at=9.99m
meas tran supply_stepped find v(vdd) at=14.99m
meas tran vbgf_start find v(vbgf) at=2.999m
meas tran hold_charged find v(hold) at=2.999m

* At 0 C the operating point falls back to a transient one, so the circuit's state is
* checked: the hold charged to VBGF, and the buffer follows it.
if abs(vbgf_start) > 0.1m or abs(hold_charged - vbgf_start) > 1m or abs(vout_before - hold_before) > 1m
  echo "error: the hold did not charge or the buffer does not follow"
  echo "(vbgf $&vbgf_start, hold $&hold_charged, vout $&vout_before)"
  quit 1
end
let hold_shift = max(max(abs(stepped_high - hold_before), abs(stepped_low - hold_before)), max(abs(restored_high - hold_before), abs(restored_low - hold_before))) * 1e6
let hold_move = max(abs(hold_high - hold_before), abs(hold_low - hold_before)) * 1e6
let vout_shift = max(abs(vout_stepped_high - vout_before), abs(vout_stepped_low - vout_before)) * 1e6
let vout_move = max(abs(vout_high - vout_before), abs(vout_low - vout_before)) * 1e6
let supply_step = supply_stepped - supply_before
echo "supply_step_v = $&supply_step"
echo "hold_shift_uv = $&hold_shift"
echo "hold_move_uv = $&hold_move"
echo "vout_shift_uv = $&vout_shift"
echo "vout_move_uv = $&vout_move"
.endc
.end
