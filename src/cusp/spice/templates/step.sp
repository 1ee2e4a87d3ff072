* relative time step of ${about}
* a point's time step is the relative step times its time scale, ${scale};
* from ${h0} the relative step halves until halving it moves no figure at any point by ${conv_pct}% or more;
* the coarser of that pair is kept in ${var}; conv = 0 when ${kmax} halvings did not get there
* points, input_net_transition (s): ${points_1}
* points, total_output_net_capacitance (F): ${points_2}
echo "MARK ${table}"
rusage time
compose ${tag}_p1 values ${points_1} 0
compose ${tag}_p2 values ${points_2} 0
let npt = length(${tag}_p1) - 1
let fcur = vector(npt * ${nfig})
let fprev = vector(npt * ${nfig})
let hs = ${h0}
let k = 0
let conv = 0
let dev = 1
while (k < ${kmax}) and (conv eq 0)
  let m = 0
  while m < npt
    let s = ${tag}_p1[m]
    let tf = s / ${swing}
    let c = ${tag}_p2[m]
    alter cload = $&c
    let tstep = hs * (${scale})
${body}
    destroy all
    let m = m + 1
  end
  if k > 0
    let dev = vecmax(abs(fprev / fcur - 1))
    if dev lt ${conv}
      let conv = 1
    end
  end
  let fprev = fcur
  let hs = hs / 2
  let k = k + 1
end
* the pair that converged ran at 4 hs and 2 hs
let ${var} = 4 * hs
echo "RES ${table} 0 0 rel = $&${var}"
echo "RES ${table} 0 0 conv = $&conv"
echo "RES ${table} 0 0 dev = $&dev"
echo "RES ${table} 0 0 passes = $&k"
