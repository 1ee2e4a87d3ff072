"""Progress of `cusp char`: the session's callback on real ngspice (tiny R-C decks written here, no kit), the
lines of a pool of two such cells, a reused cell's line from lib/extracted's results, the line format."""
import dataclasses
import io
from pathlib import Path
from types import SimpleNamespace

import pytest

from cusp.char import cellrun, pool
from cusp.char.run import char, progress_line, progress_printer, read_cell_list
from cusp.errors import SimError
from cusp.spice import session
from cusp.spice.kit import Kit
from fakecell import SPEC

ROOT = Path(__file__).resolve().parents[1]
CELL = "rc_cell"

HEAD = """* cusp progress test: an R-C low-pass; each table runs its transients in a loop
vin in 0 pwl(0 0 1e-9 0 1.1e-9 1.8)
r1 in out 1e3
c1 out 0 1e-12
.control
set num_threads=1
set noaskquit
save v(in) v(out)
"""

TABLE = """echo "MARK {name}"
rusage time
let k = 0
while k < {runs}
  {tran}
  echo "TRAN {name}"
  {meas}
  echo "RES {name} 0 $&k vmax = $&vmax"
  destroy all
  let k = k + 1
end
"""

GOOD_MEAS = "meas tran vmax max v(out)"
# t1 and t2 short; t3 about 1 s of analysis (3 x 100k time points), so that t1 and t2 finish well before the end
TABLES = [("t1", 2, "tran 10p 20n"), ("t2", 3, "tran 10p 20n"), ("t3", 3, "tran 1p 100n")]


def rc_deck(tables=TABLES, meas=None):
    """meas: {table: measure line} in place of GOOD_MEAS."""
    meas = meas or {}
    body = "".join(TABLE.format(name=n, runs=k, tran=t, meas=meas.get(n, GOOD_MEAS)) for n, k, t in tables)
    return HEAD + body + 'echo "MARK end"\nrusage time\necho "DONE"\n.endc\n.end\n'


def rc_expect(tables=TABLES):
    return {n: ((1, k), ["vmax"]) for n, k, _ in tables}


def test_each_table_reaches_the_callback_once_in_order_while_ngspice_runs(tmp_path):
    got = []
    log = tmp_path / "run" / "ngspice.log"

    def progress(table, transients, cpu_s):
        got.append((table, transients, cpu_s, "MARK end" in log.read_text()))

    r = session.run(rc_deck(), tmp_path / "run", CELL, rc_expect(), progress=progress)
    assert [(t, n) for t, n, _, _ in got] == [("t1", 2), ("t2", 3), ("t3", 3)]
    assert [ended for _, _, _, ended in got[:-1]] == [False, False]
    assert r.transients == {"t1": 2, "t2": 3, "t3": 3}
    for table, _, cpu_s, _ in got:
        # the table's analysis time times a CPU / wall ratio (single thread: at most 1, 20% for clock ticks)
        assert 0 < cpu_s <= 1.2 * r.elapsed_s[table]


def test_progress_leaves_the_session_result_as_it_was(tmp_path):
    got = []
    with_progress = session.run(rc_deck(), tmp_path / "a", CELL, rc_expect(),
                                progress=lambda *a: got.append(a))
    without = session.run(rc_deck(), tmp_path / "b", CELL, rc_expect())
    assert with_progress.values == without.values and with_progress.transients == without.transients
    assert (tmp_path / "a" / "ngspice.log").read_text().count("TRAN t3") == 3
    assert len(got) == 3


def test_failed_session_still_fails_and_reports_the_tables_before(tmp_path):
    got = []
    bad = {"t2": "if k eq 1\n    meas tran vmax when v(out)=5\n  else\n    meas tran vmax max v(out)\n  end"}
    with pytest.raises(SimError) as e:
        session.run(rc_deck(meas=bad), tmp_path / "run", CELL, rc_expect(), progress=lambda *a: got.append(a))
    assert (e.value.cell, e.value.table, e.value.point) == (CELL, "t2", (0, 1))
    with pytest.raises(SimError) as plain:
        session.run(rc_deck(meas=bad), tmp_path / "run2", CELL, rc_expect())
    assert str(e.value).replace("/run/", "/run2/") == str(plain.value)
    # t2 and t3 still finish (ngspice runs on after a failed meas); the parse fails on the log
    assert [a[:2] for a in got] == [("t1", 2), ("t2", 3), ("t3", 3)]


def test_callback_that_raises_fails_the_session(tmp_path):
    def progress(table, transients, cpu_s):
        raise RuntimeError(f"progress of {table} went nowhere")

    with pytest.raises(RuntimeError, match="progress of t1 went nowhere"):
        session.run(rc_deck(), tmp_path / "run", CELL, rc_expect(), progress=progress)


def _rc_cell(job, send):
    """A pool job: an R-C 'cell' through cellrun.simulate (its session and its events), in a spawned worker."""
    spec = dataclasses.replace(SPEC, name=job["name"])
    text = rc_deck(job["tables"])
    built = {"spec": spec, "text": text, "hash": "rc" + job["name"],
             "sections": [SimpleNamespace(table=n, shape=(1, k), names=["vmax"], meta={}) for n, k, _ in job["tables"]]}
    sim = cellrun.simulate(built, Path(job["folder"]), False, False, None, send)
    return sum(sim["transients"].values())


def test_pool_of_two_cells_reaches_the_plans_count(tmp_path):
    jobs = [{"name": "nokit_rc_a", "tables": TABLES, "folder": str(tmp_path / "a")},
            {"name": "nokit_rc_b", "tables": TABLES[:2], "folder": str(tmp_path / "b")}]
    total = sum(len(j["tables"]) for j in jobs)
    out = io.StringIO()
    assert pool.run_all(_rc_cell, jobs, 2, progress_printer(total, out)) == [8, 5]
    lines = out.getvalue().splitlines()
    assert len(lines) == total == 5
    assert [line.rsplit("; ", 1)[1] for line in lines] == [f"{k} of 5 tables" for k in range(1, 6)]
    a = [line for line in lines if line.startswith("cusp char: nokit_rc_a table ")]
    b = [line for line in lines if line.startswith("cusp char: nokit_rc_b table ")]
    assert [line.split(":")[1].split()[-1] for line in a] == ["t1", "t2", "t3"]
    assert [line.split(":")[1].split()[-1] for line in b] == ["t1", "t2"]
    assert [line.split(": ")[2].split(" transients")[0] for line in a + b] == ["2", "3", "3", "2", "3"]


def test_reused_cells_in_a_pool_count_their_tables_in_one_line(tmp_path):
    results = ROOT / "lib" / "extracted" / "results"
    listed = read_cell_list(ROOT / "lib" / "extracted" / "cells.txt", Kit(), "extracted")
    shorts = [s for s, _ in listed]
    plan = {s: len(cellrun.build(s, "tt_025C_1v80", "extracted", noise_tables=ch)["sections"]) for s, ch in listed}
    out = io.StringIO()
    char(ROOT / "lib" / "extracted" / "cells.txt", "tt_025C_1v80", "extracted", tmp_path / "out", jobs=2,
         reuse=True, no_simulate=True, results_from=results, stream=out)
    lines = out.getvalue().splitlines()
    total = sum(plan.values())
    assert len(lines) == len(shorts) == 6 and lines[-1].endswith(f"; {total} of {total} tables")
    # the pool's order of the lines is not fixed; each line's count is the tables done so far
    assert sorted(line.split()[2] for line in lines) == sorted(shorts)
    done = 0
    for line in lines:
        s = line.split()[2]
        done += plan[s]
        assert line == (f"cusp char: {s} {plan[s]} tables reused from {results}/sky130_fd_sc_hd__{s}.csv "
                        f"(deck unchanged); {done} of {total} tables")


def test_line_format():
    table = {"cell": "dfrtp_1", "table": "clear_2", "transients": 90, "cpu_s": 12.84, "tables": 1}
    assert progress_line(table, 8, 121) == ("cusp char: dfrtp_1 table clear_2: 90 transients, 12.8 CPU-s at "
                                            "ngspice's CPU/wall so far; 8 of 121 tables")
    reused = {"cell": "dfxtp_4", "reused": "lib/extracted/results/sky130_fd_sc_hd__dfxtp_4.csv", "tables": 97}
    assert progress_line(reused, 97, 121) == ("cusp char: dfxtp_4 97 tables reused from "
                                              "lib/extracted/results/sky130_fd_sc_hd__dfxtp_4.csv (deck unchanged); "
                                              "97 of 121 tables")


def test_progress_counts_in_the_order_events_come():
    out = io.StringIO()
    report = progress_printer(10, out)
    report({"cell": "dfxtp_4", "reused": "r.csv", "tables": 7})
    report({"cell": "dfrtp_1", "table": "clk2q_0", "transients": 49, "cpu_s": 21.76, "tables": 1})
    report({"cell": "dfrtp_1", "table": "clear_0", "transients": 0, "cpu_s": 0.0, "tables": 1})
    assert [line.rsplit("; ", 1)[1] for line in out.getvalue().splitlines()] == \
        ["7 of 10 tables", "8 of 10 tables", "9 of 10 tables"]


def test_progress_event_without_a_count_fails():
    with pytest.raises(KeyError):
        progress_printer(3, io.StringIO())({"cell": "dfxtp_4", "table": "clk2q_0", "transients": 1, "cpu_s": 0.1})
