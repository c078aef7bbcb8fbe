"""tools/record_report.py"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "record_report.py"


def write_run(folder, corner, text):
    log = folder / corner / "spec" / "model" / f"{corner}_steps_100.0" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def run(folder, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), "--corners", "tt", "ff_hot",
                           "--output", str(output)], capture_output=True, text=True, cwd=ROOT)


GOOD = "record_undershoot_mv = 98.46\nrecord_overshoot_mv = 154.73\nrecord_boost_late_ns = 0.000\nrecord_edges = 4000\n"


def test_marks_misses_against_the_limits(tmp_path):
    write_run(tmp_path, "tt", GOOD)
    write_run(tmp_path, "ff_hot", GOOD.replace("154.73", "99.5").replace("0.000", "6.259"))
    page = tmp_path / "record.md"
    done = run(tmp_path, page)
    assert done.returncode == 0, done.stderr
    text = page.read_text()
    assert "| worst undershoot (mV) | at most 150 mV (model_record_undershoot) | 98.46 | 98.46 |" in text
    assert "| worst overshoot (mV) | at most 150 mV (model_record_overshoot) | **154.73 MISS** | 99.5 |" in text
    assert "| 0 | **6.259 MISS** |" in text


def test_garbled_log_fails(tmp_path):
    write_run(tmp_path, "tt", GOOD)
    write_run(tmp_path, "ff_hot", "record_undershoot_mv = 98.46\nrecord_overshoot_mv = n/a\n")
    page = tmp_path / "record.md"
    done = run(tmp_path, page)
    assert done.returncode == 1
    assert "ff_hot: no record_overshoot_mv" in page.read_text()


def test_missing_corner_fails(tmp_path):
    write_run(tmp_path, "tt", GOOD)
    done = run(tmp_path, tmp_path / "record.md")
    assert done.returncode == 1
