* table ${table}: pin capacitance of ${pin}, charge over swing from its source current, ${about}
* the pin ramps away from its idle level over [ta, tb] (first) and back over [tb, tstop] (second)
echo "MARK ${table}"
rusage time
alter cload = ${cload}
let s = ${slew}
let tf = s / ${swing}
${timeline}
* the stop time lies half a step off the step grid (one on it aborted ngspice 45: Timestep too small)
let tstop = tstep * (floor(tstop / tstep) + 1.5)
let tz = tstop - tstep
let tlast = tstop - tstep / 2
${stimulus}
tran $&tstep $&tstop 0 $&tstep
echo "TRAN ${table}"
meas tran q_first integ i(v_${net}) from=$&ta to=$&tb
meas tran q_second integ i(v_${net}) from=$&tb to=$&tz
meas tran out_max max v(${out}) from=$&ta to=$&tz
meas tran out_min min v(${out}) from=$&ta to=$&tz
let c_first = abs(q_first) / vdd
let c_second = abs(q_second) / vdd
echo "RES ${table} 0 0 c_first = $&c_first"
echo "RES ${table} 0 0 c_second = $&c_second"
echo "RES ${table} 0 0 out_max = $&out_max"
echo "RES ${table} 0 0 out_min = $&out_min"
echo "RES ${table} 0 0 order_bad = $&order_bad"
destroy all
