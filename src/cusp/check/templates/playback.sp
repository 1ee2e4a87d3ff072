* cusp check: noise immunity playback of ${cell}, ${table}, at ${corner}, library ${library}
* Written by `python -m cusp.check.playback` from src/cusp/check/templates/playback.sp
* Runs by hand: ngspice -b deck.sp   (one session a table: models load once, the .control block walks its points)
* netlist: ${netlist}
* time step: each point's fixed maximum step, min(${step_max}, max(${step_min}, w / ${per_width})), in every run of
* it (tran STEP TSTOP 0 STEP), this check's own choice
* glitch: a symmetric triangle on the noisy pin from its idle rail, height h, full width at half height w
* (base 2 w); noise_immunity_low: the pin idles at VGND and the glitch bumps up; noise_immunity_high: the
* pin idles at VPWR and the glitch dips down. It starts at tg, 3.0 ns + 3 R C after time 0 (R the cell
* file's window_kohm, C the load), 2.0 ns after the set-up's last move; the window ends 0.5 ns + 3 R C after
* the glitch's end.
* settled: a judged node more than ${settled_low} V from both rails at tg is counted in unsettled, and a point
* with unsettled above 0 is an error, not a value
* fail: ${out_pin} or a stored node crossing 50% of ${vdd} V between tg and the window's end, or not within
* 10% of the rail it started at (its side of 50% at tg) at the window's end; monitored: ${nodes_note}
${set_up}
* height: k * ${vdd} V / ${kfull} for whole k, searched winner first over the point's states. The first state (the
* char run's winning state at the table's grid point nearest the point, from its noise CSV; without one, state
* 0) is bisected alone from a bracket ${seed_steps} steps either side of the table's own k at the point: both ends
* run first, an end that does not hold its side moves out by twice the bracket's span (k = ${kfull} passing is
* the rail; k = 0 failing is bad = 1), then halvings to one step. Each other state then runs once at the lowest
* passing k so far: passing, it cannot lower it; failing, it is bisected below that k from ${seed_steps} steps
* under it (moving out the same way) and its k is the new lowest. The table's value decides where each search
* starts, never the k it finds. The lowest k over the states is echoed; rail when it is ${kfull}.
* each point echoes `CHK <point> <name> = <value>`: height (V, k * ${vdd} / ${kfull}), k, rail (1: ${vdd} V passes
* in every state), bad (1: no glitch already fails), state (the state holding the lowest; with bad, the one
* that failed at k = 0), first (the state searched first; states by their number in the point's comment), runs
* (transients), probes (other states that passed their one run), searches (states bisected), widen
* (bracket ends moved out)
.lib "${models}" ${section}
.temp ${temp}
.option noinit
${subckt}
* supplies: ${supplies_note}
${supplies}
* inputs: the set-up wave of each state (v_PIN, rewritten by `alter @v_PIN[pwl]`) in series with the glitch
* (v_glitch_PIN, rewritten for each height)
${sources}
* load on ${out_pin}: rewritten for each point by `alter cload`
cload ${out} 0 1e-15
xdut ${ports} ${cell}
.control
set num_threads=1
set noaskquit
save ${saved}
* made here, in the const plot, so `destroy all` keeps them
let vdd = ${vdd}
let half = ${half}
let near_low = ${near_low}
let near_high = ${near_high}
let settled_low = ${settled_low}
let settled_high = ${settled_high}
${vectors}
${points}
echo "CHK end"
.endc
.end
