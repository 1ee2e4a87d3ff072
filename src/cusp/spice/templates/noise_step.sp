* relative time step of the immunity benches, at one point of ${about}
* input_noise_width ${w} s, total_output_net_capacitance ${c} F; a run's time step is the relative step times
* the point's time scale, ${scale}, or times w where w is shorter.
* At ${h0} the limit is bisected over the full range (h = k vdd / ${kfull}; the rail-high glitch, none, then
* halvings to the highest passing k). Then the relative step halves and the limit is found again from a
* bracket of ${kseed} steps either side of the last one (widening by doubling where it does not hold it):
* when the two limits are within one step, the coarser step of that pair goes into ${var}. conv = 0 when
* ${kmax} halvings did not get there; rail = 1 when the point survives the rail-high glitch (a point at the
* rail cannot judge a step).
echo "MARK ${table}"
rusage time
let w = ${w}
let c = ${c}
alter cload = $&c
let sc = ${scale}
if w lt sc
  let sc = w
end
let hs = ${h0}
let klim = -1
let conv = 0
let rail = 0
let bad = 0
let p = 0
while (p le ${kmax}) and (conv eq 0) and (rail eq 0) and (bad eq 0)
  let tstep = hs * sc
  if p eq 0
    let kh = ${kfull}
    let kl = 0
  else
    let kh = klim + ${kseed}
    if kh gt ${kfull}
      let kh = ${kfull}
    end
    let kl = klim - ${kseed}
    if kl lt 0
      let kl = 0
    end
  end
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
    if ph eq 1
      if ok
        if kh ge ${kfull}
          let rail = 1
          let phase = 4
        else
          let span = kh - kl
          let kl = kh
          let kh = kh + 2 * span
          if kh gt ${kfull}
            let kh = ${kfull}
          end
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
        end
      end
    end
    if ph eq 3
      if ok
        let kl = k
      else
        let kh = k
      end
    end
    if phase eq 3
      if kh - kl le 1
        let phase = 4
      end
    end
    destroy all
  end
  echo "NOTE ${table} relative step $&hs: limit k = $&kl"
  if p gt 0
    if abs(kl - klim) le 1
      let conv = 1
    end
  end
  let klim = kl
  if conv eq 0
    let hs = hs / 2
    let p = p + 1
  end
end
* the pair that agreed ran at 2 hs and hs
let ${var} = 2 * hs
echo "RES ${table} 0 0 rel = $&${var}"
echo "RES ${table} 0 0 conv = $&conv"
echo "RES ${table} 0 0 rail = $&rail"
echo "RES ${table} 0 0 bad = $&bad"
echo "RES ${table} 0 0 passes = $&p"
echo "RES ${table} 0 0 klim = $&klim"
