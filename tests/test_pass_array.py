"""The committed pass array is the generator's output, and it repeats its unit with no m=."""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import gen_pass_array  # noqa: E402


def test_committed_netlist_is_generated():
    committed = (ROOT / "ip" / "pass_array.sp").read_text()
    assert committed == gen_pass_array.netlist(), "ip/pass_array.sp differs: run make pass_array"


def test_units_repeated_without_m():
    text = gen_pass_array.netlist()
    units = re.findall(r"^xu\d+ VIN GATE VOUT VSS pass_unit$", text, re.M)
    assert len(units) == gen_pass_array.N_UNITS
    assert not re.search(r"^x.*\bm\s*=", text, re.M | re.I)


def test_total_width():
    assert gen_pass_array.N_UNITS * gen_pass_array.FINGERS * gen_pass_array.W_FINGER == 1000.0
