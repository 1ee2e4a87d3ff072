# tests/cases/check/

- latch_gate.lib: generated, do not edit. Cut by `cusp subset out/extracted/all/cusp_tt_025C_1v80.lib -c
  dlxtn_1,dlclkp_2 -o tests/cases/check/latch_gate.lib` from the library that `cusp char cells.txt --corner
  tt_025C_1v80 --netlist extracted -o out/extracted -j 2 --reuse` wrote on 2026-12-23 (sha256 845ebee9c288…3a4;
  the characteriser's latch and clock-gate benches were then uncommitted work on commit 1795057). Its netlists
  are lib/netlists/CELL.spice, as its comment says; tests/test_check_constraint_latch.py checks it end to end.
