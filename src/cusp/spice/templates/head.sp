* cusp-glitch characterisation deck: ${cell} at ${corner}
* Written by `cusp char` from src/cusp/spice/templates (head, step, sweep, search, tail).
* Runs by hand: ngspice -b deck.sp   (one session: models load once, the .control block walks every point)
.lib "${models}" ${section}
.temp ${temp}
.option noinit
${subckt}
* supplies: VPWR and VPB at vdd, VGND and VNB at 0
vvpwr vpwr 0 ${vdd}
vvgnd vgnd 0 0
* inputs: piecewise-linear sources, rewritten for each point by `alter @v..[pwl]`
${sources}
* output load: total_output_net_capacitance, rewritten for each point by `alter`
cload ${out} 0 1e-15
xdut ${ports} ${cell}
.control
set num_threads=1
set noaskquit
save ${saves}
let vdd = ${vdd}
