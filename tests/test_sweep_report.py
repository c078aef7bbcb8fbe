"""Tests of tools/sweep_report.py"""

import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import sweep_report                                  # noqa: E402
from tools.sweep_report import Limit, ReportError                # noqa: E402

CASES = ROOT / "tests" / "cases" / "sweep_report"
CONFIG = "tests/cases/sweep_report/sweep.toml"
LIMITS = "tests/cases/sweep_report/limits.toml"
HEADER = "row,where,value,unit,netlist\n"


SUMS = f"{'a' * 40}  ip/comparator.sp\n{'b' * 40}  ip/ea_cs.sp\n"
CHANGED = f"{'a' * 40}  ip/comparator.sp\n{'c' * 40}  ip/ea_cs.sp\n"


def make_runs(folder, runs, changed=()):
    """A runs folder as the make targets leave it: {"CORNER/LABEL": csv text or None for a failed run}."""
    folder.mkdir(parents=True)
    for when in ("start", "end"):
        (folder / f"source.{when}").write_text("2026-01-01T00:00:00Z\nabc1234\n M ip/comparator.sp\n")
        (folder / f"sums.{when}").write_text(SUMS)
    for name, text in runs.items():
        run = folder / name
        run.parent.mkdir(parents=True, exist_ok=True)
        run.with_suffix(".sums").write_text(CHANGED if name in changed else SUMS)
        if text is None:
            run.with_suffix(".log").write_text("step ss_cold: ngspice: singular matrix; see run.log\n")
            run.with_suffix(".rc").write_text("1\n")
            continue
        (run / "spec").mkdir(parents=True)
        (run / "spec" / "values.csv").write_text(HEADER + text)
        run.with_suffix(".log").write_text("row step.vout_mv, measured\n")
        run.with_suffix(".rc").write_text("0\n")
    return folder


def report(kind, runs, output):
    return sweep_report.main([kind, "--config", CONFIG, "--limits", LIMITS, "--runs", str(runs),
                              "--command", f"make {kind}", "--output", str(output)])


def test_spice_numbers():
    assert sweep_report.spice_number("100p") == pytest.approx(1e-10, rel=1e-12, abs=0)
    assert sweep_report.spice_number("10m") == pytest.approx(0.01, rel=1e-12, abs=0)
    assert sweep_report.spice_number("1meg") == pytest.approx(1e6, rel=1e-12, abs=0)
    assert sweep_report.spice_number("-40") == -40
    with pytest.raises(ValueError):
        sweep_report.spice_number("fast")


def test_summary_known_answer():
    mean, sigma, least, greatest = sweep_report.summary([1004.0, 998.0, 1000.0, 1002.0, 996.0])
    assert mean == pytest.approx(1000.0, rel=0, abs=1e-12)
    # sample sigma, sqrt(40 / 4); the population sigma would be sqrt(8)
    assert sigma == pytest.approx(math.sqrt(10.0), rel=1e-12, abs=0)
    assert (least, greatest) == (996.0, 1004.0)
    with pytest.raises(ReportError):
        sweep_report.summary([1000.0])


@pytest.mark.parametrize("limit, values, worst", [
    (Limit("max", high=150), [120.0, 151.0], 151.0),
    (Limit("min", low=990), [995.0, 989.0], 989.0),
    (Limit("window", low=990, high=1010), [1008.0, 991.5], 991.5),
    (Limit("window", low=990, high=1010), [992.0, 1009.5], 1009.5),
])
def test_worst_in_both_orders(limit, values, worst):
    assert limit.worst(values) == worst
    assert limit.worst(values[::-1]) == worst


def test_margin_in_sigma():
    assert sweep_report.margin_in_sigma(Limit("max", high=1010), 1000.0, 2.5) == pytest.approx(4.0, rel=1e-12, abs=0)
    assert sweep_report.margin_in_sigma(Limit("min", low=990), 1000.0, 2.5) == pytest.approx(4.0, rel=1e-12, abs=0)
    assert sweep_report.margin_in_sigma(Limit("w", low=990, high=1006), 1000.0, 2.5) == pytest.approx(2.4, rel=1e-12, abs=0)
    assert sweep_report.margin_in_sigma(Limit("max", high=1010), 1015.0, 2.5) == pytest.approx(-2.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("case", ["values_garbled.csv", "values_header.csv", "absent.csv"])
def test_garbled_or_missing_values_fail(case):
    with pytest.raises(ReportError):
        sweep_report.read_values(CASES / case)


def test_garbled_values_stop_the_report(tmp_path):
    runs = make_runs(tmp_path / "runs", {"ss_cold/step": "step.vout_mv,ss_cold,999.1,,schematic\n"})
    shutil.copy(CASES / "values_garbled.csv", runs / "ss_cold" / "step" / "spec" / "values.csv")
    assert report("crossings", runs, tmp_path / "out.md") == 2
    assert not (tmp_path / "out.md").exists()


def test_missing_runs_fail(tmp_path):
    assert report("crossings", tmp_path / "nothing", tmp_path / "out.md") == 2
    empty = make_runs(tmp_path / "empty", {})
    assert report("crossings", empty, tmp_path / "out.md") == 2


def test_crossings_limits_misses_and_failures(tmp_path):
    runs = make_runs(tmp_path / "runs", {
        "ss_cold/step+cload-100p": "step.vout_mv,ss_cold cload=1e-10,1011.5,,schematic\n"
                                   "step.headroom_mv,ss_cold cload=1e-10,95,,schematic\n"
                                   "step.undershoot_mv,ss_cold cload=1e-10,120,,schematic\n"
                                   "step.undershoot_mv,ss_cold cload=1e-10,151,,schematic\n"
                                   "step.iq_ua,ss_cold cload=1e-10,70,,schematic\n",
        "ss_cold_1v98/step+cload-100p": "step.vout_mv,ss_cold_1v98 cload=1e-10,1000,,schematic\n"
                                        "step.headroom_mv,ss_cold_1v98 cload=1e-10,95,,schematic\n"
                                        "step.undershoot_mv,ss_cold_1v98 cload=1e-10,99,,schematic\n",
        "ss_cold/step+cload-500p+istep-1m": "step.undershoot_mv,ss_cold cload=5e-10 istep=0.001,60,,schematic\n",
        "ss_cold_1v98/step+cload-500p+istep-1m": None,
    }, changed=["ss_cold_1v98/step+cload-100p"])
    output = tmp_path / "crossings.md"
    assert report("crossings", runs, output) == 1
    text = output.read_text()
    misses = text.split("## Misses")[1].split("## Runs that failed")[0]

    # the window, the headroom at 1.62 V and the worst of two undershoots miss at ss_cold
    assert "| step | cload=100p | ss_cold | vout_mv | 1012 | 990 to 1010 (window) |" in misses
    assert "| step | cload=100p | ss_cold | headroom_mv | 95 |" in misses
    assert "| step | cload=100p | ss_cold | undershoot_mv | 151 | ≤ 150 (undershoot) |" in misses

    # the headroom row is at 1.62 V, the 150 mV row at the default step, the typical row nowhere here
    assert "ss_cold_1v98 | headroom_mv" not in misses
    assert "| step | cload=500p istep=1m | ss_cold | undershoot_mv | 60 | ≤ 50 (small_step_undershoot) |" in misses
    assert "undershoot_mv | 60 | ≤ 150" not in misses
    assert "iq_ua" not in misses
    assert "reference ≤ 60 (current_typical, binds at tt only)" in text

    # the stretch row is printed apart; the failed run is written as such, with its cause
    assert "undershoot_mv 151 against stretch ≤ 100" in text and "undershoot_mv 99 against" not in text
    assert "| ss_cold_1v98 | step+cload-500p+istep-1m | no figures (signoff exit status 1): step ss_cold: ngspice: singular matrix" in text
    assert "| cload=500p istep=1m | undershoot_mv | ≤ 50 (small_step_undershoot) | **60 MISS** | FAILED |" in text

    # a run that saw another circuit carries its version
    assert "| v1 | 1 |" in text and "| ip/ea_cs.sp |" in text
    assert "| 1000 (v1) |" in text


@pytest.mark.parametrize("before, after", [
    ("", '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n'),
    ("", '[[bench]]\nname = "step"\ndeck = "tests/cases/sweep_report/step.sp"\nminutes = 5\n'),
    ('cell = [{name = "step_cell", layout = "build/gds/step_cell.gds"}]\n', ""),
])
def test_crossings_refuses_another_corner_bench_or_cell(tmp_path, before, after):
    changed = tmp_path / "sweep.toml"
    changed.write_text(before + (CASES / "sweep.toml").read_text() + "\n" + after)
    runs = make_runs(tmp_path / "runs", {"ss_cold/step": "step.vout_mv,ss_cold,1000,,schematic\n"})
    code = sweep_report.main(["crossings", "--config", str(changed), "--limits", LIMITS, "--runs", str(runs),
                              "--command", "make crossings", "--output", str(tmp_path / "out.md")])
    assert code == 2


def test_mismatch_statistics_and_failing_seeds(tmp_path):
    samples = {1: 1004.0, 2: 998.0, 3: 1000.0, 4: 1002.0, 5: 1011.0}
    text = "".join(f"step.vout_mv,tt sample {seed},{value},,schematic\n" for seed, value in samples.items())
    text += "".join(f"step.headroom_mv,tt sample {seed},{300 + seed},,schematic\n" for seed in samples)
    text += "step.headroom_mv,tt vdd=1.62,180,,schematic\n"
    runs = make_runs(tmp_path / "runs", {"tt/step": text, "ss_cold/step": None})
    output = tmp_path / "mismatch.md"
    assert report("mismatch", runs, output) == 1
    written = output.read_text()

    # mean 1003, sample sigma sqrt(100 / 4) = 5 (population: 4.47); 1010 lies 1.4 sigma above the mean
    assert "| vout_mv | 5 | 1003 | 5 | 998 | 1011 | 990 to 1010 (window) | 1.40 |" in written
    assert "| iq_ua | **none printed** |" in written
    assert "1 of 5 samples missed a binding row" in written
    assert "| 5 | vout_mv | 1011 | 305 |" in written
    assert "headroom_mv = 180 at vdd=1.62" in written
    assert "## step at ss_cold" in written and "FAILED: no figures" in written
