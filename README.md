# cusp-glitch

A Python Liberty toolkit and ngspice characteriser for the sky130_fd_sc_hd sequential cells
(dfxtp_4, dfrtp_1, sdfxtp_2, edfxtp_1, dlxtn_1, dlclkp_2), for a sign-off engineer who distrusts the
noise side of the shipped tables.

## State

Built: the Liberty layer (`cusp.liberty`: lark grammar with `file:line:col` errors, lossless values,
canonical writer, units and conversion, subset, merge with library `default_*` values written onto
the cells and pins that inherit them, table lookup), the cell files (`src/cusp/cells/*.toml`), the
SPICE deck templates (`src/cusp/spice/templates/`) and the bench code that fills them, and the
processing of result lines into tables. Not built yet: the `cusp` command itself and everything in
`signoff/pending`.

## Set-up commands

    make test     # creates .venv, installs the package with its pinned test dependencies,
                  # runs the unit tests (pytest prints one dot a test and the count passed),
                  # then prints signoff/pending
    make char     # the characterisation run; not built yet: it stops with exit 2 and says so

CI runs `bash .ci/run`, which checks the tools (ngspice, sta, yosys, signoff, $PDK_ROOT) and calls
`make test`. Results of `make char` will land in out/ (ignored by git).

## Tools the project needs

ngspice 45, OpenSTA (`sta`), Yosys, the sky130A kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off command (`signoff run signoff/cusp.toml`). Only a last line of
`SIGNOFF PASS` from signoff is signed off; OPEN means every failure is on `signoff/pending`.
