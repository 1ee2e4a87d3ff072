* table ${table}: ${about}
* ${sense}: the pin idles at ${idle_text}; a symmetric triangle of height h from that rail, full width at half
* height w (base 2 w), starting at tg. h by bisection in [0, vdd]: both ends first (the rail-high glitch, then
* none), then ${steps} halvings, resolution vdd / 2^${steps}; the highest passing height is written, and a point
* whose rail-high glitch passes is vdd with rail = 1. bad = 1: the glitch-free run already fails.
* fail: a monitored node crossing 50% of vdd between tg and the window's end, or not within 10% of its rail
* at the end (tz). Monitored: ${nodes_text}
* index_1 input_noise_width (s): ${index_1}
* index_2 total_output_net_capacitance (F): ${index_2}
echo "MARK ${table}"
rusage time
* a trailing pad value: ngspice cannot index a vector that holds one value
compose ${tag}_x1 values ${index_1} 0
compose ${tag}_x2 values ${index_2} 0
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
    let lo = 0
    let hi = vdd
    let rail = 0
    let bad = 0
    let n = 0
* phase 1: rail-high glitch; 2: no glitch; 3: bisection; 4: done
    let phase = 1
    while phase < 4
      let ph = phase
      if ph eq 1
        let h = hi
      end
      if ph eq 2
        let h = 0
      end
      if ph eq 3
        let h = (lo + hi) / 2
      end
${body}
      if ph eq 1
        if ok
          let rail = 1
          let lo = vdd
          let phase = 4
        else
          let phase = 2
        end
      end
      if ph eq 2
        if ok
          let phase = 3
        else
          let bad = 1
          let phase = 4
        end
      end
      if ph eq 3
        if ok
          let lo = h
        else
          let hi = h
        end
        let n = n + 1
        if n ge ${steps}
          let phase = 4
        end
      end
      destroy all
    end
    echo "RES ${table} $&i $&j value = $&lo"
    echo "RES ${table} $&i $&j rail = $&rail"
    echo "RES ${table} $&i $&j bad = $&bad"
    echo "RES ${table} $&i $&j steps = $&n"
    let j = j + 1
  end
  let i = i + 1
end
