"""Tests of model/measure.py: known load-step answers, the worst edge in either order, and garbled input"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure                                      # noqa: E402
from model.measure import MeasureError                         # noqa: E402

STEP = 1e-9


def dip(t, start, depth, sign=-1):
    """Output at 1.000 V that moves by depth over 50 ns from start and comes back by 1 us later."""
    shape = np.clip((t - start) / 50e-9, 0, 1) * np.clip(1 - (t - start - 50e-9) / 1e-6, 0, 1)
    return 1.0 + sign * depth * shape


def record(depths, signs=None):
    t = np.arange(0, 10e-6 + STEP / 2, STEP)
    starts = [2e-6, 6e-6][:len(depths)]
    signs = signs or [-1] * len(depths)
    vout = np.ones_like(t)
    for start, depth, sign in zip(starts, depths, signs):
        vout += dip(t, start, depth, sign) - 1.0
    return t, vout, starts


def test_undershoot_known_answer():
    print("80 mV dip: undershoot 80 mV, overshoot 0")
    t, vout, starts = record([0.08])
    edge, = measure.edges(t, vout, np.zeros_like(t), starts, 10e-6)
    assert edge["undershoot"] == pytest.approx(0.08, abs=0.5e-3)
    assert edge["overshoot"] == pytest.approx(0.0, abs=0.5e-3)


def test_overshoot_keeps_its_sign():
    print("80 mV rise: overshoot 80 mV, undershoot 0")
    t, vout, starts = record([0.08], signs=[+1])
    edge, = measure.edges(t, vout, np.zeros_like(t), starts, 10e-6)
    assert edge["overshoot"] == pytest.approx(0.08, abs=0.5e-3)
    assert edge["undershoot"] == pytest.approx(0.0, abs=0.5e-3)


def test_reference_is_the_settled_output():
    print("output 8 mV high before the edge: the dip counts from there")
    t, vout, starts = record([0.08])
    vout = vout + 0.008
    edge, = measure.edges(t, vout, np.zeros_like(t), starts, 10e-6)
    assert edge["undershoot"] == pytest.approx(0.08, abs=0.5e-3)


def test_burst_keeps_the_settled_reference():
    print("a 50 mV fall 400 ns into an 80 mV rise counts from the output settled before the burst")
    t, vout, starts = record([0.08], signs=[+1])
    burst = starts[0] + 400e-9
    vout = vout - 0.05 * np.clip((t - burst) / 50e-9, 0, 1)
    first, second = measure.edges(t, vout, np.zeros_like(t), [starts[0], burst], 10e-6)
    assert first["overshoot"] == pytest.approx(0.08, abs=0.5e-3)
    assert second["undershoot"] == pytest.approx(0.05, abs=0.5e-3)


def test_boost_late_counts_from_entry():
    print("boost on until 100 ns after the output re-enters 1 %: late 100 ns")
    t, vout, starts = record([0.08])
    entry = t[(t > starts[0] + 100e-9) & (np.abs(vout - 1.0) <= 0.01)][0]
    boost = np.where((t >= starts[0] + 20e-9) & (t < entry + 100e-9), 100e-6, 0.0)
    edge, = measure.edges(t, vout, boost, starts, 10e-6)
    assert edge["entered"]
    assert edge["late"] == pytest.approx(100e-9, abs=3e-9)


def test_boost_before_entry_is_not_late():
    print("boost off before the output re-enters 1 %: late 0")
    t, vout, starts = record([0.08])
    boost = np.where((t >= starts[0] + 20e-9) & (t < starts[0] + 300e-9), 100e-6, 0.0)
    edge, = measure.edges(t, vout, boost, starts, 10e-6)
    assert edge["late"] == 0.0


def test_worst_in_both_orders():
    print("the deeper of two dips, first and then second")
    for depths in ([0.12, 0.05], [0.05, 0.12]):
        t, vout, starts = record(depths)
        edges = measure.edges(t, vout, np.zeros_like(t), starts, 10e-6)
        assert measure.worst(edge["undershoot"] for edge in edges) == pytest.approx(0.12, abs=0.5e-3)
    assert measure.worst([1.0, 5.0, 3.0]) == measure.worst([3.0, 5.0, 1.0]) == 5.0


def test_error_pct_known_answer():
    print("error of 110 against 100 is 10 %, of 200 against 100 is 100 %")
    assert measure.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert measure.error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert measure.error_pct(200.0, 100.0) == pytest.approx(100.0)


def test_garbled_input_fails(tmp_path):
    print("garbled figures, rawfiles and waveforms raise")
    with pytest.raises(MeasureError):
        measure.figures("undershoot_mv = nan\n", ["undershoot_mv"])
    with pytest.raises(MeasureError):
        measure.figures("undershoot_mv = 12..3\n", ["undershoot_mv"])
    with pytest.raises(MeasureError):
        measure.figures("overshoot_mv = 12\n", ["undershoot_mv"])
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")])
    garbage = tmp_path / "garbage.raw"
    garbage.write_bytes(b"Title: x\nNo. Variables: 2\nBinary:\n\x00\x01")
    with pytest.raises(MeasureError):
        measure.read_raw(garbage)
    t, vout, starts = record([0.08])
    with pytest.raises(MeasureError):
        measure.edges(t, vout[:-1], np.zeros_like(t), starts, 10e-6)
    with pytest.raises(MeasureError):
        measure.edges(t, vout, np.zeros_like(t), [6e-6, 2e-6], 10e-6)


def test_rawfile_from_ngspice(tmp_path):
    print("an RC step written by ngspice reads back with its time constant")
    deck = tmp_path / "rc.sp"
    deck.write_text("rc step\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1n\n.control\nset num_threads=1\n"
                    "tran 10n 5u\nwrite rc.raw v(b)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    vectors = measure.read_raw(tmp_path / "rc.raw")
    t, v = vectors["time"], vectors["v(b)"]
    assert np.interp(1e-6 + 1e-9, t, v) == pytest.approx(1 - np.exp(-1), abs=0.01)
