# cusp-glitch

A Python Liberty toolkit and ngspice characteriser for the sky130_fd_sc_hd sequential cells
(dfxtp_4, dfrtp_1, sdfxtp_2, edfxtp_1, dlxtn_1, dlclkp_2), for a sign-off engineer who distrusts the
noise side of the shipped tables.

## Set-up

    make char     # the main job: cells.txt characterised on both netlists into out/, then lib/ and reports/
    make test     # the tests, as CI runs them (`bash .ci/run` installs what is missing, then calls it)

`make char` needs ngspice 45, the sky130A kit under `$PDK_ROOT` (the combined device models, the cells'
SPICE, the shipped Liberty and the LEF), python3 with venv (the Makefile makes .venv and installs the
package into it), `signoff` (its measuring runs give the kit medians that decide which cells each written
library holds) and the committed extracted netlists in lib/netlists; `JOBS=N` sets the cells at once
(default 2). Time, for the libraries now in lib/: `cusp char cells.txt --netlist plain -j 6` and `--netlist
extracted -j 6`, started together from an empty out/ under `taskset -c 1-7` (2026-12-25 09:23 UTC), took 4417 s
wall plain (9035.8 CPU-s in ngspice analyses) and 3990 s extracted (8213.4 CPU-s), sdfxtp_2's session the
longest; those results, reused by `make run-extracted` and `make run-plain` (NOISE_GATE=record, 10:29 to 10:44
UTC), gave the measuring runs 15 and 13 s, the playback of every noise table 271 and 253 s, and lib/. Before winner first (a
clone of commit b32ca95, 6 of 8 cores, 01:01 to 01:57 UTC) cusp char took 1538 and 1344 s and the whole of make
char 3311 s. With the default JOBS=2 it was not timed.

`make test` needs all of that and Magic 8.3, OpenSTA (`sta`), Yosys, GNU time and patch; `.ci/run`
installs python3-venv, make, time and patch with apt where they are missing and stops when ngspice,
magic, sta, yosys, signoff or the kit is missing. Time: 1963 s wall on 2 cores (`make test` in
`taskset -c 0,1 bash .ci/run` on a clean clone of commit 4e3ed6c with an empty HOME, 2026-12-24 04:51 UTC;
each step prints its own time).

## State

Built: the Liberty layer (`cusp.liberty`: lark grammar with `file:line:col` errors, lossless values,
canonical writer, units and conversion with the ccsn values of the ccsnoise corners, subset, merge with
library `default_*` values written onto the cells and pins that inherit them, table lookup, a comparer
on exact decimals) and its commands `cusp read`, `subset`, `merge` and `scale`. The reader feeds lark's
LALR parser from its own lexer (`cusp.liberty.lex`: one regex match a token, giving the tokens and
errors of lark's contextual lexer) and builds the tree in the parser's reductions; it read the tt corner
in 1.40 to 1.45 CPU-s against liberty-parser's 5.20 to 5.62 (ratio 0.25 to 0.28; `tests/bench_read.py`,
three runs, 2026-12-23). Built too: the round trip of the 18 shipped sky130_fd_sc_hd corners and OpenSTA
arrivals with three of them and their copies; `cusp extract` and `cusp char` with `cusp select` for
the four flip-flops dfxtp_4, dfrtp_1, sdfxtp_2 and edfxtp_1, the latch dlxtn_1 and the clock gate
dlclkp_2 at tt_025C_1v80: CLK->Q (rising_edge), RESET_B->Q (clear), D->Q (combinational) and GATE_N->Q
(falling_edge) of dlxtn_1, and CLK->GCLK (combinational) of dlclkp_2 delay and transition tables,
setup_rising and hold_rising of every data pin (D, SCD, SCE, DE; dlxtn_1's D to GATE_N's closing edge;
dlclkp_2's GATE), recovery, removal and min_pulse_width tables (GATE_N and dlclkp_2's CLK high and low),
each in every side state its cell file allows, with the latch's and the clock gate's own pass rules,
pin capacitance, leakage power (cell_leakage_power and one leakage_power group a state of the kit's cell),
area, pg_pins, the ff group with its next_state, nextstate_type and sdfxtp_2's
test_cell, dlxtn_1's latch group, dlclkp_2's clock_gating_integrated_cell with its statetable, internal
pin M0, GCLK's state_function and the clock_gate_* pin attributes, on the plain and the extracted netlist;
OpenSTA's clock-gating check at dlclkp_2's GATE on a small design, compared with the written tables;
Yosys's mapping of an 8-bit shift register with an enable onto edfxtp_1 with the extracted libraries, and
OpenSTA's register-to-register report of it with lib/extracted; the written libraries merged into the kit's
tt file in place of the kit's own cells (`cusp subset -x`, the shipped header's library level in every written
header, measured leakage in every written cell) and OpenSTA timing a design with the merged file and with the
shipped one (Using the cells in a design); noise_immunity_low and _high of CLK, every data pin (D, SCD,
SCE, DE) and RESET_B of the four flip-flops dfxtp_4, dfrtp_1, sdfxtp_2 and edfxtp_1, lowest over every side
state next_state allows, on a width grid refined where the limit bends, with the own playback check of every
width interval of every table in make char and of a fixed selection of lib/ in CI; four planted faults (two
noise, one merge, dfxtp_4's clock inverter); the noise tables of dlxtn_1 (GATE_N, and D with the latch closed
and open) and dlclkp_2 (CLK with GATE low, and GATE across CLK's rising edge), and the propagated noise of
dlxtn_1's D->Q with the latch open (measured; left out of the written library, its playback misses). Not built
yet: propagated noise on the other pins and everything else in `signoff/pending`.

## Liberty commands

    cusp read LIB [--dump cells|pins|arcs|tables|header] [--cell NAME]
    cusp subset LIB -c dfxtp_4,dfrtp_1 [-o OUT]
    cusp subset LIB -x dfxtp_4,dfrtp_1 [-o OUT]
    cusp merge A.lib B.lib [MORE.lib ...] [-o OUT]
    cusp scale LIB [--cap-unit 1ff] [--time-unit 1ps] [--voltage-unit 1mV] [--resistance-unit 1ohm]
               [--current-unit 1uA] [--leakage-power-unit 1pW] [-o OUT]

`cusp read` parses with the project's own lark grammar and prints `library NAME cells=N templates=M`.
With `--dump` it prints one line an item: the kind (cell, pin, pg_pin, arc, table; for the header:
library, unit, threshold, voltage_map, operating_conditions, template), the path
(`CELL/PIN/timing#2/cell_rise`), then key=value words, values as the file writes them and `-` for an
absent attribute (no Liberty default is filled in). `--cell` narrows to one cell, by short or full name.
`subset -c` keeps the named cells and `subset -x` every cell but the named ones (short or full names,
comma-separated, repeatable), either way with the library header and only the templates the kept cells use;
an unknown name is refused with the five nearest cells, and `-c` with `-x`, neither, or `-x` of every cell is
an error (exit 2, nothing written). `merge` keeps the first file's header and
units and converts the others into them; it refuses a difference in thresholds,
slew_derate_from_library, delay_model, nom_*, operating_conditions, any other library-level attribute
(driver_model, the *_mode attributes, bus_naming_style, simulation, ...; comment, date, revision and version
excepted, the first file's kept), a same-named template's variables or indices, or a cell present in two files
with other content, naming the attribute, both values and both files; a `default_*` that differs is written
onto the cells and pins that inherit it where it can be, and refused where it cannot (default_arc_mode,
default_wire_load and the like, or a default one file lacks). `scale` converts
every value of each changed dimension (pin capacitances, rise/fall_capacitance, max_capacitance, every
capacitance index and table; every delay, transition, constraint and index, input_noise_width included;
the ccsn stages' miller_cap, dc_current and vectors) and rewrites the unit attribute; a number whose
dimension the unit map does not know is refused (a `clk_width` of the ss corners is taken as a plain
number: its value, 4e-08, reads as seconds, not as the library's ns). `subset` and `scale` write to
standard output without `-o`. Every command converts and renders the whole library before it writes its
first byte, to a temporary file renamed on success or in one write to standard output; an error exits 2
with one line, `cusp COMMAND: error: ...`, leaves an existing output file as it was and writes nothing
to standard output. `python -m cusp.liberty.compare A.lib B.lib` compares two files item by item on
exact decimals (exit 1 on a difference). In the typed commands, `lib/hd_tt.lib` stands for the kit's
`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`, which is read where
it lies and is not kept in the repository. tests/probe_scale_corners.py (not part of CI: 470 CPU-s)
scales all 18 shipped hd corners to 1ff, 1ps, 1mV, 1ohm, 1uA and 1pW and back; its run of 2026-12-23 07:45 UTC
refused none, and every round trip was equal on exact decimals.

## Round trip and arrivals

`make roundtrip` (part of `make test`): `python -m cusp.check.roundtrip FILE... -o DIR [-j N] [--report
FILE.md]` reads each of the 18 shipped sky130_fd_sc_hd corners (the two ccsnoise files included), writes
it to DIR/<same name>, re-reads the copy and compares the two trees with cusp.liberty.compare on exact
decimals (every group, attribute and table value, in file order; comments are not compared), one spawned
child process a file, as many at once as there are cores. It prints one line a file (size, CPU-s of
read, write, re-read and compare, wall s, peak RSS, numbers and attributes compared, the verdict with
the first differences) and exits 0 only when every file is identical, 1 when any differs, 2 for a
missing or unreadable file, a child that crashed or was killed, or a bad argument. reports/roundtrip.md
is the committed run (`make roundtrip ROUNDTRIP_REPORT=reports/roundtrip.md` rewrites it).

`make arrivals` (part of `make test`, after the round trip): `python -m cusp.check.arrivals --copy
build/roundtrip --corner tt_025C_1v80 --corner ss_n40C_1v60 --corner ff_n40C_1v95` times
tests/cases/sta/arrivals.v (dfxtp_4, dfrtp_1 with a reset input, sdfxtp_2, edfxtp_1 on a dlclkp_2 gated
clock, dlxtn_1; input-to-register, register-to-register and register-to-output paths; constraints in
tests/cases/sta/arrivals.sdc) with OpenSTA, once with each shipped file and once with its copy.
tests/sta/arrivals.tcl also runs by hand: `LIBERTY=FILE sta -no_init -no_splash -exit
tests/sta/arrivals.tcl`. Each endpoint's arrival, required time and slack, setup and hold, must be equal
in every printed digit (1 fs); the endpoints are counted from the netlist (12), not from sta's output.
It fails on a missing sta or file, a non-zero exit, an unparsed line, an endpoint missing or extra on
either side, a warning or error line that only one file gives, or any differing figure.

`make ci-clock-gating` (part of `make test`): `python -m cusp.check.clock_gating LIB [--report FILE.md]` times
tests/cases/sta/clock_gate.v (a dfxtp_4 registers the enable into dlclkp_2's GATE; GCLK clocks a second
dfxtp_4; constraints in tests/cases/sta/clock_gate.sdc) with OpenSTA and lib/extracted
(tests/sta/clock_gate.tcl, which also runs by hand: `LIBERTY=FILE sta -no_init -no_splash -exit
tests/sta/clock_gate.tcl`). sta names u_cg/GATE a clock gating-check end-point and times it from the cell's
setup_rising and hold_rising tables; the check reads the setup and the hold report and passes only when
sta's library setup and hold times equal the written GATE tables looked up with cusp.liberty.interp at the
clock and data slews sta prints (rise_constraint for a rising data edge, fall_constraint for a falling
one), within 1 fs or what sta's printed digits leave open. It fails on a missing sta or file, a warning or
error line, an unparsed line, a missing section, a library without dlclkp_2 or its GATE tables, and an
unconstrained path.

`make ci-mapping` (part of `make test`): `python -m cusp.check.mapping LIB [LIB ...] [--sta LIB] -o DIR`
maps tests/cases/shift8_en.v (an 8-bit shift register with an enable: one clock, an enable, a serial input,
eight outputs) with each written library by tests/yosys/map_shift8_en.tcl (`read_liberty -lib` of the
written library, `synth`, `dfflibmap -liberty` with it, `abc -liberty` with the kit's tt file for any logic
left, `stat`; it also runs by hand, see its first lines). A library passes only when `stat` and the written
netlist hold exactly eight edfxtp_1, no Yosys flop, latch or other internal cell (`$_DFF*`, `$_DFFE*`, ...)
and no other flip-flop or latch, and Yosys printed no warning while reading the library. It fails with its
reason on a library without edfxtp_1 (a library cut to dfxtp_4 by `cusp subset` maps the enable to eight
mux2_1 before eight dfxtp_4), a garbled library, a missing yosys, a `stat` line it cannot parse and a
time-out. With `--sta LIB`, OpenSTA reads the netlist mapped with that library (tests/sta/shift8_en.tcl,
tests/cases/sta/shift8_en.sdc), links it and must report register-to-register paths, each from an edfxtp_1
clock pin to an edfxtp_1 data pin with a library setup time and a finite slack, with no warning; the
arrival is not judged here. CI maps with the sample's extracted library and lib/extracted and times only
lib/extracted's netlist: the sample's edfxtp_1 has no D setup table, so its paths would be unconstrained.

The `[[fault]]` dfxtp_4_clock_inverter_long of signoff/committed.toml
(tests/faults/dfxtp_4_clock_inverter_long.patch) doubles L of the two devices whose gate is CLK in the
dfxtp_4 netlist that cusp char's cell run hands to the deck; its build (`make
fault-build-clock_inverter_long`) characterises dfxtp_4 alone, timing only, in build/fault/clock_inverter_long
and puts it into lib/extracted's library in signoff's copy, and signoff's delay item of dfxtp_4 CLK->Q rise
must then fail against its own runs of lib/netlists/sky130_fd_sc_hd__dfxtp_4.spice. The shift, the item
and why it is that one are in the fault's comment (tests/probe_clock_inverter_long.py measures the shift
with its own deck).

`make merged` cuts lib/extracted into one file a cell with `cusp subset` and puts it back together with
`cusp merge` (build/merged/); `make ci-merged` (part of `make test`) compares the result with
lib/extracted on exact decimals and runs `signoff run signoff/merged.toml`, whose `[[fault]]`
merge_cap_x1000 (tests/faults/merge_cap_x1000.patch: merge converts the cells of every file after the first
into ff while the merged library keeps pf; the rest of those files is converted right, so the merge completes
and does not refuse on the wire_load groups' capacitance) must fail signoff's pin-capacitance item of dfrtp_1 CLK.

## Using the cells in a design

The kit's tt file with the characterised cells in place of the kit's own: cut the cells the written library
holds out of the shipped file, merge the written library in, the shipped part first (its header and units are
kept), and give the merged file to OpenSTA in place of the shipped one:

    cusp subset $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
        -x dfxtp_4,dfrtp_1,sdfxtp_2,edfxtp_1,dlxtn_1,dlclkp_2 -o rest.lib
    cusp merge rest.lib lib/extracted/cusp_tt_025C_1v80.lib -o merged.lib
    LIBERTY=merged.lib sta -no_init -no_splash -exit tests/sta/arrivals.tcl

(lib/plain holds dlxtn_1 and dlclkp_2 only: `-x dlxtn_1,dlclkp_2`.) The merge refuses nothing because a written
library's header is the library level of the shipped file of its corner, item for item, apart from its
templates and normalized_driver_waveform (which names driver_waveform_template, a template no written cell
uses): units, thresholds, slew derate, operating_conditions, voltage_map, the define attributes, default_*
values, *_mode attributes, driver_model and the wire_load groups; the library comment says so. No cell of the
written library takes a header default in place of a measured value: every one carries its own leakage (see
Characterisation), pin capacitances and tables. A written library merged with a shipped file of another corner
is refused on nom_temperature. merged.lib holds the kit's 428 cells and keeps the shipped library's name, so a
netlist of kit cells links to it unchanged.

`make into-kit` (part of `make test`): `python -m cusp.check.into_kit WRITTEN.lib... --arrivals WRITTEN.lib -o
DIR [--report FILE.md]` does this in one process that parses the shipped file once, for lib/extracted and
lib/plain, and fails on a merge refusal, a cell count other than the shipped file's, a written or kit cell the
merge changed (the written cells and their templates against the written library, the 422 or 426 kit cells
against `subset -x` of the shipped file, on exact decimals) or a warning when OpenSTA reads the merged file
(tests/sta/read_liberty.tcl). It then times tests/cases/sta/arrivals.v (the six among the kit cells clkbuf_4,
nand2_1, xor2_1, inv_1, and2_1, buf_2 and nor2_1) with lib/extracted's merged file and with the shipped file
alone; an endpoint not timed on either side, an unparsed line or a warning fails. reports/into-kit-tt.md is the
committed run (`make into-kit INTO_KIT_REPORT=reports/into-kit-tt.md`); its endpoints, in ns (`make into-kit INTO_KIT_REPORT=reports/into-kit-tt.md` on commit 839d181, 2026-12-24 10:55 UTC):

| endpoint | analysis (check) | arrival, shipped (ns) | arrival, merged (ns) | required, shipped (ns) | required, merged (ns) | slack, shipped (ns) | slack, merged (ns) |
|---|---|---:|---:|---:|---:|---:|---:|
| u_cg/GATE | setup (setup) | 2.000000 | 2.000000 | 9.967152 | 9.933462 | 7.967151 | 7.933462 |
| u_cg/GATE | hold (hold) | 0.400000 | 0.400000 | 0.049204 | 0.055328 | 0.350796 | 0.344672 |
| r1/D | setup (setup) | 2.123832 | 2.124852 | 10.091608 | 10.078233 | 7.967776 | 7.953381 |
| r1/D | hold (hold) | 0.465337 | 0.467573 | 0.111676 | 0.115381 | 0.353661 | 0.352192 |
| r2/D | setup (setup) | 0.635127 | 0.657908 | 10.048022 | 10.043150 | 9.412895 | 9.385243 |
| r2/D | hold (hold) | 0.532738 | 0.537371 | 0.117560 | 0.132466 | 0.415178 | 0.404905 |
| r2/RESET_B | setup (recovery) | 2.500000 | 2.500000 | 10.336545 | 10.308446 | 7.836545 | 7.808445 |
| r2/RESET_B | hold (removal) | 1.500000 | 1.500000 | 0.535590 | 0.519296 | 0.964410 | 0.980704 |
| r3/D | setup (setup) | 0.535344 | 0.568504 | 9.957158 | 9.954622 | 9.421814 | 9.386119 |
| r3/D | hold (hold) | 0.535344 | 0.568504 | 0.048687 | 0.067903 | 0.486657 | 0.500601 |
| r3/SCD | setup (setup) | 2.000000 | 2.000000 | 9.818760 | 9.805556 | 7.818760 | 7.805556 |
| r3/SCD | hold (hold) | 0.400000 | 0.400000 | 0.007079 | 0.008345 | 0.392921 | 0.391655 |
| r3/SCE | setup (setup) | 2.000000 | 2.000000 | 9.852497 | 9.853567 | 7.852496 | 7.853567 |
| r3/SCE | hold (hold) | 0.400000 | 0.400000 | 0.017725 | 0.012889 | 0.382275 | 0.387111 |
| r4/D | setup (setup) | 0.677942 | 0.708092 | 10.040534 | 9.973471 | 9.362592 | 9.265380 |
| r4/D | hold (hold) | 0.593748 | 0.594031 | 0.180385 | 0.183203 | 0.413363 | 0.410828 |
| r4/DE | setup (setup) | 2.000000 | 2.000000 | 9.967692 | 9.909315 | 7.967691 | 7.909315 |
| r4/DE | hold (hold) | 0.400000 | 0.400000 | 0.110744 | 0.118905 | 0.289256 | 0.281095 |
| l5/D | setup (latch_setup) | 0.621272 | 0.645906 | 5.168659 | 5.172127 | 4.547387 | 4.526220 |
| l5/D | hold (hold) | 0.621272 | 0.645906 | 0.047470 | 0.031099 | 0.573801 | 0.614807 |
| y | setup (output_setup) | 5.694176 | 5.729847 | 8.500000 | 8.500000 | 2.805824 | 2.770153 |
| y | hold (output_hold) | 5.555828 | 5.585834 | -0.300000 | -0.300000 | 5.855828 | 5.885834 |
| z | setup (output_setup) | 0.759759 | 0.788295 | 8.500000 | 8.500000 | 7.740240 | 7.711705 |
| z | hold (output_hold) | 0.662625 | 0.666429 | -0.300000 | -0.300000 | 0.962625 | 0.966429 |


## Characterisation

    cusp char CELLS.txt --corner tt_025C_1v80 [--netlist extracted|plain] -o OUT [-j N] [--reuse]
        # CELLS.txt: one cell a line, then optionally noise=all, noise=PIN[:SENSE],... (every netlist)
        # or noise.NETLIST=... (that netlist only): the immunity tables to measure
    signoff run signoff/measure-NETLIST.toml -D out=...     # measuring run on OUT/all (verdict recorded only)
    cusp select OUT --reference build/signoff/measure-NETLIST/models/reference.tt.csv
    cusp char SAMPLE.txt --netlist NETLIST --decks-of lib/NETLIST -o OUT ...   # whole tables of lib/'s decks
    cusp select OUT --reference ... --membership lib/NETLIST/kit_median.csv    # lib/'s decision on membership

`cusp char` writes one ngspice deck a cell (OUT/runs/CELL/deck.sp, which runs by hand with
`ngspice -b deck.sp`) and runs it once, one process a cell (`-j N` cells at once; the output does not
depend on N). `--netlist` defaults to extracted, the C-only extraction in lib/netlists (the view
the kit's tables were made from); `--netlist plain` runs the kit's netlist. While it runs, `cusp char`
prints a line on standard error as each table of each cell finishes, e.g. `cusp char: dfrtp_1 table
clear_2: 90 transients, 14.6 CPU-s at ngspice's CPU/wall so far; 8 of 24 tables`: the count is the whole
run's plan over every cell; the CPU-s figure is the table's ngspice analysis time times ngspice's CPU/wall
ratio at that moment (report.md and results.csv use the whole session's ratio). A cell whose results are
reused prints one line, `N tables reused from FILE (deck unchanged)`, and counts all its tables as done. Each deck first checks its benches' time step: a point's step is a relative step times
the point's time scale, and the relative step halves from 0.5 until halving it moves no figure at the
four corners of the grid by 0.2% or more. Grids are the shipped table's own indices of the same arc,
with midpoints added where the shipped table predicts that linear interpolation would miss half of
signoff's between-point bound (5% or 2 ps). Each table is the slowest of the side states the cell file
allows, per point; the report names the winner. Pin capacitance is charge over swing from the pin's
source current, the cell held so that no output switches. Leakage power is measured in each state the kit's
cell of that name writes (its leakage_power groups' `when`s, read as conditions only; no value of the kit is
used), the last section of the deck (src/cusp/spice/templates/leakage.sp, src/cusp/char/leakage.py): one
transient a state, whose inputs first store the state's output value (a clock edge with data levels that make
next_state that value, the latch or the clock gate's latch open) and then move to the state's levels, the
clock or enable first and the data pins last; the state is held 10 ms with Gear integration and gmin 1e-15 S
(Gear steps grow to the hold time without the trapezoidal rule's ringing, and ngspice's default gmin of
1e-12 S adds its shunts' current: 37.0 pA against 7.3 pA of supply current in a dfxtp_4 state in a probe
deck run outside CI on 2026-12-24, not kept), and the power drawn from every source (VPWR with VPB, and each
input at its level) is read at the end. The reading at 1 ms must be within 1% of it and the output within 10%
of vdd of the state's level, or the run stops (SimError). A state the inputs cannot reach (Q high with RESET_B
low) is an error. cell_leakage_power is the mean over the states, as the kit's files take it, and every
written cell carries it, so none inherits the header's default_cell_leakage_power; lib/*/report.md's section
Leakage power gives each cell's mean, least and greatest state. tests/test_leakage_hand.py reads one dfxtp_4
state again by a second, hand-written transient of its own deck (other edges, a 50 ms hold, VPWR alone). Results are kept in OUT/runs/CELL/results.csv
under the hash of the deck text; `--reuse` re-runs only cells whose deck changed, and `--no-simulate`
fails instead of running one. OUT gets a fragment a cell (OUT/cells), the library of every cell
(OUT/all), decks.csv, char.json and report.md (transients, CPU-seconds, time steps, winners, added
points, sessions' max RSS).

CI's sample (tests/cases/ci_sample.txt) names whole tables, `CELL:TABLE NETLIST...` a line (TABLE one of
clk2q, clear, d2q, gate2q, clk2gclk, pincap, setup_PIN, hold_PIN, recovery_PIN, removal_PIN, min_pulse_width_PIN,
noise:PIN:SENSE). With `--decks-of lib/NETLIST`, `cusp char` builds each cell's deck as
lib/NETLIST/cells.txt gives it, keeps the named tables with every side state and sense and the step checks
they read their time step from, and after the session compares every row with lib/NETLIST/results (whose
deck hash must be that of the whole deck): delays and transitions within 0.2%, constraint values within
one resolution step, immunity heights within one bisection step; a row beyond its bound exits 1
(OUT/sample.md lists the rows). `cusp select --membership` takes lib/'s recorded decision on which cells
the written library holds; the sample's own kit median is printed and decides nothing.

Side states come from the cell file (src/cusp/cells/CELL.toml) and are checked against its next_state
(src/cusp/char/logic.py): CLK->Q captures through the one data pin a state leaves free, which next_state
must follow (sdfxtp_2: D with SCE=0 and SCD at both levels, SCD with SCE=1 and D at both levels; edfxtp_1:
D with DE=1; with DE=0 next_state is IQ and the clock edge changes no output, which the report states); a
setup or hold state must let the switching pin change the captured value (sdfxtp_2 SCE: D=0/SCD=1 and
D=1/SCD=0; edfxtp_1 DE: D opposite the stored value IQ, both stored values, the value stored first by a
clock pulse under input levels that store it whatever IQ holds); a CLK min_pulse_width pulse captures the
value opposite the stored one, both stored values (every flip-flop). The latch and the clock gate have one
data pin and no side state but their stored value: D->Q is taken transparent (GATE_N=0), GATE_N->Q passes
D opposite the stored value on the opening edge, CLK->GCLK is taken with GATE latched high, and their
min_pulse_width pulses run with stored 0 and 1 (dlclkp_2's high pulse with GATE latched high).

Constraints (setup_rising and hold_rising of every data pin, recovery_rising and removal_rising of RESET_B,
min_pulse_width of CLK high and low and of RESET_B low) are the smallest passing offset, found by
bisection to 1 ps or 1% of the value, whichever is larger, on the shipped table's own grid, in every
side state the cell file allows; the largest is written and the report names the state that won.
Winner first (src/cusp/spice/templates/search.sp): at each point the state that held the largest value
at the previous point is searched, and every other state runs once at the largest value so far; only a
state that fails there is searched above it and becomes the winner, so under the monotonic pass/fail
every bisection here assumes the table is the one a full search of every state gives. A state that takes
a relaxed clock-to-Q still runs its own once a row. The report counts each table's searches and single
probes.
Pass rule, also written in each library's `comment`: setup, hold, recovery and min_pulse_width of CLK
pass on a correct capture whose clock-to-Q (CLK at 50% to Q at 50%) is within 10% of its relaxed
value, with Q past 50% from then on and within 10% of its rail at the end; where the side state makes the
value captured at the judged clock edge the one stored before it (edfxtp_1 DE with D opposite the stored
value), setup and hold pass when Q keeps that value (on its side of 50% from the clock edge on, within 10%
of its rail at the end); removal passes when the
clock edge leaves Q cleared (below 50% throughout, within 10% of VGND at the end), and
min_pulse_width of RESET_B when the low pulse clears Q (below 50% from the pulse's end on, within
10% of VGND at the end). The latch (dlxtn_1): setup_rising of D to GATE_N passes when Q takes D's new
value with its D-to-Q delay (D at 50% to Q at 50%) within 10% of the transparent D-to-Q delay, taken at
every point since it follows D's slew (with D early, Q moves before GATE_N rises, and a GATE_N-to-Q delay
would be negative: tests/test_latch_benches.py runs that case); hold_rising passes when Q keeps the
captured value within 10% of vdd of its rail from the start of GATE_N's closing edge on; the low
(transparent) pulse of GATE_N must pass D to Q within 10% of the relaxed GATE_N-to-Q; the high (opaque)
pulse must keep the stored value while D moves at the pulse's middle and then pass D within 10% of the
relaxed GATE_N-to-Q from the reopening edge (a pulse as narrow as its own ramps passes on the shipped
grid's fastest slews: the report counts it slew-limited). The clock gate (dlclkp_2): GATE's setup_rising
and hold_rising and CLK's low pulse are judged by the value the judged CLK edge captures: enabling, GCLK
rises within 10% of its relaxed CLK-to-GCLK, stays above 50% until CLK falls and ends low; disabling, CLK
stays high to the end and GCLK's peak must stay below 10% of vdd, so a runt pulse (GATE falling just
before CLK: the latch settles at 0, GCLK rises part-way) fails; CLK's high pulse, GATE latched high, must
reach GCLK within 10% of the relaxed CLK-to-GCLK. Each point's bracket starts at the last value found, moved by the shipped
table's step between the two points (a placement only: the value is always the project's own
bisection), plus and minus 4 resolution steps, and widens by doubling toward the full range while an
end does not hold the limit. A full range whose high end fails is an error; one whose low end passes
means the state has no limit there (recovery and removal with D=0, where capture and reset leave the
same state), and the report says so. `python -m cusp.check.constraint LIB -o DIR` is the project's
own check of the written constraints (its own decks and function reader: the ff group, dlxtn_1's latch
group and dlclkp_2's statetable and clock_gate_* pins), one grid point a table: the value plus 2
resolution steps must pass in every side state and the value minus 2 must fail in one; a pulse narrower
than its own ramps cannot be applied, and such a table is reported partly checked; a latch or clock-gate
table the library does not hold (the CI sample's libraries) is listed absent, not judged.

Noise immunity (the cells file's noise=...): noise_immunity_low (pin idle low, a bump up) and
noise_immunity_high (idle high, a dip down) of CLK, every data pin (D; sdfxtp_2's SCD and SCE, edfxtp_1's DE)
and RESET_B over input_noise_width x total_output_net_capacitance. The glitch is a symmetric triangle from the idle rail, height h, full
width at half height w; a run fails when Q or a stored node of the cell file crosses 50% of vdd after
the glitch starts, or is not back within 10% of its rail at the window's end. h = k vdd / 512 for a
whole k: at the narrowest width the rail-high glitch and the glitch-free run go first (a rail-high pass
is written as vdd and reported as rail; a glitch-free failure is an error), then 9 halvings; each wider
width starts from the previous width's k at the same load (2 steps above, 32 or twice the last drop
below), both ends first, widening by doubling where an end does not hold its side. The highest passing
height is written, the lowest over the pin states: CLK at its idle level with stored 0 and 1 and the data
pins at every level whose next_state is the other value (dfxtp_4: D opposite; sdfxtp_2: SCE=0 with D
opposite and SCD at both levels, SCE=1 with SCD opposite and D at both levels; edfxtp_1: D opposite with
DE=1); a data pin at both CLK levels, stored 0 and 1, and the other data pins at every level under which
next_state follows it (sdfxtp_2 D with SCE=0 and SCD at both levels, SCD with SCE=1 and D at both levels,
SCE with D and SCD opposite; edfxtp_1 D with DE=1, DE with D opposite the stored value); RESET_B at both
CLK levels, stored 0 and 1, D opposite. A CLK pulse stores the value first with the data pins at the levels
nearest their final ones whose next_state is that value whatever IQ holds; they then move to their final
levels. The glitch starts 3.0 ns plus 3 R C after time 0 (R the cell file's window_kohm, C the load), 1.8 ns
after the set-up's last move, and a run in which Q or a stored node is then more than 0.5% of vdd from both
rails is an error, not a value (the playback's own benches likewise, 2.0 ns after their last move). The state names of a cell with several data pins give the other data pins' levels
(`CLK=0 stored=1 D=0 SCD=0 SCE=0`). Winner first (src/cusp/spice/templates/immunity.sp,
with the refinement's own probe code): at each point the state that held the lowest value at the previous
width and the same load is bisected, and every other state runs once at that height; only a state that
fails there is bisected below it and becomes the winner, so a losing state's own value is not measured.
CELL.noise.csv names each point's winning state (column state). Widths double from 0.02 ns to 20.48 ns (11
widths; longer where 3x the pin's shipped min_pulse_width needs it); loads are the lightest and
heaviest of the CLK->Q grid, and 3 inner loads of that grid run where the lowest values at those two
differ by more than one step. The static limit (the pin ramped over 1 ns to a level held 40 ns, the same 50% criterion) is
reported beside the widest width, with whether the limit has settled there (last two widths within one
step). A noise step check picks the relative time step: the limit at one point must move by at most
one step when the step halves.

The width grid is then refined where the limit bends (between about 0.08 and 1.28 ns it falls from the
rail to about 1.1 V; a playback of every width interval of lib/extracted as committed at 9578e1d, run on
2026-12-23 before the refinement, found 9 of its 10 tables 26.7 to 53.0 mV off a direct bisection): the geometric
midpoint of each interval is bisected directly at the lightest and heaviest load, lowest over the pin
states (the state that held the lowest value at the interval's wider end first, seeded at the chord;
each other state is run at that limit and bisected below it only where it fails there). Where linear
interpolation between the interval's ends misses the direct value by more than 10 mV at either load, the
midpoint becomes a grid width (bisected at the inner loads too where the table has them) and its halves
are tested the same way, at most 3 levels deep. The deck does this in its own `.control` loop
(src/cusp/spice/templates/refine.sp); Python replays the queue from the printed values and refuses any
width, chord, miss or decision that disagrees. Each table carries its own index_1 in the Liberty (the
table's index_1 overrides its template's), and the report lists every added width with the miss that
added it and the transients it cost. OUT/cells/CELL.noise_probes.csv lists every width a refinement
simulated, added or not.

CLK's tables go in Q's rising_edge group and RESET_B's in its clear group; OUT/cells/CELL.noise.csv holds
every measured table (ns, pF, V; its column also_in_liberty says which also stand in the Liberty, and
`left_out` marks a table that missed its playback; its last column, state, names the state that won at
each point), which is where the data pins' tables (D, SCD, SCE, DE: no output arc of theirs) live.

dlxtn_1 and dlclkp_2 (src/cusp/char/noise.py, its module docstring): the latch stores by its enable (open
with the data pin at the stored value, then closed). GATE_N idle high (the latch closed): stored 0 and 1 with D
opposite; GATE_N idle low (open): D equal to the stored value, expected at the rail. D: the latch closed with
stored 0 and 1, and open (transparent, judged on Q alone, so D's limit there is the height at which Q's pulse
crosses 50%), the lowest written with the winning state named. dlclkp_2 CLK with GATE low: idle low (the
latch open, expected at the rail) and idle high with the latch holding 0 and holding 1 (GATE fallen after the
rising edge, GCLK high), where a CLK dip reaches GCLK through the AND. The noise step check takes the first
table not expected at the rail. dlclkp_2 GATE (src/cusp/char/gate_edge.py): GATE idles low and CLK rises once;
the glitch's peak sits at offsets after CLK's 50% time from -(S + w) to H + w at most w/4 apart, (S, H) the
shipped setup_rising and hold_rising of GATE at the fastest slews (they only place the offsets), winner first
over the offsets, then a golden-section search of the offset to 1 ps; failure is GCLK crossing 50%; the
highest passing height and its winning offset go in OUT/cells/CELL.noise_edge.csv (GATE has no output arc).
dlxtn_1 D->Q propagated noise (src/cusp/char/propagated.py): GATE_N held low, one transient a point, Q's pulse
height from its rail and its full width at half height over input_noise_width x input_noise_height x
total_output_net_capacitance, in OUT/cells/CELL.propagated.csv; assemble.py writes them as
propagated_noise_height_low/high and propagated_noise_width_low/high on a propagation_lut_template in D->Q's
timing group (OpenSTA and Yosys read them with no warning: tests/test_propagated.py), but the run's tables
stay out of the written library until their playback passes.

`python -m cusp.check.gate_playback LIB --csv CELL.noise_edge.csv... --netlist-kind NETLIST -o DIR [--pending
FILE] [--verdicts CSV]` bisects the GATE limit directly (its own deck) at a width a third into every width
interval, a load between grid loads and an offset between the grid's, plus the lowest grid point at its own
offset; the direct limit may not lie more than 25 mV under the table. `python -m cusp.check.propagated_playback
LIB --csv CELL.propagated.csv... --netlist-kind NETLIST -o DIR [--pending FILE] [--verdicts CSV]` runs the
propagated bench directly (its own deck) between grid points in every axis and in the last interval of all
three, height within 25 mV and width within 5% or 2 ps. Both run in make char on every such table and in CI on
lib/extracted's; a miss passes only where signoff/pending lists it (`cusp:gate_edge:...`,
`cusp:propagated:...`) with its measured worst.

`python -m cusp.check.playback LIB --noise CSV... -o DIR [--only CELL:PIN[:SENSE]] [--select FILE]
[--points FILE] [--probes CSV...] [--pending FILE] [--verdicts CSV]` is the project's own check: for each
table a direct bisection with its own decks at one fixed point in every width interval of the table, a
third of the way in log width (w_lo (w_hi / w_lo)^(1/3), which no halving reaches), at the midpoint of a
load interval (taken in turn from the last), and at 1.5x the widest width (the table clamped there), plus
the fixed points of a points file; a width the char run simulated (a grid width or a refinement probe, at
any load) is refused. The direct value is the lowest over the pin states, winner first: the state the
noise CSV names at the table's nearest grid point (state 0 where no CSV gives one) is bisected, from a
bracket 4 steps either side of the table's own value there (both ends run first; an end that does not hold
its side moves out by twice the span, up to the rail or to 0), every other state runs once at that height
and is bisected below it only where it fails there, so a wrong winner or a wrong table costs runs, never the
height. The pin states and their set-up are the playback's own, from the library's next_state (the same
states as `cusp char`'s, by name). |table - direct| must be at most 25 mV. It judges every table a run measured, before
selection (OUT/all and the noise CSVs); a table that misses fails the gate unless signoff/pending already
names it (`cusp:playback:NETLIST/CELL/PIN/SENSE`) with its worst error within one step (3.5 mV), and
`cusp select --noise-verdicts` then leaves it out of the written library and marks its CSV rows. `cusp
char` never writes signoff/pending.

`python -m cusp.check.selection LIB --noise CSV... --verdicts CSV --select FILE` checks CI's fixed
selection of lib/extracted's tables (tests/cases/playback_lib.txt) before the playback runs it: every table
of the library and its noise CSVs has one verdict of make char's playback (lib/extracted/noise_verdicts.csv),
the selection names whole tables, at least one of every cell and pin kind (clock, clear, data: any pin
next_state names), and each kind in both senses over the selection. It lists every table CI does not play
back with make char's verdict and worst |table - direct|, and fails on a coverage miss or a garbled input.

`cusp select` keeps a cell in the written library OUT/cusp_tt_025C_1v80.lib only when two kit medians
(|ngspice / shipped - 1| against the shipped tt tables) meet the bound, 25% on the plain netlist and
10% on the extracted one: the pooled one of delays and slews, read from signoff's reference CSV, and
the one of the clock arc's cell_rise and cell_fall alone (CLK->Q, GATE_N->Q, CLK->GCLK), from the run's
own tables at the shipped grid points.
A left-out cell stays in OUT/cells and is listed in signoff/pending with both figures. Every written
library names its netlist in its `comment`.

`make char` runs all of this for cells.txt on both netlists and commits the result to lib/plain and
lib/extracted (the written library, the cell list, char.json with the command, report.md, decks.csv,
kit_median.csv/.md, each cell's results CSV, noise CSV and probes CSV, the playback's noise_verdicts.csv),
reports/kit-median-tt.md, reports/constraints-tt.md and reports/noise-tt.md (with the playback of every
noise table each run measured).

## Extracted netlists

    cusp extract dfxtp_4 dfrtp_1 sdfxtp_2 edfxtp_1 dlxtn_1 dlclkp_2 -o lib/netlists [-j N]

runs Magic in batch (`magic -dnull -noconsole` with the kit's sky130A magicrc and
`src/cusp/extract/extract.tcl`, which also runs by hand) on each cell's layout in the kit's mag
folder, one process and one scratch folder a cell. The extraction is C-only (`extract no
resistance`, `ext2spice cthresh 0`): every ground and coupling capacitance, no resistance. Each
DIR/CELL.spice keeps the plain netlist's subckt name, port order, internal node names and W/L units
(microns under the combined models' `.option scale=1.0u`), and is written only when its transistors
match the kit's plain subckt device for device (model, W, L, gate, bulk, drain/source pair), every
model is one the combined models define, and every stored node of the cell file is there. Any
error writes nothing. The six cells are committed in lib/netlists/ as generated files (first line);
`make netlists` rewrites them, and `make check-netlists` (part of `make test`) extracts them afresh
and fails on any difference. `make report-extraction` writes reports/extraction-tt.md (CLK->Q of
dfxtp_4 and dfrtp_1 on both netlists against the shipped tt tables).

## Make targets

    make test     # creates .venv, installs the package with its pinned test dependencies,
                  # runs the unit tests, the round trip of the 18 shipped hd corners and the
                  # OpenSTA arrivals with three of them, the written libraries merged into the
                  # shipped tt file (make into-kit), the merged library with signoff/merged.toml
                  # and its fault, extracts the six cells afresh and compares them with
                  # lib/netlists/, runs cusp char + the measuring run + cusp select on the whole
                  # tables of tests/cases/ci_sample.txt, cut from lib/'s decks and compared row for
                  # row with lib/'s results, for both netlists into out/ci, signoff on the two
                  # written libraries (signoff/cusp-plain.toml, cusp-extracted.toml), the deck check
                  # and re-assembly of lib/ and signoff on it (committed.toml, committed-plain.toml),
                  # the own constraint check on the sample's and lib/'s constraint tables, the
                  # own noise playback on the sample and on tests/cases/playback_lib.txt of lib/,
                  # OpenSTA's clock-gating check and the Yosys mapping check on lib/extracted (the
                  # mapping also on the sample's extracted library),
                  # the [[fault]] entries of committed.toml and merged.toml (tests/faults/*.patch)
                  # inside signoff,
                  # each step printing its wall time and CPU-seconds, then prints signoff/pending
    make char     # the committed run: cells.txt on both netlists into out/, then lib/ and reports/
                  # (make char-publish does the second half alone, from out/plain and out/extracted)
    make bench-read   # installs the peer extra (liberty-parser 0.0.29) and times cusp.liberty.parse
                      # against it on the tt corner, each reader in a fresh process; prints the ratio,
                      # gates nothing

CI runs `bash .ci/run`, which checks the tools (ngspice, magic, sta, yosys, signoff, $PDK_ROOT) and calls
`make test`. A signoff verdict of FAIL fails it; OPEN passes with every open item on signoff/pending.

## Tools the project needs

ngspice 45, Magic 8.3, OpenSTA (`sta`), Yosys, the sky130A kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. Its configurations are in signoff/: `signoff run signoff/cusp-extracted.toml`
and `cusp-plain.toml` (the CI sample's written libraries, `-D out=...`), `committed.toml` and
`committed-plain.toml` (lib/, with the two noise faults, the clock-inverter fault and the re-assembly), `merged.toml` (lib/extracted
cut and merged back, with the merge fault), and `measure-extracted.toml` and `measure-plain.toml` (the
measuring runs on a char run's library of every cell). Only a last line of `SIGNOFF PASS` from signoff is
signed off; OPEN means every failure is on `signoff/pending`.
