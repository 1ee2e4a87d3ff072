* cusp check: constraint tables of ${cell} at ${corner}, library ${library}
* Written by `python -m cusp.check.constraint` from src/cusp/check/templates/constraint_latch.sp
* Runs by hand: ngspice -b deck.sp   (one session: models load once, the .control block runs every probe)
* netlist: ${netlist}
* time step: a fixed 2 ps maximum step in every probe (tran 2p TSTOP 0 2p), this check's own choice
* storage: ${storage}
* side states: ${sides}
* probes: the table value + 2 res must pass in every side state, value - 2 res must fail in one
${rules}
* each probe echoes `CHK <probe> <name> = <value>`
.lib "${models}" ${section}
.temp ${temp}
.option noinit
${subckt}
* supplies: ${supplies_note}
${supplies}
* inputs: piecewise-linear sources, rewritten for each probe by `alter @v_NET[pwl]`
${sources}
* load on ${out_pin}: the first total_output_net_capacitance of its ${load_arc} cell_rise table
cload ${out} 0 ${cload}
xdut ${ports} ${cell}
.control
set num_threads=1
set noaskquit
save ${out}
* delay of each relaxed probe (s); made here, in the const plot, so `destroy all` keeps them
${relaxed}
${probes}
echo "CHK end"
.endc
.end
