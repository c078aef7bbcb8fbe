"""Tests of tools/gmid.py: known answers from device physics, an independent AC measurement of gm and
the gate capacitance, and the refusal of missing or garbled ngspice output.

The ngspice runs are one device (nfet_01v8, four L) at one corner (tt, 27 C), plus one AC point and one
run that must fail; about 15 s in all. No ngspice, no model library: the tests fail, they do not skip.
"""
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import gmid                                          # noqa: E402
from tools.gmid import GmidError, Table                         # noqa: E402

# pytest.approx and np.allclose carry absolute tolerances (1e-12, 1e-8) larger than a femtofarad or
# a nanoamp: every comparison here gives abs=0 / atol=0.
K_BOLTZMANN_EV = 8.617333262e-5                                 # eV/K
NFET = gmid.DEVICES["nfet_01v8"]


@pytest.fixture(scope="session")
def nfet_tt(tmp_path_factory):
    """nfet_01v8 at tt: the four tables, read back from disk, and the output directory."""
    out = tmp_path_factory.mktemp("gmid")
    paths = gmid.run_sweep("nfet_01v8", "tt", out)
    assert [p.name for p in paths] == [f"nfet_01v8_tt_L{gmid.length_tag(l)}.csv" for l in NFET.lengths]
    tables = {l: gmid.load_table(p) for l, p in zip(NFET.lengths, paths)}
    return tables, out


def test_tables_complete(nfet_tt):
    tables, _ = nfet_tt
    for l, t in tables.items():
        assert len(t["vgs"]) == gmid.n_points(NFET)
        assert t.meta["l"] == f"{l:g}" and t.meta["corner"] == "tt" and t.meta["temp"] == "27"
        for c in gmid.COLUMNS:
            assert np.all(np.isfinite(t[c])), c
        # id_w is id over the 5 um width, ft is gm / (2 pi cgg): the columns agree with each other
        assert np.allclose(t["id_w"] * NFET.w, t["id"], rtol=1e-5, atol=0)
        assert np.allclose(t["ft"] * 2 * math.pi * t["cgg"], t["gm"], rtol=1e-4, atol=0)


# (1) weak inversion: gm/ID = 1/(n UT) with n >= 1, so never above q/kT = 38.7 /V at 27 C; the sky130
# nfet's subthreshold slope (n about 1.4) puts it near 27 /V, well above 20 /V.
def test_weak_inversion_gm_id_below_thermal_bound(nfet_tt):
    tables, _ = nfet_tt
    bound = 1.0 / (K_BOLTZMANN_EV * 300.15)
    assert bound == pytest.approx(38.66, abs=0.01)
    for l, t in tables.items():
        k = int(np.argmin(t["id"]))
        assert t["id_w"][k] < 1e-9, f"L={l}: lowest current {t['id_w'][k]:g} A/um is not weak inversion"
        g_low = gmid.check_weak_inversion(t, 27.0)
        assert 20.0 < g_low <= bound, f"L={l}: gm/ID {g_low:.2f} /V at {t['id_w'][k]:g} A/um"
        assert np.max(t["gm_id"]) <= bound


def test_weak_inversion_check_rejects_gm_id_above_bound(nfet_tt):
    tables, _ = nfet_tt
    t = tables[4.0]
    cols = dict(t.cols)
    cols["gm_id"] = t["gm_id"] * 1.5                            # 27 -> 41 /V: not a physical device
    with pytest.raises(GmidError, match="above the thermal bound"):
        gmid.check_weak_inversion(Table(cols), 27.0)


# (2) strong inversion, square law: ID = K Vov^2 gives gm/ID = 2/Vov, i.e. gm Vov / (2 ID) = 1. For the
# long (L = 4 um) device between Vov = 0.2 V and 0.4 V, the two effects the square law leaves out are
# each below 10 %: the moderate-inversion transition (at Vov = 0.2 V, about 6 n UT, the EKV interpolation
# lies a few % below the square law) and mobility degradation, 1/(1 + theta Vov) with theta of order
# 0.2 /V at Vov = 0.4 V. VDS = 0.5 V is above VDsat = Vov/n there. So +-15 % holds the model with margin,
# and a factor of 2 in gm or in ID (ratio 2 or 0.5) is 50-100 % off.
SQUARE_VOV = (0.2, 0.4)
SQUARE_TOL = 0.15


def test_square_law_long_device(nfet_tt):
    tables, _ = nfet_tt
    t = tables[4.0]
    r = gmid.check_square_law(t, vov=SQUARE_VOV, tol=SQUARE_TOL)
    assert len(r) >= 20
    # the same statement as gm/ID against 2/Vov at one point, Vov = 0.3 V
    vov = t["vgs"] - t["vth"]
    k = int(np.argmin(np.abs(vov - 0.3)))
    assert t["gm_id"][k] == pytest.approx(2.0 / vov[k], rel=SQUARE_TOL, abs=0)


def _square_law_table(k_a_v2=50e-6, vth=0.5):
    vgs = np.arange(0.0, 1.8001, 0.005)
    vov = np.clip(vgs - vth, 1e-3, None)
    i_d = k_a_v2 * vov ** 2
    gm = 2 * k_a_v2 * vov
    return Table({"vgs": vgs, "vth": np.full_like(vgs, vth), "id": i_d, "gm": gm, "gm_id": gm / i_d})


def test_square_law_check_accepts_ideal_device():
    r = gmid.check_square_law(_square_law_table(), vov=SQUARE_VOV, tol=SQUARE_TOL)
    assert np.allclose(r, 1.0, rtol=1e-9, atol=0)


@pytest.mark.parametrize("what", ["gm doubled", "id halved"])
def test_square_law_check_rejects_factor_of_two(nfet_tt, what):
    tables, _ = nfet_tt
    for t in (_square_law_table(), tables[4.0]):
        cols = dict(t.cols)
        if what == "gm doubled":
            cols["gm"] = 2 * t["gm"]
        else:
            cols["id"] = 0.5 * t["id"]
        with pytest.raises(GmidError, match="square-law check failed"):
            gmid.check_square_law(Table(cols), vov=SQUARE_VOV, tol=SQUARE_TOL)


def test_gm_is_slope_of_log_id(nfet_tt):
    """gm/ID from the model equals d ln(ID)/d VGS of the id column: the gm and id columns belong to the
    same instance and the same sweep point. L = 4 um: the diffusion resistance is negligible there."""
    tables, _ = nfet_tt
    t = tables[4.0]
    slope = np.gradient(np.log(t["id"]), t["vgs"])
    inner = slice(1, -1)
    assert np.allclose(slope[inner], t["gm_id"][inner], rtol=0.02, atol=0)


def test_gm_and_cgg_against_ac(nfet_tt, tmp_path):
    """An AC analysis at one bias point measures the terminal gm (drain current per gate volt) and the
    whole gate capacitance (gate current / (j w)); the table's gm and cgg (intrinsic + overlaps) must agree
    within 3 % (the terminal gm sits about 1 % low through the source diffusion resistance)."""
    tables, _ = nfet_tt
    t = tables[0.5]
    vgs = 0.8
    k = int(np.argmin(np.abs(t["vgs"] - vgs)))
    assert t["vgs"][k] == pytest.approx(vgs, abs=1e-9)
    w, l = NFET.w, 0.5
    ad, pd = w * gmid.DIFF, 2 * (w + gmid.DIFF)
    deck = tmp_path / "ac_point.sp"
    deck.write_text(f"""* one AC point: gm and Cgg of nfet_01v8 W={w:g} L={l:g} at VGS = {vgs} V, VDS = 0.5 V
.lib {gmid.pdk_lib()} tt
.temp 27
vg g 0 dc {vgs} ac 1
vd d 0 0.5
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w={w:g} l={l:g} nf=1 ad={ad:g} as={ad:g} pd={pd:g} ps={pd:g}
.control
set num_threads=1
ac lin 1 1e6 1e6
let cgg_ac = -imag(i(vg)) / (2 * pi * 1e6)
let gm_ac = -real(i(vd))
print cgg_ac gm_ac
.endc
.end
""")
    p = subprocess.run([gmid.find_ngspice(), "-b", deck.name], cwd=tmp_path, capture_output=True,
                       text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr

    def value(name):
        m = re.search(rf"^{name}\s*=\s*(\S+)", p.stdout, re.M)
        assert m, f"{name} not in the ngspice output:\n{p.stdout}"
        return float(m.group(1))

    assert value("cgg_ac") == pytest.approx(t["cgg"][k], rel=0.03, abs=0)
    assert value("gm_ac") == pytest.approx(t["gm"][k], rel=0.03, abs=0)


def test_lookup(nfet_tt):
    tables, _ = nfet_tt
    t = tables[4.0]
    v = gmid.lookup(t, gm_id=15.0)
    assert set(v) == {"id_w", "gm_gds", "ft", "vgs"}
    # between the rows that bracket gm/ID = 15 on the falling branch
    idx = gmid._branch(t)
    g = t["gm_id"][idx]
    j = int(np.argmax(g < 15.0))
    lo, hi = sorted((t["id_w"][idx][j - 1], t["id_w"][idx][j]))
    assert lo <= v["id_w"] <= hi
    # a table row comes back as itself
    row = idx[len(idx) // 2]
    back = gmid.lookup(t, gm_id=t["gm_id"][row])
    assert back["id_w"] == pytest.approx(t["id_w"][row], rel=1e-6, abs=0)
    assert back["vgs"] == pytest.approx(t["vgs"][row], abs=1e-9)
    with pytest.raises(ValueError, match="outside the table"):
        gmid.lookup(t, gm_id=45.0)


def test_summary_lines(nfet_tt):
    _, out = nfet_tt
    rows = gmid.summary_lines(out, ["nfet_01v8"], ["tt"])
    assert len(rows) == 1 + len(NFET.lengths) * len(gmid.GMID_SUMMARY)


# (3) output that cannot be trusted is refused with a clear message
NAMES = gmid.vec_names(NFET, 1)


def _wrdata_text(rows=5, header=None):
    head = header if header is not None else " v-sweep " + " ".join(NAMES)
    body = [" ".join(f"{x:.8e}" for x in [0.1 * r] + [1e-6 * (r + 1)] * len(NAMES)) for r in range(rows)]
    return "\n".join([head] + body) + "\n"


def test_parse_good_file(tmp_path):
    f = tmp_path / "good.dat"
    f.write_text(_wrdata_text())
    a = gmid.parse_wrdata(f, NAMES, 5)
    assert a.shape == (5, 1 + len(NAMES))


def test_missing_output_file(tmp_path):
    with pytest.raises(GmidError, match="ngspice output missing: .*nothing.dat"):
        gmid.parse_wrdata(tmp_path / "nothing.dat", NAMES, 5)


@pytest.mark.parametrize("case, text, match", [
    ("empty", "", "ngspice output empty"),
    ("wrong vectors", _wrdata_text(header=" v-sweep " + " ".join(gmid.vec_names(NFET, 2))),
     "garbled.*header"),
    ("short row", _wrdata_text().rstrip("\n").rsplit(" ", 3)[0] + "\n", "garbled.*fields"),
    ("not a number", _wrdata_text().replace("1.00000000e-06", "1.0000*000e-06", 1), "garbled.*not a number"),
    ("nan", _wrdata_text().replace("1.00000000e-06", "nan", 1), "garbled.*non-finite"),
    ("rows missing", _wrdata_text(rows=4), "4 rows, expected 5"),
])
def test_garbled_output_file(tmp_path, case, text, match):
    f = tmp_path / "garbled.dat"
    f.write_text(text)
    with pytest.raises(GmidError, match=match):
        gmid.parse_wrdata(f, NAMES, 5)


def test_truncated_real_output(nfet_tt, tmp_path):
    """A real wrdata file cut mid-line, as a killed run leaves it."""
    _, out = nfet_tt
    real = (out / "run" / "nfet_01v8_tt_L0.5.dat").read_text()
    f = tmp_path / "cut.dat"
    f.write_text(real[: len(real) // 2])
    with pytest.raises(GmidError, match="garbled|rows, expected"):
        gmid.parse_wrdata(f, NAMES, gmid.n_points(NFET))


def test_garbled_table_file(tmp_path):
    f = tmp_path / "nfet_01v8_tt_L4.csv"
    f.write_text("# not a table\nvgs,id\n0.1,oops\n")
    with pytest.raises(GmidError, match="gm/ID table garbled"):
        gmid.load_table(f)
    with pytest.raises(GmidError, match="gm/ID table missing"):
        gmid.load_table(tmp_path / "nfet_01v8_tt_L8.csv")


def test_ngspice_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(GmidError, match="ngspice not found on PATH"):
        gmid.run_sweep("nfet_01v8", "tt", tmp_path / "out")
    # the command line says so and exits non-zero
    p = subprocess.run([sys.executable, str(ROOT / "tools" / "gmid.py"), "--device", "nfet_01v8",
                        "--corner", "tt", "--out", str(tmp_path / "out")],
                       capture_output=True, text=True, env={"PATH": str(tmp_path)}, timeout=60)
    assert p.returncode != 0
    assert "ngspice not found on PATH" in p.stderr
    assert not (tmp_path / "out").exists()


def test_wrong_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(GmidError, match="model library not found: .*nokit"):
        gmid.run_sweep("nfet_01v8", "tt", tmp_path / "out")


def test_kit_root_unset(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(GmidError, match="PDK_ROOT is not set"):
        gmid.run_sweep("nfet_01v8", "tt", tmp_path / "out")


def test_ngspice_failure_writes_no_table(tmp_path):
    """A corner the library has no section for: ngspice stops with an error; no table may appear, and
    a table left by an earlier run is removed rather than left looking current."""
    out = tmp_path / "out"
    out.mkdir()
    stale = gmid.table_path(out, "nfet_01v8", "tt", 4.0)
    stale.write_text("old\n")
    with pytest.raises(GmidError, match="ngspice failed .*nokit"):
        gmid.run_sweep("nfet_01v8", "tt", out, corner=gmid.Corner("nokit", 27.0))
    assert not list(out.glob("*.csv"))
