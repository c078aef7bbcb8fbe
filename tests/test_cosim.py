"""Tests of the trim logic as a d_cosim model in ngspice: rtl/trim_sar.sv through
benches/inc/trim_logic.sp, built by mk/cosim.mk.

The decks (tests/cases/cosim_*.sp) run the logic against sky130 transistors: a 1 MHz CLK and
RST_N (released at 12 us) from PWL sources through 1 kOhm, and COMP from a transistor inverter
whose input is a made-up comparator (seq: trip point too high when TRIM > 10110), tied high
(stuck at 0) or tied low (stuck at 1). Each deck prints one COSIM_RESULT line; nothing else of
ngspice's output is read. A missing tool, a build failure, a time-out, a missing or garbled
result line fails the test: nothing here skips.

Sequence of the logic (rtl/trim_sar.sv), counting CLK rising edges after reset release:
bit 4 set at edge 17 (already set by the reset), decided at 20; bit 0 decided at edge 36, where
CAL_EN falls; BOOST_EN and CAL_DONE rise at edge 38. The first edge after release is the
deck's 13th (12.25 us), so CAL_EN falls 35 periods after it and 35.25 us after the release.
About 40 s in all, most of it the library build when it is not yet built.
"""
import math
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
COSIM_DIR = ROOT / "build" / "cosim"
SO = COSIM_DIR / "trim_sar_cosim.so"
CARD = COSIM_DIR / "trim_sar_cosim.mod"

BUILD_TIMEOUT_S = 900
DECK_TIMEOUT_S = 300

TARGET_CODE = 0b10110
PERIOD = 1e-6                    # the decks' CLK
EDGES_TO_CAL_EN = 35             # edge 36 counted from the first edge after release (edge 1)
EDGES_CAL_EN_TO_BOOST = 2        # WAIT_BOOST
# from a CLK crossing at vdd/2 to an output's crossing: d_cosim delay 1 ns, half of the
# bridge's 1 ns edge, the 1 kOhm x 20 fF input RC, the bridge threshold above mid-supply
OUT_DELAY_MAX = 10e-9

RESULT_KEYS = (
    "vin", "code_rst", "calen_rst", "boost_rst", "done_rst",
    "t_rel", "t_clk13", "t_clk14", "t_calen", "t_boost", "t_done",
    "code", "comp_edges", "trim_moves",
)
INTEGER_KEYS = {"code_rst", "calen_rst", "boost_rst", "done_rst", "code", "comp_edges", "trim_moves"}


class ResultError(Exception):
    """The deck's COSIM_RESULT line is missing, repeated, incomplete or garbled."""


def parse_result(stdout: str) -> dict:
    """The one COSIM_RESULT line of a deck's output, as numbers; anything else is an error."""
    lines = [l for l in stdout.splitlines() if l.startswith("COSIM_RESULT")]
    if len(lines) != 1:
        raise ResultError(f"expected one COSIM_RESULT line, found {len(lines)}")
    fields = lines[0].split()
    if fields[0] != "COSIM_RESULT":
        raise ResultError(f"garbled result line: {lines[0]!r}")
    values = {}
    for f in fields[1:]:
        key, sep, text = f.partition("=")
        if not sep or not key or key in values:
            raise ResultError(f"garbled field {f!r}")
        try:
            v = float(text)
        except ValueError:
            raise ResultError(f"not a number: {f!r}") from None
        if not math.isfinite(v):
            raise ResultError(f"not finite: {f!r}")
        if key in INTEGER_KEYS and v != round(v):
            raise ResultError(f"not an integer: {f!r}")
        values[key] = v
    if set(values) != set(RESULT_KEYS):
        missing = sorted(set(RESULT_KEYS) - set(values))
        extra = sorted(set(values) - set(RESULT_KEYS))
        raise ResultError(f"result keys: missing {missing}, unexpected {extra}")
    return values


def search_flagged(r: dict) -> bool:
    """The benches' warning: a search that ends on a range end or never saw COMP move."""
    return int(r["code"]) in (0b00000, 0b11111) or int(r["comp_edges"]) == 0


def _need(tool: str) -> str:
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not on PATH: the co-simulation cannot run")
    return path


def _run(cmd, cwd, timeout):
    try:
        return subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        pytest.fail(f"time-out after {timeout} s: {' '.join(map(str, cmd))}")


@pytest.fixture(scope="session")
def cosim_lib():
    """The library and its model card, built by mk/cosim.mk if needed."""
    for tool in ("make", "ngspice", "verilator"):
        _need(tool)
    p = _run(["make", "-f", "mk/cosim.mk", "cosim"], ROOT, BUILD_TIMEOUT_S)
    assert p.returncode == 0, f"make cosim failed:\n{p.stdout}\n{p.stderr}"
    assert SO.is_file(), f"make cosim left no {SO}"
    assert CARD.is_file(), f"make cosim left no {CARD}"
    assert f'simulation="{SO}"' in CARD.read_text(), f"{CARD} does not name {SO}"
    return SO


@lru_cache(maxsize=None)
def _deck(name: str, cwd: str):
    return _run(["ngspice", "-b", str(CASES / name)], cwd, DECK_TIMEOUT_S)


def run_case(name: str, cwd: Path = ROOT) -> dict:
    p = _deck(name, str(cwd))
    out = f"--- stdout\n{p.stdout}\n--- stderr\n{p.stderr}"
    assert p.returncode == 0, f"{name}: ngspice exit code {p.returncode}\n{out}"
    try:
        return parse_result(p.stdout)
    except ResultError as e:
        pytest.fail(f"{name}: {e}\n{out}")


def check_sequence(r: dict):
    """Reset state, timing of CAL_EN / BOOST_EN / CAL_DONE and a code that holds."""
    assert r["vin"] == pytest.approx(1.8, abs=1e-3)
    assert int(r["code_rst"]) == 0b10000, "TRIM during reset"
    assert (int(r["calen_rst"]), int(r["boost_rst"]), int(r["done_rst"])) == (1, 0, 0), \
        "CAL_EN, BOOST_EN, CAL_DONE during reset"
    assert r["t_rel"] == pytest.approx(12.001e-6, abs=2e-9), "RST_N release"
    period = r["t_clk14"] - r["t_clk13"]
    assert period == pytest.approx(PERIOD, abs=1e-9), "CLK period"
    # CAL_EN falls at the 36th edge after release
    lag = r["t_calen"] - (r["t_clk13"] + EDGES_TO_CAL_EN * period)
    assert 0 < lag < OUT_DELAY_MAX, f"CAL_EN falls {lag * 1e9:.1f} ns after edge 36"
    # about 36 us from reset release to the end of calibration
    assert 35.0e-6 < r["t_calen"] - r["t_rel"] < 36.5e-6, \
        f"calibration took {(r['t_calen'] - r['t_rel']) * 1e6:.2f} us"
    # CAL_EN falls, BOOST_EN rises two clock periods later, CAL_DONE with BOOST_EN
    assert r["t_boost"] - r["t_calen"] == pytest.approx(EDGES_CAL_EN_TO_BOOST * period, abs=1e-9), \
        "BOOST_EN must rise two periods after CAL_EN falls"
    assert r["t_done"] == pytest.approx(r["t_boost"], abs=1e-9), "CAL_DONE must rise with BOOST_EN"
    assert int(r["trim_moves"]) == 0, "TRIM moved after the end of calibration"


def test_parse_result_refuses_garbled_output():
    good = ("COSIM_RESULT " + " ".join(f"{k}=1" for k in RESULT_KEYS))
    assert parse_result("noise\n" + good + "\nmore noise\n")["code"] == 1
    bad = [
        "",                                                    # no result line
        good + "\n" + good,                                    # two result lines
        good.rsplit(" ", 1)[0],                                # a key missing
        good + " extra=1",                                     # an unexpected key
        good.replace("code=1", "code=x"),                      # not a number
        good.replace("code=1", "code=1.5"),                    # not an integer
        good.replace("t_rel=1", "t_rel=nan"),                  # not finite
        good.replace("t_rel=1", "t_rel1"),                     # no "="
        good.replace("COSIM_RESULT", "COSIM_RESULTS"),         # wrong tag
        good.replace("t_rel=1", "code=1"),                     # repeated key
    ]
    for text in bad:
        with pytest.raises(ResultError):
            parse_result(text)


def test_seq_finds_code(cosim_lib):
    r = run_case("cosim_seq.sp")
    assert int(r["code"]) == TARGET_CODE, f"final TRIM {int(r['code']):05b}, expected {TARGET_CODE:05b}"
    check_sequence(r)
    # decisions 0 1 0 0 1: COMP rises when bit 3 is set, falls when it is cleared and rises
    # when bit 0 is set; it falls again after CAL_EN, outside the search window
    assert int(r["comp_edges"]) == 3
    assert not search_flagged(r)


@pytest.mark.parametrize("deck, code", [("cosim_stuck0.sp", 0b11111), ("cosim_stuck1.sp", 0b00000)])
def test_stuck_comp(cosim_lib, deck, code):
    r = run_case(deck)
    assert int(r["code"]) == code, f"{deck}: final TRIM {int(r['code']):05b}, expected {code:05b}"
    check_sequence(r)
    assert int(r["comp_edges"]) == 0
    assert search_flagged(r), "a stuck COMP must be flagged"


def test_seq_from_another_directory(cosim_lib, tmp_path):
    """The library path resolves when ngspice runs away from the project root."""
    r = run_case("cosim_seq.sp", cwd=tmp_path)
    assert int(r["code"]) == TARGET_CODE
    check_sequence(r)


def _copy_decks(dst: Path):
    """The bench files in a project-shaped tree of their own, with no library built."""
    (dst / "benches" / "inc").mkdir(parents=True)
    (dst / "tests" / "cases").mkdir(parents=True)
    (dst / "build" / "cosim").mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "inc" / "trim_logic.sp", dst / "benches" / "inc")
    for name in ("cosim_common.sp", "cosim_seq.sp"):
        shutil.copy(CASES / name, dst / "tests" / "cases")
    return dst / "tests" / "cases"


def test_missing_library_fails(tmp_path):
    """A model card that names a missing .so: d_cosim only warns, the deck must fail."""
    _need("ngspice")
    cases = _copy_decks(tmp_path)
    so = tmp_path / "build" / "cosim" / "trim_sar_cosim.so"
    (tmp_path / "build" / "cosim" / "trim_sar_cosim.mod").write_text(
        f'.model trim_sar_cosim d_cosim simulation="{so}" delay=1n\n')
    p = _run(["ngspice", "-b", str(cases / "cosim_seq.sp")], cases, DECK_TIMEOUT_S)
    out = p.stdout + p.stderr
    assert p.returncode == 2, f"exit code {p.returncode}\n{out}"
    assert "COSIM_ERROR trim logic not running" in p.stdout, out
    assert "COSIM_RESULT" not in p.stdout, out
    assert "d_cosim failed to load" in out, out
    with pytest.raises(ResultError):
        parse_result(p.stdout)


def test_unbuilt_library_fails(tmp_path):
    """No build at all (no model card): ngspice itself stops on the missing include."""
    _need("ngspice")
    cases = _copy_decks(tmp_path)
    p = _run(["ngspice", "-b", str(cases / "cosim_seq.sp")], cases, DECK_TIMEOUT_S)
    out = p.stdout + p.stderr
    assert p.returncode != 0, f"exit code {p.returncode}\n{out}"
    assert "Could not find include file" in out, out
    assert "COSIM_RESULT" not in p.stdout, out
