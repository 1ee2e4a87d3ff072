* table ${table}: ${about}
* smallest passing offset x by bisection; the low end must fail and the high end pass, else bracket != 0
* index_1 ${var1} (s): ${index_1}
* index_2 ${var2} (s): ${index_2}
echo "MARK ${table}"
rusage time
* a trailing pad value: ngspice cannot index a vector that holds one value
compose ${tag}_x1 values ${index_1} 0
compose ${tag}_x2 values ${index_2} 0
alter cload = ${cload}
let i = 0
while i < length(${tag}_x1) - 1
  let j = 0
  while j < length(${tag}_x2) - 1
    let s1 = ${tag}_x1[i]
    let s2 = ${tag}_x2[j]
    let tf1 = s1 / ${swing}
    let tf2 = s2 / ${swing}
    let lo = ${lo}
    let hi = ${hi}
    let span0 = hi - lo
    let drel = 0
    let x = ${relaxed}
    let bracket = 0
    let steps = 0
* phase 0: the relaxed probe (delay drel); 1: low end; 2: high end; 3: bisection; 4: done
    let phase = 0
    while phase < 4
      let ph = phase
      if ph eq 1
        let x = lo
      end
      if ph eq 2
        let x = hi
      end
      if ph eq 3
        let x = (lo + hi) / 2
      end
${timeline}
      * the stop time lies half a step off the step grid (one on it aborted ngspice 45: Timestep too small)
      let tstop = tstep * (floor(tstop / tstep) + 1.5)
      let tz = tstop - tstep
      let tlast = tstop - tstep / 2
${stimulus}
      tran $&tstep $&tstop 0 $&tstep
      echo "TRAN ${table}"
${probe}
      let ok = ${passes}
      if ph eq 0
${relaxed_measure}
        let phase = 1
      end
      if ph eq 1
        if ok
          let bracket = 1
          let phase = 4
        else
          let phase = 2
        end
      end
      if ph eq 2
        if ok
          let phase = 3
        else
          let bracket = 2
          let phase = 4
        end
      end
      if ph eq 3
        if ok
          let hi = x
        else
          let lo = x
        end
        let steps = steps + 1
        let res = ${res_rel} * abs(hi)
        if res lt ${res_abs}
          let res = ${res_abs}
        end
        if (hi - lo) le res
          let phase = 4
        end
        if steps ge ${max_steps}
          let bracket = 3
          let phase = 4
        end
      end
      destroy all
    end
    echo "RES ${table} $&i $&j value = $&hi"
    echo "RES ${table} $&i $&j lo = $&lo"
    echo "RES ${table} $&i $&j bracket = $&bracket"
    echo "RES ${table} $&i $&j relaxed = $&drel"
    echo "RES ${table} $&i $&j span0 = $&span0"
    echo "RES ${table} $&i $&j steps = $&steps"
    let j = j + 1
  end
  let i = i + 1
end
