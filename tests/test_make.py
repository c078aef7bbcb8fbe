"""The make targets' plans"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def plan(tmp_path, *goals):
    """Commands that make would run for the goals, with an empty HOME and nothing built."""
    environment = {name: value for name, value in os.environ.items() if not name.startswith("MAKE")}
    environment["HOME"] = str(tmp_path)
    done = subprocess.run(["make", "-n", "--no-print-directory", *goals], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_default_goal_runs_the_typical_circuit(tmp_path):
    commands = plan(tmp_path)
    print(f"make -n: {len(commands.splitlines())} lines")
    for deck in ("startup", "load_step"):
        assert re.search(rf"(?m)^cd build/typical && ngspice -b \S*benches/{deck}\.sp ", commands), deck


def test_default_goal_is_all(tmp_path):
    assert plan(tmp_path) == plan(tmp_path, "all")
