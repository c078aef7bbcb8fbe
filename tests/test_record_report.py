"""tools/record_report.py"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "record_report.py"

HEADER = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
          "|---|---|---|---|---|---|---|---|\n")
AGREEMENT = "| model against transistors: undershoot | at most 20 | 8.84 | % | tt | 8.84 | 8.84 | met on the schematic |\n"
UNDER = ("| 2 on the model: worst undershoot over the randomised load-step record | at most 150 | 98.46 | mV | tt "
         "| 98.46 | 98.46 | met on the schematic |\n")
OVER = ("| 2 on the model: worst overshoot over the randomised load-step record | at most 150 | 154.73 | mV | tt "
        "| 154.73 | 154.73 | missed on the schematic |\n")


def write_run(folder, corner, table, log="record_edges = 100000\n"):
    run = folder / corner / "spec" / "model" / f"{corner}_record_only_1.0_steps_50000.0"
    run.mkdir(parents=True)
    (run / "command.log").write_text(log)
    (folder / corner / "spec" / "table.md").write_text(table)


def run(folder, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), "--corners", "tt", "ff_hot",
                           "--output", str(output)], capture_output=True, text=True, cwd=ROOT)


def test_copies_signoffs_rows_and_verdicts(tmp_path):
    low = UNDER.replace("record |", "record, 1.62 V |").replace("| tt |", "| {} vdd=1.62 |")
    write_run(tmp_path, "tt", HEADER + AGREEMENT + UNDER + OVER + low.format("tt"))
    write_run(tmp_path, "ff_hot", HEADER + UNDER.replace("| tt", "| ff_hot") + OVER + low.format("ff_hot"))
    page = tmp_path / "record.md"
    done = run(tmp_path, page)
    assert done.returncode == 0, done.stderr
    text = page.read_text()
    assert ("| tt | 2 on the model: worst overshoot over the randomised load-step record | at most 150 mV | "
            "154.73 mV | tt | missed on the schematic |") in text
    assert "| ff_hot | 2 on the model: worst undershoot" in text
    assert "model against transistors" not in text
    assert "| tt_record_only_1.0_steps_50000.0 | 100000 |" in text
    assert "| tt | 2 on the model: worst undershoot over the randomised load-step record, 1.62 V" not in text
    assert "| ff_hot | 2 on the model: worst undershoot over the randomised load-step record, 1.62 V" in text
    assert "Every corner gave its figures." in text


@pytest.mark.parametrize("table, log, says", [
    (HEADER + "| 2 on the model: randomised | at most 150 | n/a |\n", "record_edges = 100000\n", "unreadable line"),
    (HEADER + UNDER, "model fit failed: ngspice timed out\n", "no record_edges"),
    (HEADER + AGREEMENT, "record_edges = 100000\n", "judges no row of the randomised record"),
])
def test_unreadable_run_fails(tmp_path, table, log, says):
    write_run(tmp_path, "tt", HEADER + UNDER)
    write_run(tmp_path, "ff_hot", table, log=log)
    page = tmp_path / "record.md"
    done = run(tmp_path, page)
    assert done.returncode == 1
    assert says in page.read_text()


def test_missing_corner_fails(tmp_path):
    write_run(tmp_path, "tt", HEADER + UNDER)
    done = run(tmp_path, tmp_path / "record.md")
    assert done.returncode == 1


def test_names_no_path_of_the_checkout(tmp_path):
    runs = ROOT / "build" / "test_record_report"
    subprocess.run(["rm", "-rf", str(runs)], check=True)
    write_run(runs, "tt", HEADER + UNDER)
    write_run(runs, "ff_hot", HEADER + UNDER, log="model fit failed: ngspice timed out on "
              f"{runs}/ff_hot/spec/model/x/record_100p.sp\n")
    page = tmp_path / "record.md"
    run(runs, page)
    subprocess.run(["rm", "-rf", str(runs)], check=True)
    text = page.read_text()
    assert str(ROOT) not in text
    assert "build/test_record_report/ff_hot" in text
