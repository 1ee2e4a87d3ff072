# Kit median, tt_025C_1v80, extracted netlist

Pooled figure (delays and slews, signoff's definition) from signoff's reference CSV build/signoff/measure-extracted/models/reference.tt.csv (measuring run's verdict, which gates nothing: SIGNOFF PASS measure-extracted: 4 passed; not applicable: lock, spec, rebuilt, goals, faults); delays alone (cell_rise and cell_fall of the clock arc: CLK->Q, GATE_N->Q, CLK->GCLK) from the run's own tables against the shipped tt_025C_1v80 tables at the shipped grid points; each the median of |ngspice / shipped - 1|.

Kit median per cell, extracted netlist, run `cusp char cells.txt --corner tt_025C_1v80 --netlist extracted -o out/extracted -j 2 --reuse` of 2026-12-25 10:29 UTC:

| cell | netlist | pooled (%) | delays alone (%) | bound (%) | in the library |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_4 | extracted | 3.4 | 2.3 | 10 | yes |
| sky130_fd_sc_hd__dfrtp_1 | extracted | 3.5 | 6.3 | 10 | yes |
| sky130_fd_sc_hd__sdfxtp_2 | extracted | 3.0 | 2.8 | 10 | yes |
| sky130_fd_sc_hd__edfxtp_1 | extracted | 6.5 | 4.7 | 10 | yes |
| sky130_fd_sc_hd__dlxtn_1 | extracted | 8.0 | 9.2 | 10 | yes |
| sky130_fd_sc_hd__dlclkp_2 | extracted | 1.9 | 0.8 | 10 | yes |
