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

* The edges kick HOLD for about a millisecond through the buffer's input pair and come back.
* What stays is judged from 1 ms after each edge, as the worst deviation from the level just
* before the step.
tran 10u 20m 0 20u
meas tran hbefore find v(hold) at=9.99m
meas tran hhigh max v(hold) from=10m to=20m
meas tran hlow min v(hold) from=10m to=20m
meas tran shigh max v(hold) from=11m to=15m
meas tran slow min v(hold) from=11m to=15m
meas tran rhigh max v(hold) from=16m to=20m
meas tran rlow min v(hold) from=16m to=20m
meas tran obefore find v(vout) at=9.99m
meas tran ohigh max v(vout) from=10m to=20m
meas tran olow min v(vout) from=10m to=20m
meas tran oshigh max v(vout) from=11m to=15m
meas tran oslow min v(vout) from=11m to=15m
meas tran vlow find v(vdd) at=9.99m
meas tran vhigh find v(vdd) at=14.99m
meas tran vstart find v(vbgf) at=2.999m
meas tran vcharged find v(hold) at=2.999m

* At 0 C the operating point falls back to a transient one, so the circuit's state is
* checked: the hold charged to VBGF, and the buffer follows it.
if abs(vstart) > 0.1m or abs(vcharged - vstart) > 1m or abs(obefore - hbefore) > 1m
  echo "error: the hold did not charge or the buffer does not follow"
  echo "(vbgf $&vstart, hold $&vcharged, vout $&obefore)"
  quit 1
end
let holdshift = max(max(abs(shigh - hbefore), abs(slow - hbefore)), max(abs(rhigh - hbefore), abs(rlow - hbefore))) * 1e6
let holdmove = max(abs(hhigh - hbefore), abs(hlow - hbefore)) * 1e6
let voutshift = max(abs(oshigh - obefore), abs(oslow - obefore)) * 1e6
let voutmove = max(abs(ohigh - obefore), abs(olow - obefore)) * 1e6
let step = vhigh - vlow
echo "supply_step_v = $&step"
echo "hold_shift_uv = $&holdshift"
echo "hold_move_uv = $&holdmove"
echo "vout_shift_uv = $&voutshift"
echo "vout_move_uv = $&voutmove"
.endc
.end
