* table ${table}: ${about}
* ${sense}: the pin idles at ${idle_text}; ${shape_text}
* h = k vdd / ${kfull} for a whole k: the highest passing k is found between a passing kl and a failing kh.
* First width: kh = ${kfull} (the rail-high glitch) and kl = 0 (none), both run first; a rail-high pass is
* vdd with rail = 1; a glitch-free failure is bad = 1. Each later width starts from the previous width's k
* at the same load: kh = k + ${kup}, kl = kh - ${kspan}, or less by twice the last drop in k (clipped to
* [0, ${kfull}]); both ends run first, and an end that does not hold its side moves out as the span doubles
* (counted in widen), up to the full range.
* Then halvings until kh = kl + 1; the value written is kl vdd / ${kfull}.
* fail: ${fail_text}
* Monitored: ${nodes_text}
* index_1 ${var1} (s): ${index_1}
* index_2 total_output_net_capacitance (F): ${index_2}
echo "MARK ${table}"
rusage time
${open}
* a trailing pad value: ngspice cannot index a vector that holds one value
compose ${tag}_x1 values ${index_1} 0
compose ${tag}_x2 values ${index_2} 0
let ${tag}_pk = vector(length(${tag}_x2))
let ${tag}_pd = vector(length(${tag}_x2)) * 0
* every point's k, at i * (the load count) + j: the width grid's refinement reads the outer loads' from here
let ${tag}_kv = vector((length(${tag}_x1) - 1) * (length(${tag}_x2) - 1)) * 0
let i = 0
while i < length(${tag}_x1) - 1
  let j = 0
  while j < length(${tag}_x2) - 1
    let w = ${tag}_x1[i]
    let c = ${tag}_x2[j]
    alter cload = $&c
    let sc = ${scale}
    if w lt sc
      let sc = w
    end
    let tstep = ${rel} * sc
    if i eq 0
      let kh = ${kfull}
      let kl = 0
    else
      let kh = ${tag}_pk[j] + ${kup}
      if kh gt ${kfull}
        let kh = ${kfull}
      end
      let span = ${kspan}
      if 2 * ${tag}_pd[j] gt span
        let span = 2 * ${tag}_pd[j]
      end
      let kl = kh - span
      if kl lt 0
        let kl = 0
      end
    end
    let rail = 0
    let bad = 0
    let n = 0
    let widen = 0
    let runs = 0
* phase 1: kh must fail; 2: kl must pass; 3: halvings; 4: done
    let phase = 1
    while phase < 4
      let ph = phase
      if ph eq 1
        let k = kh
      end
      if ph eq 2
        let k = kl
      end
      if ph eq 3
        let k = floor((kl + kh) / 2)
      end
      let h = k * vdd / ${kfull}
${body}
      let runs = runs + 1
      if ph eq 1
        if ok
          if kh ge ${kfull}
            let rail = 1
            let kl = ${kfull}
            let phase = 4
          else
            let span = kh - kl
            let kl = kh
            let kh = kh + 2 * span
            if kh gt ${kfull}
              let kh = ${kfull}
            end
            let widen = widen + 1
          end
        else
          let phase = 2
        end
      end
      if ph eq 2
        if ok
          let phase = 3
        else
          if kl le 0
            let bad = 1
            let phase = 4
          else
            let span = kh - kl
            let kh = kl
            let kl = kl - 2 * span
            if kl lt 0
              let kl = 0
            end
            let widen = widen + 1
          end
        end
      end
      if ph eq 3
        if ok
          let kl = k
        else
          let kh = k
        end
        let n = n + 1
      end
      if phase eq 3
        if kh - kl le 1
          let phase = 4
        end
      end
      destroy all
    end
    if i gt 0
      let ${tag}_pd[j] = ${tag}_pk[j] - kl
    end
    let ${tag}_pk[j] = kl
    let ${tag}_kv[i * (length(${tag}_x2) - 1) + j] = kl
${spread}
    let value = kl * vdd / ${kfull}
    echo "RES ${table} $&i $&j value = $&value"
    echo "RES ${table} $&i $&j rail = $&rail"
    echo "RES ${table} $&i $&j bad = $&bad"
    echo "RES ${table} $&i $&j steps = $&n"
    echo "RES ${table} $&i $&j widen = $&widen"
    echo "RES ${table} $&i $&j klo = $&kl"
    echo "RES ${table} $&i $&j khi = $&kh"
    let j = j + 1
  end
  let i = i + 1
end
${close}
