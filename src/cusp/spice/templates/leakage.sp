* table ${table}: ${about}
* states, the kit's `when` of each in its order: ${states}
* each state: every input steps through four phases (levels from 0 s, edges at ${t1}, ${t2} and ${t3} s)
* that store the state's value and then set its levels; the state is held to ${tstop} s and the power
* drawn from every source (vvpwr and each input) is read at ${tmid} s and at the end
echo "MARK ${table}"
rusage time
* a held state settles through leakage currents of picoamperes: Gear steps grow to the hold time
* without the trapezoidal rule's ringing, and gmin is lowered so its shunts do not add to the leakage
option method=gear gmin=${gmin}
${levels}
let k = 0
while k < ${n}
  let tstep = ${tstep}
  let tstop = ${tstop}
  let tlast = tstop - tstep / 2
  let tz = tstop - tstep
${body}
  tran $&tstep $&tstop 0 ${tmax}
  echo "TRAN ${table}"
${measures}
  echo "RES ${table} $&k 0 p_end = $&p_end"
  echo "RES ${table} $&k 0 p_mid = $&p_mid"
  echo "RES ${table} $&k 0 out_end = $&out_end"
  echo "RES ${table} $&k 0 order_bad = $&order_bad"
  destroy all
  let k = k + 1
end
