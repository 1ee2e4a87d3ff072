Design review table
===================

One row per finding of the project's design review of the plan (first and second round), of the
review of 2026-12-23 (K rows: decks run on the committed lib/extracted), of the third round (T
rows: read only, on the changes made for the K rows), of the fourth round (V rows: read only, with
the committed results of lib/extracted and a CI log) and of the fifth round (M rows: on the change that
merges the written cells into the kit's own file; M0 run, the others read against the code), with the failing case, its severity, the fix
or the reason for none, and the test or run that shows it handled, or the work and the
``signoff/pending`` row that will. Severity is high where a wrong table
or verdict could ship or CI would pass wrongly; L3 and L5 repeat O2 and O5 and are kept once.

.. list-table::
   :header-rows: 1
   :widths: 4 14 22 6 24 24

   * - id
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - O1
     - drive resistance taken as swing over mean current is not a resistance
     - on a 1 kΩ resistor the victim fit over [0, Vpeak] gives 2.00 kΩ, the aggressor fit over 0 to
       VDD/2 gives 0.667 kΩ; K 3× low, ramp peak about 2× high
     - high
     - R = mean of V/I over the device's own voltage (Vsd for the pull-up, Vds for the holding
       device)
     - not built yet (``cusp:bump``): drive fits on an ideal 1 kΩ, Ra = Rb = 1.000 kΩ ± 1%
   * - O2
     - dfxtp_4, the typed aggressor and the planted-fault cell, may be the first cell the kit median
       drops
     - dfxtp_4 CLK→Q rise 26.1% against the 25% bound; left out, ``cusp bump --aggr dfxtp_4:Q``
       loses its tr and the clock-inverter fault has no arc to fail on
     - high
     - bump takes the aggressor's edge from its own ngspice run; noise tables in per-cell files
       judged by playback; own checks build their own decks, so the unseen-point check catches the
       fault when signoff cannot see the cell
     - partly: dfxtp_4 is left out of the plain library (delays alone 31.8%, pooled 25.5%) and kept
       in the extracted one (2.3%, 3.4%; reports/kit-median-tt.md). With dfxtp_4 in the library the
       clock-inverter fault (``[[fault]]`` dfxtp_4_clock_inverter_long of signoff/committed.toml,
       tests/faults/dfxtp_4_clock_inverter_long.patch) fails signoff's
       ``sky130_fd_sc_hd__dfxtp_4/tt/delay/CLK-Q/rise`` (+7.4% at 23.05 ps and 16.53 fF), caught in
       ``signoff run signoff/committed.toml`` (make ci-committed; clean-clone CI of commit 429d58e); the shift measured by a second
       simulation with its own deck (tests/probe_clock_inverter_long.py, 2026-12-24 00:56 UTC): cell_rise
       +26.2 ps (+7.57%), cell_fall +25.8 ps (+7.01%) at signoff's grid points. With dfxtp_4 out of
       the library the unseen-point check would stand in; it is not built (``cusp:check:unseen``), nor
       the typed bump (``cusp:bump``)
   * - O3
     - noise groups placed in a setup_rising group read as the clock's immunity
     - sdfxtp_2 would carry four noise_immunity_low tables with related_pin CLK and none for D
     - high
     - noise groups only in an output arc whose related_pin is the noisy pin; D, SCD, SCE, DE and
       dlclkp_2 GATE keep their tables in the cell's noise file; the verdict refuses two tables for
       one pin and sense
     - partly: ``cusp char`` places CLK's groups in Q's rising_edge group and RESET_B's in its
       clear group, once per pin and sense, and keeps D's tables in CELL.noise.csv
       (tests/test_assemble.py); lib/extracted of make char (2026-12-23) carries them and signoff's
       liberty check (OpenSTA and Yosys) reads it with no warning in CI (signoff/committed.toml);
       sdfxtp_2 not built yet (``cusp:liberty:sky130_fd_sc_hd__sdfxtp_2/tt/present``)
   * - O4
     - the printed step model is not the typed formula; the factor-1.5 gate misses on strong
       victims
     - typed case: Cb divider 0.80 V, typed Ca divider 1.09 V, ramp 0.35 V, ngspice near the ramp
       (the cell's edge is 25 ps at zero load)
     - medium
     - typed form printed as "step", victim-divider form on its own labelled row; the factor-1.5
       gate runs on ideal-step RC benches
     - not built yet (``cusp:bump``): RC bench at K 0.25 to 4, step/ngspice ≤ 1.36; a doubled Cc
       gives > 1.5 and fails
   * - O5
     - the verdict judges real bumps by limits measured on triangles and never reads the receivers
       it simulates
     - victim τ 17 ps against aggressor tr 62 ps: a flat-topped bump of the same height and width
       holds a receiver above threshold longer, so it may flip under a PASS
     - high
     - the bump deck applies each receiver's failure criterion from its cell file and prints that
       outcome beside the table verdict; exit 1 when either fails
     - not built yet (``cusp:bump``): ``--cc`` swept across sdfxtp_2:CLK's flip, verdict and
       receiver outcome agree within 3.5 mV plus the shape error
   * - L1
     - the input_noise_width grid stops on the rail plateau and the verdict clamps to it
     - dfxtp_4 CLK low survives 1.8 V at 0.02 and 0.04 ns, so the 1% rule ends the grid; a 0.30 ns,
       1.2 V bump reads 1.8 V and passes
     - high
     - the grid ends only below the rail (two widths a factor 2 apart within one bisection step),
       never before 3× min_pulse_width; beyond the widest width the static (DC) limit stands
     - partly: widths double from 0.02 ns to 20.48 ns (11, a count) and past 3x min_pulse_width
       (tests/test_noise_states.py: 6.826 ns gives 11 widths, 6.827 ns gives 12); a rail point never
       ends the grid. The settle rule is not met: last moves 14.1 to 31.6 mV on lib/extracted
       (make char of 2026-12-25, reports/noise-tt.md, ``cusp:noise:settle``). The static limit stands
       beside the widest width as a held level, not a DC sweep (``cusp:noise:static_dc``); the widest
       value is 21.1 to 49.2 mV above it there. Playback at 1.5x the widest width, the table clamped, is within 10.5 mV on
       every table of lib/extracted (make char 2026-12-23) and runs in CI on the sample and on
       tests/cases/playback_lib.txt; playback of dfxtp_4 CLK at 0.30 ns itself was not run (its
       points are the last interval, the first interval and beyond the widest)
   * - L2
     - "a failed meas raises SimError" cannot coexist with bisection; the workaround writes
       defaults that playback repeats
     - below setup ``meas ... when`` prints an error and ngspice exits 0; a misspelled node becomes
       "fail at every height" and 0 V is written
     - high
     - pass or fail from measures that always succeed; ``when`` only on passing probes; both
       bracket ends first, any surprise there is SimError; the ns-as-ps fault in assemble.py
     - partly: src/cusp/spice/templates/search.sp runs both bracket ends first;
       tests/test_tables.py and tests/test_session.py (each bracket code, a missing or NaN RES line,
       and ngspice failure lines raise SimError naming cell, table, point); the immunity search
       decides from max, min and end values that always succeed, runs the rail-high and the
       glitch-free ends first (a failing glitch-free run is SimError), and a misspelled stored node
       is an error before any run (tests/test_noise_states.py, tests/test_immunity_bench.py,
       tests/test_tables.py); the ns-as-ps fault is planted in assemble.py
       (tests/faults/noise_width_ns_as_ps.patch) and caught by the playback, which reads units
       through its own code (signoff/committed.toml, faults 2 of 2 caught)
   * - L4
     - the shipped templates hold placeholder indices; subset drops a referenced template
     - del_1_7_7 and vio_3_3_1 carry 1 to 7, swept as 1 to 7 ns and 1 to 7 pF; a subset without
       driver_waveform_template draws OpenSTA warning 1256
     - high
     - grids from each arc's own kit table, deduplicated at 1e-6 relative; subset and assembly keep
       every referenced template
     - partly: ops.subset keeps referenced templates (tests/test_liberty_merge.py,
       tests/test_liberty_parse.py); grids from each arc's shipped table (src/cusp/char/grids.py,
       tests/test_char_run.py), every table carrying its own indices and a template of the same
       grid; OpenSTA reads two merged fragments with no warning (tests/test_assemble.py) and
       signoff's liberty check reads lib/extracted with 0 complaints
   * - B1
     - CI does not fit 60 minutes on 2 cores
     - six cells' timing about 46 CPU-min, unseen points about 12 min, round trip about 9 min,
       recipe 6 min, faults at least 10 min: about 70 min
     - medium
     - a fixed CI sample sized to a transient budget; unseen points on the last interval and one
       interior point per axis; the recipe on one cell's CLK→Q; each step prints transients and
       CPU-s
     - partly: ``make test`` runs ``cusp char`` on tests/cases/ci_sample.txt for both netlists,
       signoff on the sample and on lib/, each step timed (wall and CPU); on a clean clone of commit
       e5add0a with an empty HOME, pinned to 2 cores of this 8-core machine (``.ci/run`` started
       2026-12-23 14:52 UTC), ``make test`` took 1552 s with the four flip-flops in lib/ (``cusp char``
       of the sample 116 s plain, 457 s extracted); the sample (tests/cases/ci_sample.txt)
       names whole tables of lib/'s decks: per flip-flop of the four its pincap, its CLK→Q pair and one
       constraint pair on the extracted netlist, one noise table of dfxtp_4 (CLK low) and of dfrtp_1
       (CLK high), and edfxtp_1's pincap, CLK→Q and D setup pair on the plain netlist, each compared
       row for row with lib/'s results; the noise tables are played back in CI with a fixed selection
       of lib/, and the two noise faults run inside signoff (about 1 min); with the six cells (the
       sample adds dlxtn_1's pincap, GATE_N→Q and D setup pair and dlclkp_2's pincap, CLK→GCLK and
       GATE setup pair on the extracted netlist, and both cells' pincap and clock arc on the plain
       one), a clean clone of commit 5e8049d with an empty HOME on the same 2 pinned cores
       (``.ci/run`` started 2026-12-23 22:11 UTC) took 2079 s in ``make test``: unit tests 280 s,
       ``cusp char`` of the sample 155 s plain and 583 s extracted (215 and 952 rows, none beyond
       its bound), own constraint check 126 s, signoff committed 189 s, playback of lib/extracted's
       selection 516 s; unseen points and the recipe not built yet
   * - B2
     - ngspice keeps every transient in memory
     - 2.7 MB per dfxtp_4 transient; sdfxtp_2's 4,000 transients about 15 GB, six cells at once
       about 50 GB
     - medium
     - templates ``save`` only the measured nodes; each point ends with ``destroy all``
     - partly: head.sp saves only measured nodes and each point ends with ``destroy all``; the
       session max RSS is in each report (lib/extracted/report.md: 77 MB for dfxtp_4 at 87
       transients and for dfrtp_1 at 453); no run at 20 against 200 points of one template yet
   * - B3
     - the 45 CPU-min budget is half of what the grids cost
     - timing about 46 CPU-min and noise about 42 CPU-min before added points
     - medium
     - immunity at the lightest and heaviest load first; constraint searches from the neighbour ± a
       few steps; time step from a convergence check; a budget per table
     - partly: the time step of each bench comes from a step check (src/cusp/spice/templates/step.sp,
       tests/test_step_check.py); the delay and capacitance tables of both cells cost 202.1 CPU-s
       (plain) and 141.6 CPU-s (extracted), against 2 CPU-min expected (lib/*/report.md of
       2026-12-22); immunity at the lightest and heaviest load first, inner loads only where those
       differ by more than one step (tests/test_immunity_bracket.py), the time step from a noise step
       check of its own (src/cusp/spice/templates/noise_step.sp), a bracket seeded from the last
       width; per table the transients, CPU-s, CPU-s a state and the count a fixed 9-step bisection
       would have spent are in reports/noise-tt.md; one table misses 90 CPU-s a state (extracted
       dfxtp_4 CLK low, 90.4; ``cusp:char:cost``)
   * - B4
     - three of four faults can be rebuilt only by recharacterising
     - the clock-inverter fault touches every deck; the two assembly faults re-simulate the cell
     - medium
     - results kept per cell in out/runs/CELL/results.csv keyed by the deck's hash;
       ``cusp char --reuse`` re-runs only decks whose text changed
     - partly: results kept keyed by the deck hash (src/cusp/char/results.py); ``cusp char --reuse``
       re-runs only cells whose deck changed (the second ``make char`` of 2026-12-22 reused the
       plain run's two cells in 1 s); the two noise faults rebuild lib/extracted from its committed
       results with ``--reuse --no-simulate`` in seconds inside signoff's copy (``make fault-NAME``);
       the merge and clock-inverter faults not built yet (``cusp:fault:*``)
   * - B5
     - the first work item was several items
     - item 1 needed parse, write, merge, session, four templates, two searches, noise placement
       and CI
     - low
     - small items in order: the timing method on dfxtp_4 and dfrtp_1 through signoff in CI, then
       immunity on the first cells (the plan, section 11)
     - in progress: the order of work in the plan, section 11
   * - U1
     - dlclkp_2 GATE immunity measured where no glitch can fail
     - GATE glitch with CLK idle: the AND blocks it at either CLK level, every point is written as
       rail, and playback and bump agree with the false table
     - high
     - the GATE glitch crosses a rising CLK edge at a list of offsets, refined around the lowest
       limit; lowest failing height written (the plan, section 6.4)
     - the GATE bench (src/cusp/char/gate_edge.py) crosses a rising CLK edge at offsets w/4 apart, refined by
       golden-section search to 1 ps; tests/test_gate_edge.py measures 1.5152 V (k = 431) at 0.1 ns and 0.5 fF on
       the plain netlist, below the rail. In lib/ (make char of 2026-12-25, sessions from 09:23 UTC): plain 1.652 V at
       0.08 ns down to 0.826 V at 20.48 ns, rail at 0.02 and 0.04 ns only. The highest passing height is written,
       as for every other noise table (the plan's Bisection rule), not the lowest failing one, one step (3.5 mV)
       lower
   * - U2
     - the setup/hold pass rule accepts runt clocks on dlclkp_2 and means nothing for dlxtn_1
     - GATE falling just before CLK: GCLK runt, the latch settles at 0, the point passes; dlxtn_1
       with D early gives a negative clock-to-Q
     - high
     - pass rules per kind (the plan, section 6.3): GCLK peak below 10% of VDD through CLK high;
       dlxtn_1 setup limits the D→Q delay increase to 10%
     - built (src/cusp/char/latch.py, the rule in every library's comment): tests/test_latch_benches.py
       runs dlclkp_2's GATE setup_rising fall bench in ngspice with GATE falling 150 ps before CLK, where the
       latch settles at 0 and GCLK rises to 0.37 V and falls back, and the disabling rule fails it (200 ps
       ahead: GCLK below 10% of vdd, passes); dlxtn_1's setup bench with D 1 ns ahead, where Q crosses 50%
       before GATE_N (a negative GATE_N-to-Q) and the D-to-Q rule passes. lib/extracted and lib/plain hold
       both cells' tables from the ``cusp char`` runs of 2026-12-23 21:29 UTC; signoff's measuring runs
       pass them (SIGNOFF PASS measure-extracted and measure-plain, 21:33 UTC), except the high pulses,
       which signoff does not simulate (its note) and the own constraint check judges
   * - U3
     - the committed lib/ library is never signed off
     - a constraint change, ``make char`` rerun, a table wrong outside the CI sample, CI green
     - high
     - signoff on lib/, own checks on a selection covering every cell, deck-hash check,
       re-assembly compared by ``[[rebuilt]]`` (the plan, section 9.5)
     - partly: CI (``make ci-committed``) regenerates every deck of lib/'s run with ``cusp char
       --reuse --no-simulate`` (fails on a hash that differs from lib/NETLIST/results), re-assembles
       lib/ from the committed results and runs signoff/committed.toml and committed-plain.toml
       with ``[[rebuilt]]``; tests/test_deck_hash.py (a changed sweep template fails, an unchanged
       tree passes); the own constraint check runs on lib/extracted in CI (``make ci-constraint``),
       and the own noise playback on tests/cases/playback_lib.txt, which covers both cells of
       lib/extracted (``make ci-playback``); unseen points not built yet (``cusp:check:committed_lib``)
   * - U4
     - constraints and immunity not taken at the worst side state
     - sdfxtp_2 SCE setup differs for D=0/SCD=1 and D=1/SCD=0; dfrtp_1 RESET_B dip differs with
       CLK low and high
     - high
     - every allowed side state, both CLK levels for non-clock pins; largest constraint and lowest
       height written, the winning state reported (the plan, sections 6.3 and 6.4)
     - partly: constraints over every side state of the cell file (src/cusp/char/plan.py; dfrtp_1
       recovery and removal with D at both levels; sdfxtp_2 SCE with D=0/SCD=1 and D=1/SCD=0, D and
       SCD with the other data pin at both levels; edfxtp_1 DE with D opposite the stored value, both
       stored values), each state checked against next_state (src/cusp/char/logic.py,
       tests/test_logic.py), largest per point over the states that have a
       limit (tests/test_tables.py, both orders), the winning state per table in reports/constraints-tt.md
       (make char of 2026-12-23 names it for every sdfxtp_2 and edfxtp_1 table);
       immunity at CLK's idle level with stored 0 and 1, D and RESET_B at both CLK levels and stored
       0 and 1, the lowest written and the winner per table in reports/noise-tt.md
       (tests/test_noise_states.py, tests/test_tables.py, both orders); dfrtp_1 RESET_B dip with Q=1:
       CLK low and high agree within 3.5 mV at every width on lib/extracted (reports/noise-tt.md),
       so the two CLK levels did not differ here. The noise of sdfxtp_2 and edfxtp_1 takes every side
       state next_state allows (src/cusp/char/noise.py from the cell file's next_state; the playback's
       own list from the library's, src/cusp/check/playback.py): sdfxtp_2 CLK with each data level
       that captures the other value (8 states), D with SCE=0 and SCD at both levels, SCD with SCE=1
       and D at both levels, SCE with D and SCD opposite (8 each, both CLK levels); edfxtp_1 CLK with D
       opposite and DE=1 (2), D with DE=1 and DE with D opposite the stored value (4 each)
       (tests/test_noise_side_states.py, tests/test_playback_states.py: the two lists equal by name for
       every pin and sense of the four flip-flops). make char of 2026-12-24 (cusp char runs started
       16:19 UTC) names the winner of every point: on lib/extracted sdfxtp_2 SCE low is won by four
       different states (38, 30, 25 and 22 of 115 points), CLK low by two (34 and 6 of 40), edfxtp_1 DE
       low by two (61 and 54 of 115), so the side states do differ (reports/noise-tt.md); the stored
       nodes of both cells flip with the stored value on both netlists (tests/test_stored_nodes_flip.py)
   * - U5
     - pooling transitions with delays hides a missed clock-to-Q
     - dfxtp_4 CLK→Q rise: delay 30.7%, transition 16.0%, pooled 26.1%; a 30% delay median can pass
       under 25%
     - high
     - per cell, delays alone held to the bound beside the pooled figure; the delay-only median
       decides (the plan, section 9.2); extraction brought forward (section 11, step 1)
     - handled: ``cusp select`` (src/cusp/char/select.py, median.py) keeps a cell only when both the
       pooled figure (signoff's reference CSV of a measuring run) and the CLK→Q delays alone meet
       the bound; tests/test_median.py (25.0001% left out, 24.9999% kept, both orders);
       reports/kit-median-tt.md (make char, 2026-12-22): plain dfxtp_4 delays alone 31.8%, pooled
       25.5%; dfrtp_1 36.2% and 19.9%, so dfrtp_1 is left out on the delay figure alone
   * - U6
     - merge silently changes limits inherited from library defaults
     - default_max_transition 1.5 ns against 0.75 ns: a pin of the second library inherits 1.5 ns
       after the merge
     - high
     - differing ``default_*`` values written, after unit conversion, onto the cells and pins that
       inherit them; refused where they cannot be written
     - handled: tests/test_liberty_merge.py (default_max_transition 1.5 ns against 0.75 ns, both
       orders of the two files)
   * - R1
     - own checks and bump still simulate the plain netlist once the extracted library carries the
       cells
     - dfxtp_4 CLK→Q fall: extracted table near 350 ps, the plain-netlist unseen-point check gets
       235.6 ps, a 33% miss on a clean copy
     - medium
     - each library names its netlist; extracted netlists committed under lib/netlists/ as
       generated files and regenerated in CI; own checks and bump include the named file by path
       (the plan, section 9.3)
     - partly: ``cusp extract`` (src/cusp/extract/) writes the netlists under lib/netlists/,
       regenerated and compared in CI (``make check-netlists``, run by ``make test``);
       ``Kit.netlist_file(cell, "plain"|"extracted")`` names the file;
       tests/test_extract_devices.py (devices against the plain subckt),
       tests/test_extract_capacitance.py (a hand-calculated metal1 capacitance),
       tests/test_extract_cells.py (runs and errors); reports/extraction-tt.md (against the kit's
       tt tables); each written library names its netlist in its ``comment`` and
       signoff/cusp-extracted.toml and committed.toml simulate lib/netlists/{cell}.spice, the
       file char simulated; the own constraint check (src/cusp/check/constraint.py, its own template)
       reads the netlist the library's comment names by path (tests/test_check_constraint.py; in CI on
       the sample and lib/), and so does the noise playback (src/cusp/check/playback.py, its own
       template; tests/test_check_playback.py; in CI on the sample and lib/); signoff's arcs, which
       simulate lib/netlists/{cell}.spice, catch the clock-inverter fault planted in char's netlist
       hand-off (signoff/committed.toml, make ci-committed); the unseen-point check, which would run
       clean and with that fault, not built yet (``cusp:check:unseen``)
   * - R2
     - the plain library holds no flip-flop, yet mapping, paths and bump run on every written
       library
     - every flop left out on delays alone; dfflibmap leaves ``$_DFFE_PP_`` unmapped; paths cannot
       link
     - medium
     - mapping, paths and bump judge the extracted library; on the plain library they are pending
       rows with each cell's measured delay median (the plan, section 9.3)
     - handled as pending rows: the plain library of make char holds no flip-flop, only dlxtn_1 and
       dlclkp_2 (reports/kit-median-tt.md); signoff/pending rows ``cusp:plain:mapping``,
       ``cusp:plain:paths`` and ``cusp:plain:bump`` give each flip-flop's delay median. The mapping
       check (src/cusp/check/mapping.py, make ci-mapping) runs on the sample's extracted library and
       lib/extracted (eight edfxtp_1 each); with lib/plain Yosys stops at dfflibmap ("D flip-flops
       are not supported", run outside CI 2026-12-24 00:58 UTC). Timed paths and bump not built yet
   * - R3
     - the bracket rule turns expected results into SimError
     - dlclkp_2 CLK with GATE low survives the rail (expected); a dlclkp_2 GATE setup jumping 126.5
       to 274.8 ps between neighbours escapes a seeded bracket; the last width's seeded top passes
       again
     - medium
     - a rail-high pass returns VDD flagged "rail"; a seeded bracket widens by doubling, its runs
       counted; only a full-range bracket that misbehaves is SimError (the plan, section 6.2)
     - partly: the constraint searches (src/cusp/spice/templates/search.sp) widen a seeded bracket by
       doubling, count the runs (reports/constraints-tt.md) and leave a full range whose low end passes
       as "no limit" in that state; tests/test_search_bracket.py (a seeded start that must widen, one
       that need not, a full-range high end that fails: SimError, a low end that passes: no limit);
       the immunity bisection returns vdd flagged rail on a rail-high pass and seeds each width
       from the last, widening by doubling with the widenings counted (reports/noise-tt.md);
       tests/test_immunity_bracket.py (a seeded start that must widen and equals a full-range run, a
       rail pass, a glitch-free failure: SimError)
   * - R4
     - the GATE offset grid reads the limit up to 14% high and hides it from checks that share it
     - capture window about 5 ps; a triangle w/8 off its peak is at 7/8 height: about 100 mV at a
       0.7 V limit
     - high
     - golden-section refinement of the offset to 1 ps; playback also at offsets between the
       grid's (the plan, section 6.4)
     - partly: tests/test_gate_playback.py bisects directly at an offset between the grid's (k = 431 at
       -40.86 ps, the table's value); python -m cusp.check.gate_playback plays every width interval back at an
       off-grid offset in make char and on lib/extracted in CI. In the char runs the golden-section search
       lowered the grid's value at 22 of 55 points (plain). The table misses its playback between doubling
       widths (plain 52.5 mV at 0.1008 ns, extracted 39.5 mV at 0.2016 ns): the GATE table has no width-grid
       refinement yet, listed as ``cusp:gate_edge:NETLIST:sky130_fd_sc_hd__dlclkp_2:GATE:gate_edge``
   * - R5
     - the deck-hash check cannot see a change in assembly code
     - the high/low swap lands in assemble.py; deck texts unchanged, hashes match, lib/ stale
     - high
     - lib/ keeps its per-cell results CSV; CI re-assembles with ``--reuse`` and signoff's
       ``[[rebuilt]]`` compares with the committed lib/ (the plan, section 9.5)
     - handled for changes over signoff's ``[[rebuilt]]`` tolerance (1% or 0.5 ps): a run on a
       copy with pin capacitance written as rise + fall in assemble.py (2x) failed ``rebuilt`` on
       all five pins (2026-12-22); the same copy with max(rise, fall) in place of the mean (under
       1%) passed it, so an assembly change below 1% is not caught; the high/low swap in
       assemble.py is a ``[[fault]]`` of signoff/committed.toml, caught by the own playback on the
       re-assembled library of every table, before selection (dfxtp_4 CLK low: 364.4 mV worst over
       the 17 points of every width interval, signoff run signoff/committed.toml on 2026-12-23)
   * - K1
     - noise tables miss the 25 mV bound between grid widths where the limit bends, and the
       playback judged only three points a table
     - dfxtp_4 CLK noise_immunity_low at 0.2026 ns, 0.3628 pF: table 39 mV above a direct bisection
       (the chord over 0.16 to 0.32 ns above a convex limit); at 0.0951 ns, 0.1216 pF: 37 mV below
       it, between the rail at 0.08 ns and the next width
     - high
     - ``cusp char`` refines the width grid: the geometric midpoint of every interval bisected at
       the lightest and heaviest load, added where the chord misses it by more than 10 mV, its
       halves tested the same way, 3 levels deep (src/cusp/spice/templates/refine.sp); the playback
       takes one point in every final interval at a third of it in log width, and a table that
       misses is left out of the written library
     - tests/test_refine_grid.py (just under and just past 10 mV, both state orders, a straight
       limit, the rail at every width, the depth limit), tests/test_refine_assembly.py; the playback
       of every interval on every table of each make char run (reports/noise-tt.md) and in CI on
       the sample and on every table of lib/extracted (tests/cases/playback_lib.txt), with the two
       points as fixed cases (tests/cases/playback_points.txt): worst |table - direct| 12.6 mV on
       lib/extracted (171 points, every table within it) and 14.8 mV on lib/plain (184 points) in the
       playback of make char (runs started 2026-12-23 04:17 UTC, reports/noise-tt.md); the fixed
       points on lib/extracted (make ci-playback, 2026-12-23): 0.2026 ns, 0.3628 pF table 1.4694 V,
       direct 1.4695 V (-0.2 mV), and 0.0898 ns, 0.1216 pF both at the rail (0.0 mV); a playback of
       every interval of lib/extracted as committed at 9578e1d, before the refinement, found 9 of its
       10 tables 26.7 to 53.0 mV off and the same two points +39.3 and -25.2 mV off. With the noise
       of sdfxtp_2 and edfxtp_1 (make char of 2026-12-24, playback of every table at 17:29 UTC): 24
       tables a netlist, 435 points extracted and 439 plain, every table within 25 mV; over the 15 mV
       aim only lib/extracted sdfxtp_2 D high (24.7 mV) and SCD low (17.6 mV), both where the limit
       leaves the rail (``cusp:noise:playback_aim``)
   * - K2
     - the plain library can hold no flip-flop, whatever diffusion estimate is added
     - dfxtp_4 with junction areas but no capacitors: CLK→Q cell_fall 28 to 37% faster than the kit
     - low
     - none needed: the plain rows stay listed with their measured medians
     - reports/kit-median-tt.md (make char); signoff/pending rows ``committed-plain:*`` and
       ``cusp-plain:*`` give each cell's median
   * - K3
     - the typed ``cusp char cells.txt --corner tt_025C_1v80 -o out/`` stops: ``--netlist`` is
       required
     - the command as typed exits 2
     - medium
     - ``--netlist`` defaults to extracted, said in ``--help`` and the README
     - tests/test_char_typed.py: the typed command's argument parsing gives the extracted netlist,
       ``--netlist plain`` is taken, a wrong value exits 2, ``--help`` says extracted is the default;
       a run typed without ``--netlist`` (dfrtp_1, 921 transients, 2026-12-23) ran on the extracted
       netlist
   * - K4
     - constraint tables miss 5% or 2 ps between the shipped 3x3 grid's slews: setup on the safe side, hold
       on the optimistic side (the hold_rising tables of the four flip-flops' D and of dlclkp_2's GATE fail
       at 0.25/0.25 ns)
     - dfxtp_4 setup_rising fall_constraint at 0.25/0.25 ns: table 167.8 ps, direct 154.8 ps
       (+8.4%); rise_constraint at 0.25/1.0 ns: 174.5 against 160.8 ps
     - medium
     - a measured midpoint test adds constraint slews where the chord misses by more than half the
       bound, with the unseen-point check
     - not built yet: comes with the unseen-point check (``cusp:check:unseen`` names it)
   * - T1
     - leaving out a table that misses playback lets the two noise faults pass
     - swap fault: both dfxtp_4 CLK tables miss, are left out, and the gate judges nothing;
       ns-as-ps: every table left out
     - high
     - the playback judges every table the run measured (the library of every table, before
       selection); a miss passes only where signoff/pending already names the table with its error
       within 3.5 mV; ``cusp char`` never writes signoff/pending
     - tests/test_noise_fault_gate.py: each fault's patch applied to a copy of assemble.py, the
       gate fails with the committed signoff/pending and passes on the clean copy;
       tests/test_playback_verdicts.py (a listed miss within and just past 3.5 mV); the two
       ``[[fault]]`` entries of signoff/committed.toml (make fault-NAME plays the library of every
       table): on lib/extracted of the runs started
       2026-12-23 04:17 UTC, the swap fault fails the gate on dfxtp_4 CLK noise_immunity_low (364.4 mV
       worst over 17 points, on no pending row) and ns-as-ps on dfxtp_4 CLK noise_immunity_high
       (773.4 mV), in ``signoff run signoff/committed.toml`` (faults: 2 of 2 caught). With the new cells'
       tables in lib/extracted and the playback's seeded bracket (make ci-committed on the tree of
       this change, 2026-12-24, ended 17:38 UTC): the same 364.4 and 773.4 mV, faults 3 of 3 caught
   * - T2
     - playback points coincide with refinement probes
     - 0.0951 ns = sqrt(0.08 x 0.1131), a level-2 probe, so the fixed case would pass by
       construction
     - high
     - playback at a third of each final interval in log width; a width the run simulated (grid
       width or probe, added or not) is refused at any load; the fixed case moved to 0.0898 ns
     - tests/test_playback_probes.py (a point on a probe refused at another load; CELL.noise_probes.csv
       missing or garbled fails); tests/test_playback_points.py; the fixed points of
       tests/cases/playback_points.txt judged in CI (ci-playback)
   * - T3
     - a thinned CI sample breaks noise tables and moves kit medians
     - three widths for dfxtp_4 CLK give a chord from the rail to 1.1 V
     - medium
     - the sample names whole tables on lib/'s grids and decks, compared row for row with lib/'s
       results; membership from lib/'s decision
     - tests/cases/ci_sample.txt names whole tables (CELL:TABLE and the netlists), cut by
       ``cusp char --decks-of lib/NETLIST`` from the deck lib/NETLIST/cells.txt gives each cell (the
       committed results must carry that whole deck's hash), every row compared with lib/'s results
       within the step check's 0.2%, one resolution step or one bisection step (src/cusp/char/sample.py,
       tests/test_sample.py; a row beyond its bound fails ``make ci-char``); membership from
       lib/NETLIST/kit_median.csv (``cusp select --membership``, tests/test_select_membership.py),
       the sample's own median printed in out/ci/NETLIST/kit_median.md; four flip-flops on the
       extracted netlist and edfxtp_1 on the plain one, with edfxtp_1 CLK noise_immunity_high as the
       new cells' noise table (whole, its 18 widths and 2 loads, every state); the clean-clone CI time
       is in the closing note of the session that ran it
   * - T4
     - the width grid never ends on a pin that holds at the rail
     - dlclkp_2 CLK with GATE low reads 1.8 V at every width and at DC
     - medium
     - static limit first; the grid ends where two widths a factor 2 apart are within one step of
       it, the rail included
     - partly: the refinement adds nothing and ends on a table at the rail at every width
       (tests/test_refine_grid.py); the width grid itself still stops at a count (11 widths,
       ``cusp:noise:settle``); dlclkp_2's and dlxtn_1's min_pulse_width high and low, which the end
       rule reads, are in lib/ (runs of 2026-12-23 21:29 UTC). dlclkp_2 CLK noise_immunity_low reads the
       rail at all 11 widths and at DC on both netlists, 43 transients on the plain one (make char of
       2026-12-25, sessions from 09:23 UTC, lib/NETLIST/report.md): finite, but by the count, not by the end rule
   * - T5
     - ``cusp scale`` can half-write to standard output
     - scale of a ccsnoise corner fails at a ccsn value after megabytes are printed
     - medium
     - convert and render all before the first byte; ccsn values in the unit map
     - tests/test_cli_scale.py, test_cli_subset.py, test_cli_merge.py, test_cli_read.py: every
       refusal of each command in standard-output form leaves standard output empty (a refusal in the
       second cell of a file included) and an existing output file as it was; the ccsnoise corner
       ff_n40C_1v95 scaled to ff and 10 ps and back, equal on exact decimals (3,474,576 numbers), with
       hand points on miller_cap, dc_current and every vector index; tests/probe_scale_corners.py
       (run of 2026-12-23 07:45 UTC) scaled all 18 shipped corners to each of six unit kinds and back:
       108 conversions, none refused, every round trip equal
   * - V1
     - the register-to-register report on the mapped shift register has no setup arc in the CI
       sample's library
     - the sample names edfxtp_1 setup_DE on the extracted netlist, so its edfxtp_1 has no D setup
       group; every shift-register path ends at D and is unconstrained
     - medium
     - OpenSTA's path report runs on lib/extracted, which holds every table; Yosys maps with both
       extracted libraries (the plan, section 9.3)
     - make ci-mapping (``python -m cusp.check.mapping out/ci/extracted/... lib/extracted/... --sta
       lib/extracted/...``): both libraries map to eight edfxtp_1; sta on lib/extracted reports 7
       register-to-register paths, each with a library setup time and a finite slack (worst 9.12 ns,
       MET); a report with "No paths found." or an unconstrained path fails
       (tests/test_check_mapping.py); with the sample's library sta printed "No paths found." (run outside
       CI, 2026-12-24), which is why it is not given ``--sta``
   * - V2
     - the sample's deck guard refuses the clock-inverter fault's build
     - the patch changes dfxtp_4's deck text and hash; ``--decks-of`` raises SampleError and the build
       exits 1, which is no catch
     - high
     - the fault's build runs ``cusp char`` on dfxtp_4 alone, timing only, in its own folder (the
       plan, section 9.4); a clean build passes signoff
     - ``make fault-build-clock_inverter_long`` (tests/cases/fault_dfxtp_4_timing.txt, no
       ``--decks-of``, build/fault/clock_inverter_long); outside CI on copies of the tree, 2026-12-24
       00:54 to 00:58 UTC: without the patch the build gives dfxtp_4's committed timing tables unchanged
       (414 transients, 152.7 CPU-s) and ``signoff run signoff/committed.toml --only arcs`` passes; with
       it (417 transients, 101.0 CPU-s) delay/CLK-Q/rise, fall and rise/between fail; the
       ``[[fault]]`` entry caught on delay/CLK-Q/rise in the clean-clone CI of commit 429d58e (2 cores,
       ``signoff run signoff/committed.toml`` 264.7 s wall with its three faults)
   * - V3
     - the expected saving of winner first was set beyond what the rule can give
     - noise of dfxtp_4 −23.6% and dfrtp_1 −21.4% at best; sdfxtp_2 pairs only to 63–110 CPU-s
     - medium
     - the figures set to the computed ceilings; winner first also in the own playback; its weight
       on the eight-state tables of sdfxtp_2
     - built: winner first in the immunity decks (src/cusp/spice/templates/immunity.sp, sharing the
       refinement's probe code), the constraint searches (search.sp) and the own playback
       (tests/test_immunity_winner.py, tests/test_search_winner.py, tests/test_playback_winner.py: made-up
       states in ngspice's own control loop, the winner first and another state lower or larger in both
       orders, a state searched past the winner's value, equal states, a state that wins at the first
       point, a wrong winner named to the playback); lib/ rebuilt by ``make char JOBS=6`` from an empty
       out/ (2026-12-24 03:55 to 04:37 UTC): every table within one step of lib/'s before at every
       shared point, 17 extracted and 18 plain constraint tables moved within one step, no immunity
       value moved, two plain CLK noise_immunity_high tables lost their inner loads
       (``cusp:char:inner_loads_trigger``); noise transients extracted dfxtp_4 3913 to 2950 (−24.6%),
       dfrtp_1 4749 to 3673 (−22.7%); sdfxtp_2 pairs 70.2 to 133.8 CPU-s, four of six short of −30% in
       CPU-s (``cusp:char:cost``); per table before and after in lib/*/report.md (Against the earlier
       run)
   * - V4
     - CI leaves no room for the new cells' noise
     - lib/ playback 617 s of 2,100 s; an eight-state point costs about 18 CPU-s; one table per new
       pin kind adds about 790 s
     - medium
     - a time share per CI part within 2,700 s (the plan, section 9.5); lib/'s playback selection
       within 400 s with winner first in the playback
     - partly: each closing note gives the CI step times against the shares; lib/'s playback
       selection took 468 s on 2 cores in the clean-clone CI of commit b32ca95, 422 s in that of
       commit 429d58e (both over its 400 s share), 386 s in that of commit dd10648 and, with winner first
       in the playback, 331.6 s in that of commit 4e3ed6c (the unit tests at 254.6 s of 240 s and the
       own constraint check at 120.3 s of 120 s in that run: ``cusp:ci:shares``). With the noise of
       sdfxtp_2 and edfxtp_1 the selection (tests/cases/playback_lib.txt) holds a table of every cell and
       pin kind (clock, clear, data), each kind in both senses, 10 of lib/extracted's 24 tables, checked
       and the other 14 listed with make char's verdicts by src/cusp/check/selection.py
       (tests/test_playback_selection.py); the playback brackets each point's first state 4 steps either
       side of the table's own value (tests/test_playback_winner.py: the same k as the full range on 150
       made-up points of 2 to 8 states): 257.1 s on 2 cores (``taskset -c 0,1 make ci-playback`` on the
       work tree, 2026-12-24, ended 17:39 UTC, 179 points); the two eight-state tables of sdfxtp_2 took
       438 transients over their 41 points there (10.7 a point); in the clean-clone CI of commit 39e7abe
       on 2 cores (2026-12-24, 18:48 to 19:19 UTC, make test 1835 s) lib/'s playback took 250.9 s of its
       400 s share and the CI sample 740.1 s of its 900 s; with the tables of dlxtn_1 and dlclkp_2 (three more
       level tables, the GATE-edge and the propagated playback), over the five clean-clone CI runs of commits
       5d10ae8 to 0197017 (2026-12-24 21:19 to 2026-12-25 01:41 UTC, make test 2132 to 2394 s) lib/'s playback
       took 333.2 to 393.4 s of its 400 s and the CI sample 843.2 to 941.7 s of its 900 s, over in three of
       them; with the glitch 1.4 ns later (N1) both were over in the clean-clone CI of commit 00dcb59
       (``cusp:ci:shares`` gives every part)
   * - V5
     - dlclkp_2 CLK noise_immunity_high written at the rail although a GATE-low state fails
     - CLK high, GATE fallen after the rising edge: the latch holds 1 and GCLK is high, so a CLK dip
       pulls GCLK through 50%; the state with the latch at 0 reads the rail
     - high
     - CLK noise_immunity_high takes both latch states, the lowest written; the rail is expected
       for _low alone
     - tests/test_latch_noise.py (test_dlclkp_2_clk_high_below_the_rail_low_at_the_rail): at 0.64 ns the _high
       table sits below the rail with the state holding 1 winning, _low at the rail. In lib/ (make char of
       2026-12-25, sessions from 09:23 UTC): CLK noise_immunity_high static limit 0.9879 V (plain), the state holding 1
       winning 90 of 105 points
   * - M0
     - the written library cannot be merged into the kit's own file
     - ``cusp subset`` of the shipped tt file less the six (listing 422 names), then ``cusp merge`` with
       lib/extracted: exit 2 on default_arc_mode, then default_cell_leakage_power, then
       default_wire_load
     - high
     - the written header carries the shipped header's library level apart from its templates and
       normalized_driver_waveform (src/cusp/char/corner.py); ``cusp subset -x``
     - ``make into-kit`` (src/cusp/check/into_kit.py) in CI: the shipped file less the cells each
       written library holds, merged with lib/extracted and with lib/plain, no refusal, 428 cells,
       the written and the kit cells unchanged on exact decimals, OpenSTA reads both merged files with
       no warning (reports/into-kit-tt.md); tests/test_kit_header.py (a library-level attribute
       missing from the written header is refused in both orders; the written header equals the
       shipped one apart from templates), tests/test_cli_subset_exclude.py, tests/test_into_kit.py
   * - M1
     - the merge fault's patch would stop the merge before signoff judges it
     - merge_cap_x1000 converted the whole second file to ff; with wire_load groups in both headers the
       header comparison refuses on their capacitance
     - high
     - the patch converts only the cells of every file after the first (tests/faults/merge_cap_x1000.patch)
     - ``signoff run signoff/merged.toml`` on lib/ rebuilt with the new header (2026-12-24 10:40 UTC,
       outside CI): the fault caught on arcs:sky130_fd_sc_hd__dfrtp_1/tt/capacitance/CLK, SIGNOFF PASS;
       tests/test_kit_header.py applies the patch to a copy: the merge completes with dfrtp_1's CLK
       capacitance 1000 times too large and the wire_load groups unchanged; in CI, ``make ci-merged``
   * - M2
     - a merged-file timing of the mapped shift register would run before its netlist exists and outside
       its share
     - make test builds the mapping netlist about 30 minutes after the round trip
     - medium
     - the arrivals design, whose netlist is committed, is timed instead, in the round trip's share
     - ``make into-kit`` right after ``make arrivals``: 11.1 s wall in the clean-clone CI of commit
       312b78a on 2 cores (2026-12-24 15:12 UTC), the round trip's part 103.0 s of its 120 s share;
       13.8 s in that of 229aff7, where the part took 133.6 s (the round trip 75.7 s), listed in
       ``cusp:ci:shares``
   * - M3
     - the mapped shift register holds no kit cell, and nothing compared the merged file's kit cells
     - shift8_en maps to eight edfxtp_1 and nothing else; a merge that altered a first-file cell
       would pass
     - high
     - the arrivals design (the six among kit cells) timed both ways; the kit cells compared exactly
       with the shipped file
     - ``make into-kit``: 422 kit cells (426 with lib/plain) equal to ``subset -x`` of the shipped file,
       550414 numbers on exact decimals; every one of the 24 endpoint lines of tests/cases/sta/arrivals.v
       with arrival, required time and slack both ways (reports/into-kit-tt.md, README); a changed kit
       cell and an endpoint missing on one side fail in tests/test_into_kit.py
   * - M4
     - the copied default_cell_leakage_power would give every written cell 0 nW that no run measured
     - lib/extracted had no cell_leakage_power or leakage_power
     - high
     - leakage measured in each state of the kit's cell, in each cell's own session (the deck's last
       section, src/cusp/char/leakage.py); every written cell carries it, and assembly refuses a cell
       without it
     - lib/ rebuilt by make char (2026-12-24, lib/*/report.md: Leakage power; every other table equal at
       every point, section Against the earlier run); signoff's measuring runs on both netlists and
       ``signoff run signoff/committed.toml`` judge three leakage states of each cell, all passed
       (2026-12-24 10:40 UTC, outside CI; in CI through ci-signoff and ci-committed);
       tests/test_leakage_hand.py (dfxtp_4 !CLK&D&!Q against a second transient, within 5%),
       tests/test_leakage.py (a made-up cell of resistors against V^2/R within 0.1%, rows in both
       orders, a settle just past 1%, an unreachable state)
   * - M5
     - the other-corner refusal test expected the wrong message
     - merging with ss_n40C_1v60 refuses first on nom_temperature, before operating_conditions
     - low
     - the test asserts exit 2 naming nom_temperature, nothing written
     - tests/test_kit_header.py, both file orders
   * - N1
     - the immunity glitch met an unsettled set-up
     - sdfxtp_2 SCD noise_immunity_low, extracted, 0.1289 ns, 0.5 fF: table 68 mV under a settled run
     - high
     - glitch at 3.0 ns + 3 R C; a node off its rail then is an error
     - tests/test_noise_settled.py

Held on reading
---------------

What the design review of the plan found sound, as it gives it:

- the shipped thresholds (50%, 20 to 80%, derate 1.0) and units hold at every hd corner;
- the ``_low`` and ``_high`` senses pair with the victim states;
- the kit's timing types for dlxtn_1 and dlclkp_2;
- X22/X23 are dfxtp_4's CLK inverter;
- a 3.5 mV bisection resolution against the 25 mV playback bound;
- playback can catch both noise faults;
- results do not depend on ``-j N``;
- parser memory on the ccsnoise files, and output sizes;
- ``cusp scale --cap-unit 1pf`` is a no-op on the shipped header (already pF), so tests convert to
  another unit and back;
- signoff counts a netlist with C elements as extracted (10% bound);
- taking the largest constraint over side states does not trip signoff's "disturbed 30% short"
  check;
- no overrun of 60 minutes on 2 cores could be shown from the plan's figures.
