# Design review table

One row per finding of the project's design review of the plan, with the test or run that shows it
handled, or the work that will. State at this commit: the Liberty layer and the bench/deck code exist;
`cusp char` does not run end to end yet (signoff/pending, key cusp:char).

| id | finding | handled by | state |
|---|---|---|---|
| O1 | drive resistance must be the mean of V/I over the device's own voltage | `cusp bump` drive fits, hand calculation on an ideal 1 kohm | not built (cusp:bump) |
| O2 | dfxtp_4 may be the first cell the kit median drops | per-cell kit median, fault with dfxtp_4 in and out of the library | not built (cusp:reference:kit_median) |
| O3 | noise groups only in an output arc whose related_pin is the noisy pin | noise placement in assembly | not built (cusp:noise:immunity) |
| O4 | step model printed as typed, victim divider on its own row | `cusp bump` closed forms | not built (cusp:bump) |
| O5 | receivers' own transistor-level outcome beside the table verdict | `cusp bump` bench | not built (cusp:bump) |
| L1 | width grid ends below the rail; static limit beyond the widest width | noise grids | not built (cusp:noise:immunity) |
| L2 | searches decide from measures that always succeed; both bracket ends first; surprises are SimError | src/cusp/spice/templates/search.sp (phases 1 and 2 run both ends; bracket codes), src/cusp/char/tables.py; tests/test_tables.py (each bracket code and a missing or NaN RES line raise SimError naming cell, table, point) | partly: no ngspice session parser yet |
| L4 | grids from each arc's own kit table; subset keeps every referenced template | ops.subset keeps referenced templates (tests/test_liberty_merge.py and parse tests); grids.py not built | partly |
| B1 | CI must fit 60 minutes on 2 cores | .ci/run prints its time; no characterisation in CI yet | not measured |
| B2 | templates save only measured nodes and `destroy all` each point | head.sp `save` list, `destroy all` in sweep.sp, search.sp, pincap.sp | no RSS figure yet |
| B3 | per-table budget; neighbour-start brackets; step from a convergence check | one 3x3 hold_rising table of dfxtp_4: 107 transients, 70 CPU-s at 2 ps (run of 2026-12-22, not committed) | open (cusp:char:cost, cusp:char:timestep) |
| B4 | results kept per cell keyed by deck hash; `--reuse` | results.py | not built (cusp:char) |
| B5 | first work item is the timing method on two cells | issue order | in progress |
