* table ${table}: refinement of the input_noise_width grid of ${about}
* After the doubling grid ${index_1} (s): the geometric midpoint w = sqrt(wa wb) of each interval [wa, wb] is
* bisected directly at the lightest and the heaviest load, lowest over the ${nstates} pin states, against the grid's
* values in table ${grid_tag} (TAG_kv: each point's lowest k, TAG_kw: the state that held it). Where linear
* interpolation between the interval's ends misses the direct value by more than ${tol_text} at either load, w
* becomes a grid width and its halves [wa, w] and [w, wb] are tested the same way, down to level ${depth}. Where
* ${spread} is above 0 (the outer loads differ), each added width is then bisected at the inner loads too.
* A probe at (w, c): h = k vdd / ${kfull} for a whole k. The state that held the lowest value at wb goes first,
* bracketed kr steps either side of its seed: the chord at the lightest load (kr ${kr}), the lightest load's value
* moved by the chords' difference at the heaviest (kr ${kr_heavy}), the lightest load's value at an inner load
* (kr ${kr_inner}); both ends first, widening by doubling where an end does not hold its side, then halvings to one
* step; a rail-high pass is k = ${kfull}. Each other state runs at the lowest k so far and, only where it fails
* there, is bisected below it from a bracket ${kdown} steps down. A glitch-free failure is bad = 1.
* fail: a monitored node crossing 50% of vdd between tg and the window's end, or not within 10% of its rail at
* the end (tz). Monitored: ${nodes_text}
* RES rows: one a probe in queue order (level 1 first, each added probe's halves appended); point (row, load
* index of ${loads} F): k, value, rail, bad, win; on load 0 also width, level, added, miss (V), runs, widen and
* chord (k); on the heaviest load chord; inner loads also runs and widen.
echo "MARK ${table}"
rusage time
compose ${tag}_w values ${index_1} 0
compose ${tag}_c values ${loads} 0
let nw = length(${tag}_w) - 1
let nc = length(${tag}_c) - 1
let ${tag}_co = vector(2)
let ${tag}_co[0] = ${tag}_c[0]
let ${tag}_co[1] = ${tag}_c[nc - 1]
let ${tag}_qa = vector(${qmax}) * 0
let ${tag}_qb = vector(${qmax}) * 0
let ${tag}_ql = vector(${qmax}) * 0
let ${tag}_qd = vector(${qmax}) * 0
let ${tag}_ka = vector(2 * ${qmax}) * 0
let ${tag}_kb = vector(2 * ${qmax}) * 0
let ${tag}_wb = vector(2 * ${qmax}) * 0
let ${tag}_pk = vector(2 * ${qmax}) * 0
let ${tag}_pw = vector(2 * ${qmax}) * 0
let ${tag}_ch = vector(2) * 0
let ${tag}_pr = vector(2) * 0
let ${tag}_pb = vector(2) * 0
let i = 0
let ix = 0
let m = 0
let win = 0
let jl = 0
let p = 0
let qn = 0
let wa = 0
let wb = 0
let w = 0
let c = 0
let ka = 0
let kb = 0
let seed = 0
let kr = 0
let first = 0
let kh = 0
let kl = 0
let k = 0
let h = 0
let kmin = 0
let kwin = 0
let t = 0
let so = 0
let ph = 0
let ph0 = 0
let busy = 0
let runs = 0
let widen = 0
let bad = 0
let searches = 0
let probes = 0
let rail = 0
let span = 0
let miss = 0
let d = 0
let sc = 0
let tstep = 0
let added = 0
let value = 0
let lev = 0
* level 1: every interval of the grid, its ends' lowest k over the states at the outer loads
while i < nw - 1
  let ${tag}_qa[i] = ${tag}_w[i]
  let ${tag}_qb[i] = ${tag}_w[i + 1]
  let ${tag}_ql[i] = 1
  let jl = 0
  while jl < 2
    let ix = i * 2 + jl
${lowest}
    let ${tag}_ka[2 * i + jl] = m
    let ix = (i + 1) * 2 + jl
${lowest}
    let ${tag}_kb[2 * i + jl] = m
    let ${tag}_wb[2 * i + jl] = win
    let jl = jl + 1
  end
  let i = i + 1
end
let qn = nw - 1
while p < qn
  let wa = ${tag}_qa[p]
  let wb = ${tag}_qb[p]
  let w = sqrt(wa * wb)
  let runs = 0
  let widen = 0
  let bad = 0
  let jl = 0
  while jl < 2
    let c = ${tag}_co[jl]
    let ka = ${tag}_ka[2 * p + jl]
    let kb = ${tag}_kb[2 * p + jl]
    let ${tag}_ch[jl] = ka + (kb - ka) * (w - wa) / (wb - wa)
    let seed = ${tag}_ch[jl]
    let kr = ${kr}
    if jl eq 1
      let seed = ${tag}_pk[2 * p] + ${tag}_ch[1] - ${tag}_ch[0]
      let kr = ${kr_heavy}
    end
    let first = ${tag}_wb[2 * p + jl]
${probe}
    let ${tag}_pk[2 * p + jl] = kmin
    let ${tag}_pw[2 * p + jl] = kwin
    let ${tag}_pb[jl] = bad
    let jl = jl + 1
  end
  let miss = abs(${tag}_pk[2 * p] - ${tag}_ch[0])
  let d = abs(${tag}_pk[2 * p + 1] - ${tag}_ch[1])
  if d gt miss
    let miss = d
  end
  let miss = miss * vdd / ${kfull}
  let added = 0
  if miss gt ${tol}
    let added = 1
  end
  let ${tag}_qd[p] = added
  let lev = ${tag}_ql[p]
  if added gt 0
    if lev lt ${depth}
      let ${tag}_qa[qn] = wa
      let ${tag}_qb[qn] = w
      let ${tag}_ql[qn] = lev + 1
      let ${tag}_qa[qn + 1] = w
      let ${tag}_qb[qn + 1] = wb
      let ${tag}_ql[qn + 1] = lev + 1
      let jl = 0
      while jl < 2
        let ${tag}_ka[2 * qn + jl] = ${tag}_ka[2 * p + jl]
        let ${tag}_kb[2 * qn + jl] = ${tag}_pk[2 * p + jl]
        let ${tag}_wb[2 * qn + jl] = ${tag}_pw[2 * p + jl]
        let ${tag}_ka[2 * qn + 2 + jl] = ${tag}_pk[2 * p + jl]
        let ${tag}_kb[2 * qn + 2 + jl] = ${tag}_kb[2 * p + jl]
        let ${tag}_wb[2 * qn + 2 + jl] = ${tag}_wb[2 * p + jl]
        let jl = jl + 1
      end
      let qn = qn + 2
    end
  end
  let jl = 0
  while jl < 2
    let ix = jl * (nc - 1)
    let k = ${tag}_pk[2 * p + jl]
    let value = k * vdd / ${kfull}
    let rail = k ge ${kfull}
    let bad = ${tag}_pb[jl]
    let win = ${tag}_pw[2 * p + jl]
    let d = ${tag}_ch[jl]
    echo "RES ${table} $&p $&ix k = $&k"
    echo "RES ${table} $&p $&ix value = $&value"
    echo "RES ${table} $&p $&ix rail = $&rail"
    echo "RES ${table} $&p $&ix bad = $&bad"
    echo "RES ${table} $&p $&ix win = $&win"
    echo "RES ${table} $&p $&ix chord = $&d"
    let jl = jl + 1
  end
  echo "RES ${table} $&p 0 width = $&w"
  echo "RES ${table} $&p 0 level = $&lev"
  echo "RES ${table} $&p 0 added = $&added"
  echo "RES ${table} $&p 0 miss = $&miss"
  echo "RES ${table} $&p 0 runs = $&runs"
  echo "RES ${table} $&p 0 widen = $&widen"
  let p = p + 1
end
* the added widths at the inner loads
if ${spread} gt 0
  let p = 0
  while p < qn
    if ${tag}_qd[p] gt 0
      let w = sqrt(${tag}_qa[p] * ${tag}_qb[p])
      let jl = 1
      while jl < nc - 1
        let c = ${tag}_c[jl]
        let seed = ${tag}_pk[2 * p]
        let kr = ${kr_inner}
        let first = ${tag}_pw[2 * p]
        let runs = 0
        let widen = 0
        let bad = 0
${probe}
        let value = kmin * vdd / ${kfull}
        let rail = kmin ge ${kfull}
        echo "RES ${table} $&p $&jl k = $&kmin"
        echo "RES ${table} $&p $&jl value = $&value"
        echo "RES ${table} $&p $&jl rail = $&rail"
        echo "RES ${table} $&p $&jl bad = $&bad"
        echo "RES ${table} $&p $&jl win = $&kwin"
        echo "RES ${table} $&p $&jl runs = $&runs"
        echo "RES ${table} $&p $&jl widen = $&widen"
        let jl = jl + 1
      end
    end
    let p = p + 1
  end
end
echo "ROWS ${table} $&qn"
