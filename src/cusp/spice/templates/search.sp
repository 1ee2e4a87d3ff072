* table ${table}: ${about}
* smallest passing offset x. Each point's bracket starts at the last found value, moved by the shipped table's
* step between the two points (kit: ${kit_note}), +- ${kseed} resolution steps (the first point of a row at the row
* above's first; the first point, one after a point with no value, or one whose
* last value lies outside this point's range, at the full range lo..hi) and widens by doubling its distance from that value, up to the full range, while an end does not
* hold the limit (counted in widen). bracket = 1: the full range's low end passes; 2: its high end fails;
* 3: the bisection did not close within ${max_steps} steps. It stops at ${res_abs} s or ${res_rel} x |x|, the larger.
* index_1 ${var1} (s): ${index_1}
* index_2 ${var2} (s): ${index_2}
echo "MARK ${table}"
rusage time
* a trailing pad value: ngspice cannot index a vector that holds one value
compose ${tag}_x1 values ${index_1} 0
compose ${tag}_x2 values ${index_2} 0
* the shipped values one by one (compose would join a negative value to the one before it)
${kit}
alter cload = ${cload}
let c = ${cload}
* time step: ${rel} x (${scale})
let tstep = ${rel} * (${scale})
let seedok = 0
let seed = 0
let rowok = 0
let rowseed = 0
let seedk = 0
let rowseedk = 0
let drel = 0
let i = 0
while i < length(${tag}_x1) - 1
  let j = 0
  while j < length(${tag}_x2) - 1
    let s1 = ${tag}_x1[i]
    let s2 = ${tag}_x2[j]
    let tf1 = s1 / ${swing}
    let tf2 = s2 / ${swing}
    let lof = ${lo}
    let hif = ${hi}
    let span0 = hif - lof
    let kv = ${tag}_k[i * (length(${tag}_x2) - 1) + j]
    if j eq 0
      let seedok = rowok
      let seed = rowseed
      let seedk = rowseedk
    end
    if seedok
      let seed = seed + (kv - seedk)
    end
    let lo = lof
    let hi = hif
    if seedok
      let rs = ${res_rel} * abs(seed)
      if rs lt ${res_abs}
        let rs = ${res_abs}
      end
      let lo = seed - ${kseed} * rs
      let hi = seed + ${kseed} * rs
      if lo lt lof
        let lo = lof
      end
      if hi gt hif
        let hi = hif
      end
    end
    if (seedok eq 0) or (seed le lof) or (seed ge hif)
* no usable seed: the full range, whose middle the doubling would start from
      let lo = lof
      let hi = hif
      let seed = (lof + hif) / 2
    end
    let dl = seed - lo
    let dh = hi - seed
    let hiok = 0
    let bracket = 0
    let steps = 0
    let widen = 0
* phase 0: the relaxed probe at the full range's high end plus a margin (delay drel, ${relaxed_when_text}); 1: low end; 2: high end; 3: bisection; 4: done
    let phase = 1
    if ${relaxed_when}
      let phase = ${phase0}
    end
    while phase < 4
      let ph = phase
      if ph eq 0
        let x = ${relaxed}
      end
      if ph eq 1
        let x = lo
      end
      if ph eq 2
        let x = hi
      end
      if ph eq 3
        let x = (lo + hi) / 2
      end
${body}
      let ok = ${passes}
      if ph eq 0
${relaxed_measure}
        let phase = 1
      end
      if ph eq 1
        if ok
          if lo le lof
            let bracket = 1
            let phase = 4
          else
            let hi = lo
            let hiok = 1
            let dl = 2 * dl
            let lo = seed - dl
            if lo lt lof
              let lo = lof
            end
            let widen = widen + 1
          end
        else
          let phase = 2
          if hiok
            let phase = 3
          end
        end
      end
      if ph eq 2
        if ok
          let phase = 3
        else
          if hi ge hif
            let bracket = 2
            let phase = 4
          else
            let lo = hi
            let dh = 2 * dh
            let hi = seed + dh
            if hi gt hif
              let hi = hif
            end
            let widen = widen + 1
          end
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
    let seedok = 0
    if bracket eq 0
      let seedok = 1
      let seed = hi
      let seedk = kv
    end
    if j eq 0
      let rowok = seedok
      let rowseed = seed
      let rowseedk = seedk
    end
    echo "RES ${table} $&i $&j value = $&hi"
    echo "RES ${table} $&i $&j lo = $&lo"
    echo "RES ${table} $&i $&j bracket = $&bracket"
    echo "RES ${table} $&i $&j relaxed = $&drel"
    echo "RES ${table} $&i $&j span0 = $&span0"
    echo "RES ${table} $&i $&j steps = $&steps"
    echo "RES ${table} $&i $&j widen = $&widen"
    let j = j + 1
  end
  let i = i + 1
end
