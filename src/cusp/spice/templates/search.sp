* table ${table}: ${about}
* smallest passing offset x, largest over the ${nstates} side states ${states_text}.
* Winner first: at each point one state is searched, the one that held the largest value at the previous point of
* the row (at a row's first point, the row above's first point's; at the first point, state 0). Its bracket starts
* at the last value found, moved by the shipped table's step between the two points (kit: ${kit_note}),
* +- ${kseed} resolution steps (the first point of a row at the row above's first; the first point, one after a point
* with no value, or one whose last value lies outside this point's range, at the full range lo..hi) and widens by
* doubling its distance from that value, up to the full range, while an end does not hold the limit (counted in
* widen). Each other state then runs once at the largest value so far: where it passes there it cannot raise the
* table (probes); where it fails it is searched above it, from ${kseed} resolution steps up, widening by doubling up
* to the full range, and holds the new largest (win). A state searched while no state has a value yet starts as the
* first one does. A state whose full range's low end passes has no limit there (nolimit)${slew_text}.
* bracket = 2: a state's full range's high end fails; 3: a bisection did not close within ${max_steps} steps (errstate:
* that state). A bisection stops at ${res_abs} s or ${res_rel} x |x|, the larger. relaxed: the smallest relaxed delay
* of the states that take one (${relaxed_when_text}, each state its own, at the full range's high end plus a margin).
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
* each state's relaxed delay, kept for the row
let ${tag}_dr = vector(${nstates} + 1) * 0
let seedok = 0
let seed = 0
let rowok = 0
let rowseed = 0
let seedk = 0
let rowseedk = 0
let rowwin = 0
let pwin = 0
let drel = 0
let drmin = 0
let first = 0
let so = 0
let t = 0
let have = 0
let xmax = 0
let win = 0
let perr = 0
let errstate = 0
let slew = 0
let nolimit = 0
let steps = 0
let widen = 0
let searches = 0
let probes = 0
let sbr = 0
let nextph = 0
let phase = 0
let ph = 0
let x = 0
let ok = 0
let lo = 0
let hi = 0
let dl = 0
let dh = 0
let hiok = 0
let rs = 0
let plo = 0
let phi = 0
let pseed = 0
let sst = 0
let res = 0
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
      let first = rowwin
    else
      let first = pwin
    end
    if seedok
      let seed = seed + (kv - seedk)
    end
    let plo = lof
    let phi = hif
    if seedok
      let rs = ${res_rel} * abs(seed)
      if rs lt ${res_abs}
        let rs = ${res_abs}
      end
      let plo = seed - ${kseed} * rs
      let phi = seed + ${kseed} * rs
      if plo lt lof
        let plo = lof
      end
      if phi gt hif
        let phi = hif
      end
    end
    let pseed = seed
    if (seedok eq 0) or (seed le lof) or (seed ge hif)
* no usable seed: the full range, whose middle the doubling would start from
      let plo = lof
      let phi = hif
      let pseed = (lof + hif) / 2
    end
    let have = 0
    let xmax = 0
    let win = first
    let perr = 0
    let errstate = 0
    let slew = 0
    let nolimit = 0
    let steps = 0
    let widen = 0
    let searches = 0
    let probes = 0
    let t = 0
    while t < ${nstates}
      let so = first + t
      if so ge ${nstates}
        let so = so - ${nstates}
      end
      let sbr = 0
      let sst = 0
      if have
* phase 5: the single run at the largest value so far
        let nextph = 5
      else
        let searches = searches + 1
        let seed = pseed
        let lo = plo
        let hi = phi
        let dl = seed - lo
        let dh = hi - seed
        let hiok = 0
        let nextph = 1
      end
* phase 0: the state's relaxed probe; 1: low end; 2: high end; 3: bisection; 5: one run at xmax; 4: done
      let phase = nextph
${relaxed_start}
      while phase ne 4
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
        if ph eq 5
          let x = xmax
        end
${relaxed_x}
        let drel = ${tag}_dr[so]
${body}
        if ph eq 0
${relaxed_measure}
          let phase = nextph
        end
        if ph eq 5
          if ok
            let probes = probes + 1
            let sbr = -1
            let phase = 4
          else
            let searches = searches + 1
            if xmax ge hif
              let sbr = 2
              let phase = 4
            else
              let rs = ${res_rel} * abs(xmax)
              if rs lt ${res_abs}
                let rs = ${res_abs}
              end
              let seed = xmax
              let lo = xmax
              let dh = ${kseed} * rs
              let hi = xmax + dh
              if hi gt hif
                let hi = hif
              end
              let phase = 2
            end
          end
        end
        if ph eq 1
          if ok
            if lo le lof
              let sbr = 1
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
              let sbr = 2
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
          let sst = sst + 1
          let res = ${res_rel} * abs(hi)
          if res lt ${res_abs}
            let res = ${res_abs}
          end
          if (hi - lo) le res
            let phase = 4
          end
          if sst ge ${max_steps}
            let sbr = 3
            let phase = 4
          end
        end
        destroy all
      end
      if sbr eq 0
        if (have eq 0) or (hi gt xmax)
          let xmax = hi
          let win = so
          let have = 1
          let slew = 0
        end
      end
      if sbr eq 1
        if ${slew_ok}
          if (have eq 0) or (lof gt xmax)
            let xmax = lof
            let win = so
            let have = 1
            let slew = 1
          end
        else
          let nolimit = nolimit + 1
        end
      end
      let t = t + 1
      if sbr ge 2
        let perr = sbr
        let errstate = so
        let t = ${nstates}
      end
    end
${relaxed_min}
    let seedok = 0
    if have and (slew eq 0) and (perr eq 0)
      let seedok = 1
      let seed = xmax
      let seedk = kv
    end
    let pwin = win
    if j eq 0
      let rowok = seedok
      let rowseed = seed
      let rowseedk = seedk
      let rowwin = win
    end
    echo "RES ${table} $&i $&j value = $&xmax"
    echo "RES ${table} $&i $&j have = $&have"
    echo "RES ${table} $&i $&j win = $&win"
    echo "RES ${table} $&i $&j bracket = $&perr"
    echo "RES ${table} $&i $&j errstate = $&errstate"
    echo "RES ${table} $&i $&j slew = $&slew"
    echo "RES ${table} $&i $&j nolimit = $&nolimit"
    echo "RES ${table} $&i $&j relaxed = $&drmin"
    echo "RES ${table} $&i $&j span0 = $&span0"
    echo "RES ${table} $&i $&j steps = $&steps"
    echo "RES ${table} $&i $&j widen = $&widen"
    echo "RES ${table} $&i $&j searches = $&searches"
    echo "RES ${table} $&i $&j probes = $&probes"
    let j = j + 1
  end
  let i = i + 1
end
