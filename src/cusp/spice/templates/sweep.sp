* table ${table}: ${about}
* index_1 ${var1} (s): ${index_1}
* index_2 ${var2} (F): ${index_2}
* time step of each point: ${rel} x (${scale})
echo "MARK ${table}"
rusage time
* a trailing pad value: ngspice cannot index a vector that holds one value
compose ${tag}_x1 values ${index_1} 0
compose ${tag}_x2 values ${index_2} 0
let i = 0
while i < length(${tag}_x1) - 1
  let j = 0
  while j < length(${tag}_x2) - 1
    let s = ${tag}_x1[i]
    let tf = s / ${swing}
    let c = ${tag}_x2[j]
    alter cload = $&c
    let tstep = ${rel} * (${scale})
${body}
    destroy all
    let j = j + 1
  end
  let i = i + 1
end
