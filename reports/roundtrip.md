# Round trip of Liberty files

Run: `python -m cusp.check.roundtrip FILE... -o build/roundtrip -j 2 --report reports/roundtrip.md` on the 18 files of the table, read from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib; started 2026-12-23 07:39 UTC, 8 cores on the machine (2 usable by this run), -j 2. Code read and run, sha256 (first 16 hex digits): compare.py 1a5dcf446a95ceb3, errors.py 5a4bc3bebd5dbaee, lex.py a28fadff07c3b09d, model.py bce6c6198802f94c, parse.py ced00ef66e5abd20, write.py 42faadee6705edc5, liberty.lark 9d0430aa840b5256.

Each file is read (parse_file), written to the output folder under its own name (write_file), the copy re-read and the two trees compared (compare) on exact decimals: every group, attribute and table value, in file order; comments and layout are not in the tree and are not compared. One spawned child process a file, the largest started first; rows are in the order given. CPU-s are the child's process time (user + system) of each step, wall s the four steps' wall time, peak RSS the child's ru_maxrss (two trees held at once during compare); MB are 10^6 bytes. Times are figures, not limits.

| file | size (MB) | read (CPU-s) | write (CPU-s) | re-read (CPU-s) | compare (CPU-s) | wall (s) | peak RSS (MB) | numbers compared | attributes compared | verdict |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| sky130_fd_sc_hd__ff_100C_1v65.lib | 12.84 | 1.54 | 0.28 | 1.93 | 0.79 | 4.55 | 153.3 | 554529 | 72374 | identical |
| sky130_fd_sc_hd__ff_100C_1v95.lib | 12.84 | 1.56 | 0.21 | 1.49 | 0.83 | 4.10 | 153.1 | 554529 | 72374 | identical |
| sky130_fd_sc_hd__ff_n40C_1v56.lib | 12.84 | 2.01 | 0.25 | 1.91 | 1.05 | 5.24 | 153.3 | 554529 | 72374 | identical |
| sky130_fd_sc_hd__ff_n40C_1v65.lib | 12.84 | 1.74 | 0.27 | 1.79 | 0.69 | 4.51 | 153.3 | 554529 | 72374 | identical |
| sky130_fd_sc_hd__ff_n40C_1v76.lib | 12.84 | 2.27 | 0.22 | 1.54 | 0.90 | 4.95 | 153.4 | 554529 | 72374 | identical |
| sky130_fd_sc_hd__ff_n40C_1v95.lib | 12.92 | 2.22 | 0.19 | 1.55 | 0.76 | 4.74 | 153.6 | 554584 | 74186 | identical |
| sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib | 71.26 | 6.69 | 1.03 | 6.83 | 5.77 | 20.42 | 639.2 | 3474576 | 331664 | identical |
| sky130_fd_sc_hd__ss_100C_1v40.lib | 12.85 | 1.60 | 0.21 | 1.49 | 0.73 | 4.06 | 153.4 | 554530 | 72376 | identical |
| sky130_fd_sc_hd__ss_100C_1v60.lib | 12.85 | 1.59 | 0.20 | 1.55 | 0.87 | 4.23 | 153.2 | 554530 | 72376 | identical |
| sky130_fd_sc_hd__ss_n40C_1v28.lib | 12.84 | 1.62 | 0.22 | 1.88 | 0.89 | 4.62 | 153.2 | 554529 | 72375 | identical |
| sky130_fd_sc_hd__ss_n40C_1v35.lib | 12.84 | 1.77 | 0.21 | 1.52 | 0.77 | 4.28 | 153.1 | 554530 | 72376 | identical |
| sky130_fd_sc_hd__ss_n40C_1v40.lib | 12.85 | 1.58 | 0.22 | 1.80 | 0.82 | 4.43 | 153.3 | 554530 | 72376 | identical |
| sky130_fd_sc_hd__ss_n40C_1v44.lib | 12.84 | 1.93 | 0.20 | 1.46 | 0.75 | 4.35 | 153.3 | 554529 | 72375 | identical |
| sky130_fd_sc_hd__ss_n40C_1v60.lib | 12.92 | 1.63 | 0.20 | 1.54 | 0.75 | 4.14 | 153.7 | 554553 | 74188 | identical |
| sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib | 67.87 | 6.79 | 1.05 | 6.53 | 3.66 | 18.12 | 611.6 | 3311454 | 317206 | identical |
| sky130_fd_sc_hd__ss_n40C_1v76.lib | 12.84 | 1.49 | 0.18 | 1.45 | 0.71 | 3.86 | 153.2 | 554549 | 72356 | identical |
| sky130_fd_sc_hd__tt_025C_1v80.lib | 12.84 | 1.61 | 0.22 | 1.50 | 0.75 | 4.10 | 153.2 | 554529 | 72374 | identical |
| sky130_fd_sc_hd__tt_100C_1v80.lib | 12.84 | 1.58 | 0.21 | 1.48 | 0.73 | 4.02 | 153.1 | 554529 | 72374 | identical |

Total: 18 files, 18 identical, 0 with differences, 0 errors; 108.2 CPU-s in the four steps summed over the files, 111.8 CPU-s in the children in all (start-up and imports included), 57.6 s wall for the whole run; exit status 0.
