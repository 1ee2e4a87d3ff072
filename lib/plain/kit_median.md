# Kit median, tt_025C_1v80, plain netlist

Pooled figure (delays and slews, signoff's definition) from signoff's reference CSV build/signoff/measure-plain/models/reference.tt.csv (measuring run's verdict, which gates nothing: SIGNOFF PASS measure-plain: 4 passed; not applicable: lock, spec, rebuilt, goals, faults); delays alone (cell_rise and cell_fall of the clock arc: CLK->Q, GATE_N->Q, CLK->GCLK) from the run's own tables against the shipped tt_025C_1v80 tables at the shipped grid points; each the median of |ngspice / shipped - 1|.

Kit median per cell, plain netlist, run `cusp char cells.txt --corner tt_025C_1v80 --netlist plain -o out/plain -j 2 --reuse` of 2026-12-25 10:38 UTC:

| cell | netlist | pooled (%) | delays alone (%) | bound (%) | in the library |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_4 | plain | 25.5 | 31.8 | 25 | no: delays alone 31.8% > 25%; pooled 25.5% > 25% |
| sky130_fd_sc_hd__dfrtp_1 | plain | 19.9 | 36.2 | 25 | no: delays alone 36.2% > 25% |
| sky130_fd_sc_hd__sdfxtp_2 | plain | 22.9 | 33.6 | 25 | no: delays alone 33.6% > 25% |
| sky130_fd_sc_hd__edfxtp_1 | plain | 23.0 | 28.4 | 25 | no: delays alone 28.4% > 25% |
| sky130_fd_sc_hd__dlxtn_1 | plain | 16.8 | 21.8 | 25 | yes |
| sky130_fd_sc_hd__dlclkp_2 | plain | 12.4 | 13.9 | 25 | yes |
