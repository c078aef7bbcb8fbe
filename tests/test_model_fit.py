"""model/fit.py"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit                                          # noqa: E402

UT = 0.02585


def ekv(drive, is_, vt, n):
    return is_ * fit.softplus((drive - vt) / (2 * n * UT)) ** 2


def test_ekv_known_answer():
    drive = np.linspace(0.2, 1.2, 200)
    is_, vt, n, rms = fit.fit_ekv(drive, ekv(drive, 2e-6, 0.45, 1.3), UT)
    assert vt == pytest.approx(0.45, abs=0.005)
    assert n == pytest.approx(1.3, abs=0.02)
    assert is_ == pytest.approx(2e-6, rel=0.05)
    assert rms < 0.01


def bucket_firing(i_full, v_ov, r_bk, spike=0.0, c_bucket=15e-12, dt=0.05e-9, length=400e-9):
    """A held firing by the bucket law, with a spike over its first nanosecond."""
    t = np.arange(0, length, dt)
    current, drop = np.zeros_like(t), 0.0
    for k in range(len(t)):
        current[k] = i_full * (max(v_ov - drop, 0.0) / v_ov) ** 2
        drop += dt * (current[k] - drop / r_bk) / c_bucket
    current[t < 1e-9] += spike
    return t, current


def test_bucket_known_answer():
    t, current = bucket_firing(300e-6, 0.5, 6e3)
    i_full, v_ov, r_bk, rms = fit.fit_bucket(t, current, 0.0, t[-1], current.max())
    assert i_full == pytest.approx(300e-6, rel=0.05)
    assert v_ov == pytest.approx(0.5, abs=0.05)
    assert r_bk == pytest.approx(6e3, rel=0.1)
    assert rms < 0.02


def test_bucket_follows_the_charge_not_the_spike():
    t, current = bucket_firing(150e-6, 0.4, 4e3, spike=150e-6)
    i_full, v_ov, r_bk, rms = fit.fit_bucket(t, current, 0.0, t[-1], current.max())
    _, law = bucket_firing(i_full, v_ov, r_bk)
    assert i_full < 0.75 * current.max()
    assert rms < 0.05
    late = t > 20e-9
    assert np.trapezoid(law[late], t[late]) == pytest.approx(np.trapezoid(current[late], t[late]), rel=0.05)


def test_record_chunks():
    assert fit.record_chunks(2000) == [2000]
    assert fit.record_chunks(50000) == [2000] * 25
    assert fit.record_chunks(2001) == [2000, 1]
    with pytest.raises(fit.FitError):
        fit.record_chunks(0)


def test_record_load_follows_its_seed():
    first, levels, stop = fit.record_load(7, 500)
    again, _, _ = fit.record_load(7, 500)
    other, _, _ = fit.record_load(8, 500)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.all(np.diff(first) > fit.measure.EDGE)
    assert levels.min() >= 0 and levels.max() <= 10e-3
    assert stop > first[-1]
    assert math.isfinite(stop)
