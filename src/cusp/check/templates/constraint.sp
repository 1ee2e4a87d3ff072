* cusp check: constraint tables of ${cell} at ${corner}, library ${library}
* Written by `python -m cusp.check.constraint` from src/cusp/check/templates/constraint.sp
* Runs by hand: ngspice -b deck.sp   (one session: models load once, the .control block runs every probe)
* netlist: ${netlist}
* time step: a fixed 2 ps maximum step in every probe (tran 2p TSTOP 0 2p), this check's own choice
* next_state: ${next_state}; side states: levels of the other data pins (and of ${state}, stored by a
* pre-store clock pulse) in which the judged pin changes the captured value
* probes: the table value + 2 res must pass in every side state, value - 2 res must fail in one;
* a relaxed probe gives the clock-to-Q (CLK at 50% to ${out_pin} at 50%) that a capture is held to (x ${degrade})
* each probe echoes `CHK <probe> <name> = <value>`: drel (s) and qe (V) of a relaxed probe; qa, qx and qe (V)
* of a capture (qa at CLK + ${degrade} drel, qx the worst from then to the end, qe at the end); qx and qe of a
* kept Q, a clear's or a stored value's (qx the worst from the reference time to the end: the highest for a
* kept 0, the lowest for a kept 1)
.lib "${models}" ${section}
.temp ${temp}
.option noinit
${subckt}
* supplies: ${supplies_note}
${supplies}
* inputs: piecewise-linear sources, rewritten for each probe by `alter @v_NET[pwl]`
${sources}
* load on ${out_pin}: the first total_output_net_capacitance of its ${clock}->${out_pin} cell_rise table
cload ${out} 0 ${cload}
xdut ${ports} ${cell}
.control
set num_threads=1
set noaskquit
save ${out}
* clock-to-Q of each relaxed probe (s); made here, in the const plot, so `destroy all` keeps them
${relaxed}
${probes}
echo "CHK end"
.endc
.end
