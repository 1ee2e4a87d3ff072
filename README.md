# cusp-glitch

A Python Liberty toolkit and ngspice characteriser for the sky130_fd_sc_hd sequential cells
(dfxtp_4, dfrtp_1, sdfxtp_2, edfxtp_1, dlxtn_1, dlclkp_2), for a sign-off engineer who distrusts the
noise side of the shipped tables.

## State

Built: the Liberty layer (`cusp.liberty`: lark grammar with `file:line:col` errors, lossless values,
canonical writer, units and conversion, subset, merge with library `default_*` values written onto
the cells and pins that inherit them, table lookup), the cell files (`src/cusp/cells/*.toml`), the
SPICE deck templates (`src/cusp/spice/templates/`) and the bench code that fills them, the
processing of result lines into tables, and `cusp extract` (below). Not built yet: `cusp char` and
everything else in `signoff/pending`.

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

## Set-up commands

    make test     # creates .venv, installs the package with its pinned test dependencies,
                  # runs the unit tests (pytest prints one dot a test and the count passed),
                  # extracts the six cells afresh and compares them with lib/netlists/,
                  # then prints signoff/pending
    make char     # the characterisation run; not built yet: it stops with exit 2 and says so

CI runs `bash .ci/run`, which checks the tools (ngspice, magic, sta, yosys, signoff, $PDK_ROOT) and calls
`make test`. Results of `make char` will land in out/ (ignored by git).

## Tools the project needs

ngspice 45, Magic 8.3, OpenSTA (`sta`), Yosys, the sky130A kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off command (`signoff run signoff/cusp.toml`). Only a last line of
`SIGNOFF PASS` from signoff is signed off; OPEN means every failure is on `signoff/pending`.
