import json

import pytest

from cusp.char.publish import main, publish
from cusp.errors import CuspError

LIB = "cusp_tt_025C_1v80.lib"
DFX = "sky130_fd_sc_hd__dfxtp_4"
DFR = "sky130_fd_sc_hd__dfrtp_1"


def made_up_run(out, noise):
    """The files of a `cusp char` + `cusp select` folder, each holding its own name; noise: {short: tables}."""
    record = {"cells": [DFX, DFR], "shorts": ["dfxtp_4", "dfrtp_1"], "library": LIB, "noise": noise}
    names = ["report.md", "decks.csv", "kit_median.csv", "kit_median.md", LIB, "noise_verdicts.csv",
             "runs/dfxtp_4/results.csv", "runs/dfrtp_1/results.csv"]
    names += [f"cells/{c}{ext}" for c in (DFX, DFR) for ext in (".noise.csv", ".noise_probes.csv")]
    for n in names:
        (out / n).parent.mkdir(parents=True, exist_ok=True)
        (out / n).write_text(n + "\n")
    (out / "char.json").write_text(json.dumps(record))
    (out.parent / "cells.txt").write_text("dfxtp_4 noise=all\ndfrtp_1\n")
    return out


def test_the_verdicts_and_the_probes_of_the_cells_with_noise_tables_are_copied(tmp_path):
    out = made_up_run(tmp_path / "out", {"dfxtp_4": "all"})
    dest = tmp_path / "lib" / "extracted"
    publish(out, dest, tmp_path / "cells.txt")
    assert (dest / "noise_verdicts.csv").read_text() == "noise_verdicts.csv\n"
    assert sorted(p.name for p in (dest / "noise").iterdir()) == [f"{DFX}.noise.csv", f"{DFX}.noise_probes.csv"]
    assert (dest / "noise" / f"{DFX}.noise_probes.csv").read_text() == f"cells/{DFX}.noise_probes.csv\n"
    assert (dest / "results" / f"{DFR}.csv").read_text() == "runs/dfrtp_1/results.csv\n"


def test_a_run_without_noise_tables_publishes_no_verdicts(tmp_path):
    out = made_up_run(tmp_path / "out", {})
    (out / "noise_verdicts.csv").unlink()
    dest = tmp_path / "lib" / "plain"
    publish(out, dest, tmp_path / "cells.txt")
    assert not (dest / "noise").exists() and not (dest / "noise_verdicts.csv").exists()


def test_missing_verdicts_and_probes_are_listed_and_the_committed_folder_kept(tmp_path, capsys):
    out = made_up_run(tmp_path / "out", {"dfxtp_4": "all", "dfrtp_1": [["CLK", "low"]]})
    (out / "noise_verdicts.csv").unlink()
    (out / "cells" / f"{DFR}.noise_probes.csv").unlink()
    dest = tmp_path / "lib" / "extracted"
    dest.mkdir(parents=True)
    (dest / "cusp_tt_025C_1v80.lib").write_text("committed\n")
    assert main([str(out), str(dest), "--cells", str(tmp_path / "cells.txt")]) == 2
    err = capsys.readouterr().err
    assert f"noise_verdicts.csv, cells/{DFR}.noise_probes.csv missing; run cusp char, the noise playback and " \
           "cusp select first" in err
    assert [p.name for p in dest.iterdir()] == [LIB]


def test_a_missing_cell_list_keeps_the_committed_folder(tmp_path):
    out = made_up_run(tmp_path / "out", {})
    dest = tmp_path / "lib" / "plain"
    dest.mkdir(parents=True)
    (dest / LIB).write_text("committed\n")
    with pytest.raises(CuspError, match="nocells.txt: the cell list is not there"):
        publish(out, dest, tmp_path / "nocells.txt")
    assert (dest / LIB).read_text() == "committed\n"


def test_an_earlier_run_that_cannot_be_read_keeps_the_committed_folder(tmp_path):
    out = made_up_run(tmp_path / "out", {})
    dest = tmp_path / "lib" / "plain"
    dest.mkdir(parents=True)
    (dest / LIB).write_text("committed\n")
    with pytest.raises(CuspError, match="cannot read the run record"):
        publish(out, dest, tmp_path / "cells.txt", earlier=tmp_path / "noearlier")
    assert (dest / LIB).read_text() == "committed\n"
