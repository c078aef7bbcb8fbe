"""tools/sweep_report.py"""

import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "sweep_report.py"
CASES = ROOT / "tests" / "cases"
CONFIG = "signoff/sweeps/crossings.toml"
ABSOLUTE = re.compile(r"(?<![\w.$~])/(?:[\w.+-]+/)+[\w.+-]+")


def write_run(runs, corner, name, table=None, status=0, log="row r5_iq, met: 55.8 uA (at most 60) at tt\n"):
    """One run as the make target leaves it: RUN.rc, RUN.log, RUN.sums and RUN/spec/table.md."""
    run = runs / corner / name
    (run / "spec").mkdir(parents=True)
    if table:
        shutil.copy(CASES / table, run / "spec" / "table.md")
    if status is not None:
        Path(f"{run}.rc").write_text(f"{status}\n")
    Path(f"{run}.log").write_text(log)
    Path(f"{run}.sums").write_text(f"{'a' * 40}  ip/comparator.sp\n")


def write_sources(runs):
    for when in ("start", "end"):
        (runs / f"source.{when}").write_text("2026-01-01T00:00:00Z\nabc1234\n M ip/boost.sp\n")
        (runs / f"sums.{when}").write_text(f"{'a' * 40}  ip/comparator.sp\n")


def report(runs, output, kind="crossings", corners=("ff_hot_1v62", "ss_cold_1v98"), names=("dc_load", "loop_ac")):
    done = subprocess.run([sys.executable, str(SCRIPT), kind, "--config", CONFIG, "--runs", str(runs),
                           "--corners", *corners, "--names", *names, "--command", f"make {kind}",
                           "--output", str(output)], capture_output=True, text=True, cwd=ROOT)
    print(done.stdout, done.stderr)
    return done


def test_copies_met_and_missed_rows(tmp_path):
    runs = tmp_path / "runs"
    write_run(runs, "ff_hot_1v62", "dc_load", "sweep_table_met.md")
    write_run(runs, "ff_hot_1v62", "loop_ac", "sweep_table_met.md")
    write_run(runs, "ss_cold_1v98", "dc_load", "sweep_table_met.md")
    write_run(runs, "ss_cold_1v98", "loop_ac", "sweep_table_missed.md", status=1)
    write_sources(runs)
    page = tmp_path / "crossings.md"
    done = report(runs, page)
    assert done.returncode == 0, done.stderr
    text = page.read_text()

    assert "on abc1234" in text and "`make crossings`" in text
    assert "| ff_hot_1v62 | ff | 1.62 | 105 | low |" in text
    assert "| ss_cold_1v98 | ss | 1.98 | -40 | high |" in text
    assert ("| dc_load | input minus pass gate at 1.62 V and 10 mA | at least 100 | 694.31 | mV | "
            "ff_hot_1v62 vdd=1.62 | 694.31 | 694.31 | met on the schematic |") in text
    assert ("| loop_ac | 3: phase margin of the regulation loop | at least 45 | 43.812 | deg | "
            "ss_cold_1v98 iload=0.0001 cload=1e-10 | 43.812 | 43.812 | missed |") in text
    assert "| 2 (stretch): undershoot within 100 mV | at most 100 | 112.5 |" in text

    # binding rows counted; the stretch rows gate nothing
    assert "| ff_hot_1v62 | 2 | 0 | 6 | 0 |" in text
    assert "| ss_cold_1v98 | 2 | 0 | 4 | 1 |" in text
    assert "Every run gave its table." in text
    assert "Every run saw the sources as they were at the start." in text


@pytest.mark.parametrize("table, status, says", [
    ("sweep_table_met.md", 1, "signoff exit status 1 with no row missed (dc_load ff_hot_1v62: run 1 failed"),
    ("sweep_table_met.md", 2, "signoff exit status 2 with no row missed"),
    ("sweep_table_met.md", None, "no exit status, the run did not finish"),
    (None, 1, "no spec/table.md, signoff exit status 1 (dc_load ff_hot_1v62: run 1 failed"),
    ("sweep_table_unreadable.md", 0, "spec/table.md: unreadable line '| 1: highest output, 0 to 10 mA, before trim | at most 1010"),
    ("sweep_table_not_measured.md", 1, "not measured: 6: time from the start of the supply ramp until the output "
                                       "stays within 1% (dc_load ff_hot_1v62: run 1 failed"),
    ("sweep_table_mismatch.md", 1, None),
])
def test_failed_run_is_never_met(tmp_path, table, status, says):
    runs = tmp_path / "runs"
    write_run(runs, "ff_hot_1v62", "dc_load", table, status, log="dc_load ff_hot_1v62 vdd=1.62: vmin=0.99972\n"
              "dc_load ff_hot_1v62: run 1 failed: ngspice: timestep too small\nNot a sign-off.\n")
    page = tmp_path / "crossings.md"
    done = report(runs, page, corners=["ff_hot_1v62"], names=["dc_load"])
    text = page.read_text()
    if says is None:
        assert done.returncode == 0
        assert "| ff_hot_1v62 | 1 | 0 | 2 | 1 |" in text
        return
    assert done.returncode == 1
    assert "| ff_hot_1v62 | 1 | 1 | 0 | 0 |" in text
    assert "| dc_load | | | | | | | | FAILED |" in text
    assert f"- ff_hot_1v62/dc_load: {says}" in text
    assert "| met" not in text and "| 0 | mV" not in text


def test_missing_runs_and_corners_fail(tmp_path):
    runs = tmp_path / "runs"
    write_run(runs, "ff_hot_1v62", "dc_load", "sweep_table_met.md")
    page = tmp_path / "crossings.md"
    done = report(runs, page, corners=["ff_hot_1v62", "ss_cold_1v98"], names=["dc_load", "iq"])
    assert done.returncode == 1
    text = page.read_text()
    assert "| ff_hot_1v62 | 2 | 1 | 3 | 0 |" in text and "| ss_cold_1v98 | 2 | 2 | 0 | 0 |" in text
    assert "- ss_cold_1v98/iq: no exit status, the run did not finish (no log)" in text
    assert "| start | not recorded |  |  |" in text


def test_mismatch_rows_and_changed_sources(tmp_path):
    runs = tmp_path / "runs"
    write_run(runs, "tt", "dc_load", "sweep_table_mismatch.md", status=1)
    write_sources(runs)
    Path(f"{runs}/tt/dc_load.sums").write_text(f"{'b' * 40}  ip/comparator.sp\n")
    page = tmp_path / "mismatch.md"
    done = report(runs, page, kind="mismatch", corners=["tt"], names=["dc_load"])
    assert done.returncode == 0
    text = page.read_text()
    assert text.startswith("# Mismatch\n")
    assert ("| dc_load | 1: highest output, 0 to 10 mA, before trim | at most 1010 | 1011.2 | mV | tt sample 42 "
            "| 993.35 | 1011.2 | missed |") in text
    assert "| tt | tt | 1.8 | 27 | typical |" in text
    assert "| tt/dc_load | ip/comparator.sp |" in text


def test_names_no_path_of_this_machine(tmp_path):
    inside = ROOT / "build" / "test_sweep_report"
    shutil.rmtree(inside, ignore_errors=True)
    for runs, named in ((inside, "build/test_sweep_report"), (tmp_path / "runs", "runs (outside the project)")):
        write_run(runs, "ff_hot_1v62", "dc_load", status=2,
                  log=f"cannot read {ROOT}/benches/dc_load.sp nor {tmp_path}/x/y.sp\n")
        page = tmp_path / "crossings.md"
        report(runs, page, corners=["ff_hot_1v62"], names=["dc_load"])
        text = page.read_text()
        assert str(ROOT) not in text and str(tmp_path) not in text
        assert not ABSOLUTE.search(text), ABSOLUTE.search(text)
        assert f"signoff sim wrote in {named}." in text
        assert "cannot read benches/dc_load.sp nor y.sp" in text
    shutil.rmtree(inside)


def test_crossing_rows_keep_the_projects_limits():
    locked = {row["name"]: row for path in ("signoff/kalm_rail.limits.toml", "signoff/kalm_rail.toml")
              for row in tomllib.loads((ROOT / path).read_text())["spec"]}
    nominal = [row for row in tomllib.loads((ROOT / CONFIG).read_text())["spec"] if row["name"].endswith("_nominal")]
    assert nominal
    for row in nominal:
        twin = locked[row["name"].removesuffix("_nominal")]
        assert twin.get("samples"), twin["name"]
        for key in ("figure", "min", "max", "unit", "stretch"):
            assert row.get(key) == twin.get(key), (row["name"], key)
