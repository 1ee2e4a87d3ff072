* ---- table ${table}: ${about}
* index_1 ${var1} (s): ${index_1}
* index_2 ${var2} (F): ${index_2}
echo "MARK ${table}"
rusage time
compose ${tag}_x1 values ${index_1}
compose ${tag}_x2 values ${index_2}
let i = 0
while i < length(${tag}_x1)
  let j = 0
  while j < length(${tag}_x2)
    let s = ${tag}_x1[i]
    let tf = s / ${swing}
    let c = ${tag}_x2[j]
    alter cload = $&c
${timeline}
    * the stop time lies on the step grid: a last step of a few femtoseconds aborts ngspice (Timestep too small)
    let tstop = tstep * (floor(tstop / tstep) + 1)
    let tz = tstop - tstep
    let tlast = tstop - tstep / 2
${stimulus}
    tran $&tstep $&tstop 0 $&tstep
    echo "TRAN ${table}"
${measures}
    destroy all
    let j = j + 1
  end
  let i = i + 1
end
