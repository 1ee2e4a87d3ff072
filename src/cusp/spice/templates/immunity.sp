* table ${table}: ${about}
* ${sense}: the pin idles at ${idle_text}; ${shape_text}
* h = k vdd / ${kfull} for a whole k; the value written is the highest passing k, lowest over the ${nstates} pin states
* ${states_text}.
* Winner first: at each point one state is bisected, the one that held the lowest value at the previous width at the
* same load (at the first width, at the previous load; at the first point, state 0). First width: kh = ${kfull} (the
* rail-high glitch) and kl = 0 (none), both run first; a rail-high pass is k = ${kfull}; a glitch-free failure is
* bad = 1. Each later width starts from the previous width's lowest k at the same load: kh = k + ${kup},
* kl = kh - ${kspan}, or less by twice the last drop in k (clipped to [0, ${kfull}]); both ends run first, and an end
* that does not hold its side moves out as the span doubles (counted in widen), up to the full range; then halvings to
* one step. Each other state then runs once at the lowest k so far and, only where it fails there, is bisected below
* it from a bracket ${kdown} steps down (widening by doubling) and holds the new lowest (win). searches: the states
* bisected at the point; probes: those run once that passed.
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
let ${tag}_pw = vector(length(${tag}_x2)) * 0
* every point's lowest k and its state, at i * (the load count) + j: the width grid's refinement reads the outer loads'
let ${tag}_kv = vector((length(${tag}_x1) - 1) * (length(${tag}_x2) - 1)) * 0
let ${tag}_kw = vector((length(${tag}_x1) - 1) * (length(${tag}_x2) - 1)) * 0
let i = 0
while i < length(${tag}_x1) - 1
  let j = 0
  while j < length(${tag}_x2) - 1
    let w = ${tag}_x1[i]
    let c = ${tag}_x2[j]
    if i eq 0
      let kh = ${kfull}
      let kl = 0
      let first = 0
      if j gt 0
        let first = ${tag}_pw[j - 1]
      end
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
      let first = ${tag}_pw[j]
    end
    let runs = 0
    let widen = 0
    let bad = 0
    let searches = 0
    let probes = 0
${probe}
    if i gt 0
      let ${tag}_pd[j] = ${tag}_pk[j] - kmin
    end
    let ${tag}_pk[j] = kmin
    let ${tag}_pw[j] = kwin
    let ${tag}_kv[i * (length(${tag}_x2) - 1) + j] = kmin
    let ${tag}_kw[i * (length(${tag}_x2) - 1) + j] = kwin
${spread}
    let value = kmin * vdd / ${kfull}
    let rail = kmin ge ${kfull}
    echo "RES ${table} $&i $&j k = $&kmin"
    echo "RES ${table} $&i $&j value = $&value"
    echo "RES ${table} $&i $&j rail = $&rail"
    echo "RES ${table} $&i $&j bad = $&bad"
    echo "RES ${table} $&i $&j win = $&kwin"
    echo "RES ${table} $&i $&j runs = $&runs"
    echo "RES ${table} $&i $&j widen = $&widen"
    echo "RES ${table} $&i $&j searches = $&searches"
    echo "RES ${table} $&i $&j probes = $&probes"
    let j = j + 1
  end
  let i = i + 1
end
${close}
