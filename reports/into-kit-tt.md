# The written libraries in the kit's tt file

Run: `python -m cusp.check.into_kit lib/extracted/cusp_tt_025C_1v80.lib lib/plain/cusp_tt_025C_1v80.lib --arrivals lib/extracted/cusp_tt_025C_1v80.lib --corner tt_025C_1v80 --kit-cells 428 -o build/into-kit --report reports/into-kit-tt.md` on 2026-12-24 10:55 UTC, commit 839d18184853; shipped file $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib (428 cells); OpenSTA 3.1.0; 8 cores usable by this run. Every figure below is this run's.

For each written library: the shipped file less the cells it holds (`cusp.liberty.ops.subset` with `exclude`, as `cusp subset -x`), merged with it (`cusp.liberty.ops.merge`, the shipped part first, as `cusp merge REST.lib OURS.lib`), written to the output folder and read by OpenSTA (`tests/sta/read_liberty.tcl`). *written cells*: the written cell groups and the templates they use, merged against written (the written side in the merged file's units), on exact decimals; the headers are not compared. *kit cells*: `subset -x` of the merged file against `subset -x` of the shipped file, header included, on exact decimals.

## Checks

| written library | check | verdict | what |
|---|---|---|---|
| extracted | rest | pass | the shipped file less the 6 written cells holds 422 cells |
| extracted | merge | pass | no refusal |
| extracted | count | pass | 428 cells, the shipped file's count |
| extracted | written cells | pass | 6 cells and the 16 templates they use, merged against written: equal; 285 groups, 766 attributes, 3727 numbers compared on exact decimals |
| extracted | kit cells | pass | 422 kit cells with the header, merged against shipped: equal; 25542 groups, 71425 attributes, 550414 numbers compared on exact decimals |
| extracted | write | pass | build/into-kit/extracted/sky130_fd_sc_hd__tt_025C_1v80.lib |
| plain | rest | pass | the shipped file less the 2 written cells holds 426 cells |
| plain | merge | pass | no refusal |
| plain | count | pass | 428 cells, the shipped file's count |
| plain | written cells | pass | 2 cells and the 5 templates they use, merged against written: equal; 70 groups, 196 attributes, 1078 numbers compared on exact decimals |
| plain | kit cells | pass | 426 kit cells with the header, merged against shipped: equal; 25791 groups, 72123 attributes, 553109 numbers compared on exact decimals |
| plain | write | pass | build/into-kit/plain/sky130_fd_sc_hd__tt_025C_1v80.lib |
| extracted | sta read | pass | library sky130_fd_sc_hd__tt_025C_1v80, 428 cells, no warning or error line; 0.64 s wall, 0.60 CPU-s |
| plain | sta read | pass | library sky130_fd_sc_hd__tt_025C_1v80, 428 cells, no warning or error line; 0.58 s wall, 0.58 CPU-s |
| arrivals | shipped against extracted | pass | 12 endpoints of the design, setup and hold; largest slack difference -0.097212 ns at r4/D setup (merged minus shipped), every one timed both ways, no warning or error line; sta 0.66 + 0.86 s wall, 0.63 + 0.63 CPU-s (shipped + merged) |

## Arrivals, the shipped file alone and the merged file of extracted

`LIBERTY=FILE sta -no_init -no_splash -exit tests/sta/arrivals.tcl` (tests/cases/sta/arrivals.v, constraints tests/cases/sta/arrivals.sdc), once with each file; sta's own figures in ns as it prints them, setup on max paths, hold on min paths; Δ is merged minus shipped. Check and edge show shipped / merged where they differ; - where a side printed nothing.

| endpoint | analysis | check | edge | arrival shipped (ns) | arrival merged (ns) | Δ arrival (ns) | required shipped (ns) | required merged (ns) | Δ required (ns) | slack shipped (ns) | slack merged (ns) | Δ slack (ns) |
|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| u_cg/GATE | setup | setup | fall | 2.000000 | 2.000000 | +0.000000 | 9.967152 | 9.933462 | -0.033690 | 7.967151 | 7.933462 | -0.033689 |
| u_cg/GATE | hold | hold | rise | 0.400000 | 0.400000 | +0.000000 | 0.049204 | 0.055328 | +0.006124 | 0.350796 | 0.344672 | -0.006124 |
| r1/D | setup | setup | rise | 2.123832 | 2.124852 | +0.001020 | 10.091608 | 10.078233 | -0.013375 | 7.967776 | 7.953381 | -0.014395 |
| r1/D | hold | hold | fall | 0.465337 | 0.467573 | +0.002236 | 0.111676 | 0.115381 | +0.003705 | 0.353661 | 0.352192 | -0.001469 |
| r2/D | setup | setup | fall | 0.635127 | 0.657908 | +0.022781 | 10.048022 | 10.043150 | -0.004872 | 9.412895 | 9.385243 | -0.027652 |
| r2/D | hold | hold | fall | 0.532738 | 0.537371 | +0.004633 | 0.117560 | 0.132466 | +0.014906 | 0.415178 | 0.404905 | -0.010273 |
| r2/RESET_B | setup | recovery | rise | 2.500000 | 2.500000 | +0.000000 | 10.336545 | 10.308446 | -0.028099 | 7.836545 | 7.808445 | -0.028100 |
| r2/RESET_B | hold | removal | rise | 1.500000 | 1.500000 | +0.000000 | 0.535590 | 0.519296 | -0.016294 | 0.964410 | 0.980704 | +0.016294 |
| r3/D | setup | setup | fall | 0.535344 | 0.568504 | +0.033160 | 9.957158 | 9.954622 | -0.002536 | 9.421814 | 9.386119 | -0.035695 |
| r3/D | hold | hold | fall | 0.535344 | 0.568504 | +0.033160 | 0.048687 | 0.067903 | +0.019216 | 0.486657 | 0.500601 | +0.013944 |
| r3/SCD | setup | setup | fall | 2.000000 | 2.000000 | +0.000000 | 9.818760 | 9.805556 | -0.013204 | 7.818760 | 7.805556 | -0.013204 |
| r3/SCD | hold | hold | rise | 0.400000 | 0.400000 | +0.000000 | 0.007079 | 0.008345 | +0.001266 | 0.392921 | 0.391655 | -0.001266 |
| r3/SCE | setup | setup | fall / rise | 2.000000 | 2.000000 | +0.000000 | 9.852497 | 9.853567 | +0.001070 | 7.852496 | 7.853567 | +0.001071 |
| r3/SCE | hold | hold | rise | 0.400000 | 0.400000 | +0.000000 | 0.017725 | 0.012889 | -0.004836 | 0.382275 | 0.387111 | +0.004836 |
| r4/D | setup | setup | fall | 0.677942 | 0.708092 | +0.030150 | 10.040534 | 9.973471 | -0.067063 | 9.362592 | 9.265380 | -0.097212 |
| r4/D | hold | hold | rise | 0.593748 | 0.594031 | +0.000283 | 0.180385 | 0.183203 | +0.002818 | 0.413363 | 0.410828 | -0.002535 |
| r4/DE | setup | setup | rise | 2.000000 | 2.000000 | +0.000000 | 9.967692 | 9.909315 | -0.058377 | 7.967691 | 7.909315 | -0.058376 |
| r4/DE | hold | hold | rise | 0.400000 | 0.400000 | +0.000000 | 0.110744 | 0.118905 | +0.008161 | 0.289256 | 0.281095 | -0.008161 |
| l5/D | setup | latch_setup | fall | 0.621272 | 0.645906 | +0.024634 | 5.168659 | 5.172127 | +0.003468 | 4.547387 | 4.526220 | -0.021167 |
| l5/D | hold | hold | fall | 0.621272 | 0.645906 | +0.024634 | 0.047470 | 0.031099 | -0.016371 | 0.573801 | 0.614807 | +0.041006 |
| y | setup | output_setup | rise | 5.694176 | 5.729847 | +0.035671 | 8.500000 | 8.500000 | +0.000000 | 2.805824 | 2.770153 | -0.035671 |
| y | hold | output_hold | fall | 5.555828 | 5.585834 | +0.030006 | -0.300000 | -0.300000 | +0.000000 | 5.855828 | 5.885834 | +0.030006 |
| z | setup | output_setup | rise | 0.759759 | 0.788295 | +0.028536 | 8.500000 | 8.500000 | +0.000000 | 7.740240 | 7.711705 | -0.028535 |
| z | hold | output_hold | fall | 0.662625 | 0.666429 | +0.003804 | -0.300000 | -0.300000 | +0.000000 | 0.962625 | 0.966429 | +0.003804 |

## Time

CPU-s (user + system) and wall s of each step of this process, and of each OpenSTA run (the children's rusage across it). The OpenSTA runs go one at a time in a worker thread beside this process's steps: the shipped file's arrivals from the start, each merged file's as soon as it is written.

| step | CPU-s | wall (s) |
|---|---:|---:|
| parse the shipped file | 2.87 | 2.88 |
| extracted: subset -x of the shipped file | 1.58 | 1.58 |
| extracted: merge | 0.45 | 0.45 |
| extracted: written cells compared | 0.03 | 0.03 |
| extracted: kit cells compared (two subset -x and compare) | 4.30 | 4.30 |
| extracted: write the merged file | 0.21 | 0.25 |
| plain: subset -x of the shipped file | 1.57 | 1.57 |
| plain: merge | 0.86 | 0.86 |
| plain: written cells compared | 0.01 | 0.01 |
| plain: kit cells compared (two subset -x and compare) | 4.74 | 4.74 |
| plain: write the merged file | 0.18 | 0.21 |
| extracted: OpenSTA reads the merged file | 0.60 | 0.64 |
| plain: OpenSTA reads the merged file | 0.58 | 0.58 |
| OpenSTA arrivals with the shipped file | 0.63 | 0.66 |
| OpenSTA arrivals with the merged file of extracted | 0.63 | 0.86 |

Total: 15 checks, 0 failed; 17.09 CPU-s in this process from the parse of the shipped file on, 2.43 CPU-s in 4 OpenSTA runs, 17.75 s wall; exit status 0.
