#!/usr/bin/env python3
"""gm/ID tables of the SKY130 devices that kalm-rail is built from.

For each device and corner, writes one plain ngspice deck (build/gmid/run/<device>_<corner>.sp) that
holds one instance per channel length, sweeps VGS at a fixed VDS in one DC analysis (the model library
is read once per run), and writes the instances' operating-point vectors with `wrdata`. The vectors are
checked (names, row count, sweep grid, finite numbers, sign of the current) and then written as one CSV
per device/corner/L: build/gmid/<device>_<corner>_L<l>.csv, columns

    vgs [V], vds [V], id [A], gm [S], gds [S], gm_id [1/V], id_w [A/um], gm_gds [-], ft [Hz],
    cgg [F], vth [V]

For the PMOS the voltages and the current are magnitudes (VSG, VSD, current out of the drain), so every
table reads the same way. gm, gds and vth are the BSIM4 values at the model's inner nodes
(@m.xm<i>.msky130_fd_pr__<dev>[gm] and so on); the diffusion series resistance (about 75 ohm um per side)
takes a percent or two off the terminal gm at the highest current densities of the short devices.
cgg is the total gate capacitance: the intrinsic cgg plus the overlaps cgso + cgdo + cgbo (the
intrinsic cgg alone misses about 15 % of the gate capacitance of an L = 0.5 um device). fT = gm/(2 pi cgg).

Usage, from the project root:
    python3 tools/gmid.py [--out build/gmid] [--corner tt ...] [--device nfet_01v8 ...] [--summary]
    python3 tools/gmid.py --summary --no-run      (summary of tables already written)

Other scripts import it:
    from tools.gmid import load_table, lookup
    t = load_table("build/gmid/nfet_01v8_tt_L4.csv")
    lookup(t, gm_id=15)  ->  {'id_w': ..., 'gm_gds': ..., 'ft': ..., 'vgs': ...}

Any failure (no ngspice, no model library, ngspice error, output missing, short or garbled) stops the
run with a message and a non-zero exit; a table is either complete and checked or not written at all.
"""

import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

PDK = "sky130A"
DIFF = 0.29                      # um of drain/source diffusion beside the gate (junction area W x 0.29)
MAX_NGSPICE = 2                  # parallel ngspice processes, at most
RUN_TIMEOUT_S = 300              # one device/corner run: about 5 s of library load and a few s of sweep
Q_OVER_K = 1.602176634e-19 / 1.380649e-23   # q/k [K/V]

COLUMNS = ("vgs", "vds", "id", "gm", "gds", "gm_id", "id_w", "gm_gds", "ft", "cgg", "vth")
OP_PARAMS = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vth")   # asked of every instance

GMID_SUMMARY = (8.0, 10.0, 15.0, 20.0)


class GmidError(RuntimeError):
    """A sweep that could not be run, or an ngspice output that cannot be trusted."""


@dataclass(frozen=True)
class Device:
    model: str           # subcircuit name in the sky130 library
    pmos: bool
    w: float             # um, one finger
    lengths: tuple       # um
    vds: float           # V, magnitude, fixed during the sweep
    vsb: float           # V, source above bulk (bulk at 0 V); the PMOS has its bulk at the source
    vgs: tuple           # (start, stop) V of the swept magnitude
    step: float = 0.005  # V; 5 mV keeps the gm/ID curve smooth enough to interpolate linearly


@dataclass(frozen=True)
class Corner:
    process: str         # section of sky130.lib.spice
    temp: float          # C


DEVICES = {
    # native follower of the pass array: source at VOUT = 1.0 V above the grounded bulk, drain at
    # VIN = 1.62 V; W = 50 um is the pass unit's finger; the models cover L = 0.5-0.908 um only
    "nfet_03v3_nvt": Device("sky130_fd_pr__nfet_03v3_nvt", False, 50.0, (0.5, 0.9), 0.62, 1.0,
                            (-0.6, 1.4)),
    # core devices at VDS = 0.5 V: the headroom a current source or a mirror gets in a 1.0-1.62 V rail
    "nfet_01v8": Device("sky130_fd_pr__nfet_01v8", False, 5.0, (0.5, 1.0, 2.0, 4.0), 0.5, 0.0,
                        (0.0, 1.8)),
    "pfet_01v8": Device("sky130_fd_pr__pfet_01v8", True, 5.0, (0.5, 1.0, 2.0, 4.0), 0.5, 0.0,
                        (0.0, 1.8)),
}

CORNERS = {
    "tt": Corner("tt", 27.0),
    "ss_cold": Corner("ss", -40.0),
    "ff_hot": Corner("ff", 105.0),
}


def pdk_lib():
    """The combined sky130 model library under $PDK_ROOT; an error if it is not there."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GmidError("PDK_ROOT is not set")
    lib = Path(root) / PDK / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise GmidError(f"model library not found: {lib} (is PDK_ROOT={root} right?)")
    return lib


def find_ngspice():
    exe = shutil.which("ngspice")
    if exe is None:
        raise GmidError("ngspice not found on PATH; the gm/ID tables need ngspice (-b, batch mode)")
    return exe


def length_tag(l):
    """0.5 -> '0.5', 4.0 -> '4': the L part of a table's file name."""
    return f"{l:g}"


def table_path(out, name, corner, l):
    return Path(out) / f"{name}_{corner}_L{length_tag(l)}.csv"


def inner(dev, i):
    """The BSIM4 instance inside the library's subcircuit, as ngspice names it."""
    return f"m.xm{i}.m{dev.model}"


def vec_names(dev, i):
    return [f"@{inner(dev, i)}[{p}]" for p in OP_PARAMS]


def n_points(dev):
    return int(round((dev.vgs[1] - dev.vgs[0]) / dev.step)) + 1


def deck(dev, corner_name, lib, data_files):
    """A plain ngspice deck: one instance per L, one DC sweep, one wrdata file per instance."""
    c = CORNERS[corner_name] if isinstance(corner_name, str) else corner_name
    pol = "pfet: VSG swept, VSD fixed, bulk at the source" if dev.pmos else \
        f"nfet: VGS swept, VDS fixed, source {dev.vsb:g} V above the bulk"
    lines = [
        f"* gm/ID sweep of {dev.model}, process {c.process}, {c.temp:g} C ({pol})",
        "* GENERATED by tools/gmid.py; every L in one run so that the library is read once.",
        f".lib {lib} {c.process}",
        f".temp {c.temp:g}",
        "",
    ]
    if dev.pmos:
        lines += [
            "vs s 0 0",
            "* swept: v(s) - v(g) = VSG",
            "vg s g 0",
        ]
    else:
        lines += [
            f"* source above the grounded bulk: VSB = {dev.vsb:g} V",
            f"vs s 0 {dev.vsb:g}",
            "* swept: v(g) - v(s) = VGS",
            "vg g s 0",
        ]
    ad = dev.w * DIFF
    pd = 2 * (dev.w + DIFF)
    for i, l in enumerate(dev.lengths, start=1):
        lines.append(f"* L = {l:g} um: own drain source, so that each instance keeps VDS = {dev.vds:g} V")
        if dev.pmos:
            lines.append(f"vd{i} s d{i} {dev.vds:g}")
            bulk = "s"
        else:
            lines.append(f"vd{i} d{i} s {dev.vds:g}")
            bulk = "0"
        lines.append(f"xm{i} d{i} g s {bulk} {dev.model} w={dev.w:g} l={l:g} nf=1 "
                     f"ad={ad:g} as={ad:g} pd={pd:g} ps={pd:g}")
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set wr_precision=10"]
    for i, _ in enumerate(dev.lengths, start=1):
        lines.append("save " + " ".join(vec_names(dev, i)))
    lines.append(f"dc vg {dev.vgs[0]:g} {dev.vgs[1]:g} {dev.step:g}")
    for i, f in enumerate(data_files, start=1):
        lines.append(f"wrdata {f} " + " ".join(vec_names(dev, i)))
    lines += ["echo GMID_DONE", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_wrdata(path, names, rows):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames): the sweep column, then `names`.

    Returns a (rows, 1 + len(names)) array. Raises GmidError if the file is missing, empty, has other
    vectors than asked, another number of rows, or anything that is not a finite number.
    """
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"ngspice output missing: {path}")
    text = path.read_text(errors="replace").splitlines()
    lines = [ln for ln in text if ln.strip()]
    if not lines:
        raise GmidError(f"ngspice output empty: {path}")
    header = lines[0].split()
    want = [n.lower() for n in names]
    if len(header) != len(want) + 1 or [h.lower() for h in header[1:]] != want:
        raise GmidError(f"ngspice output garbled: {path}: header {header[:4]}... does not name the "
                        f"{len(want)} vectors asked for ({want[0]} ...)")
    data = []
    for k, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(header):
            raise GmidError(f"ngspice output garbled: {path} line {k}: {len(fields)} fields, "
                            f"expected {len(header)}")
        try:
            vals = [float(x) for x in fields]
        except ValueError:
            raise GmidError(f"ngspice output garbled: {path} line {k}: not a number: {ln.strip()[:60]}")
        if not all(math.isfinite(v) for v in vals):
            raise GmidError(f"ngspice output garbled: {path} line {k}: non-finite value")
        data.append(vals)
    if len(data) != rows:
        raise GmidError(f"ngspice output has {len(data)} rows, expected {rows}: {path}")
    return np.array(data)


def make_table(raw, dev, l):
    """Columns of one table from the raw wrdata array of one instance; checks the physics' signs."""
    vgs, idr, gm, gds, cgg_i, cgso, cgdo, cgbo, vth = raw.T
    grid = dev.vgs[0] + dev.step * np.arange(len(vgs))
    if not np.allclose(vgs, grid, atol=dev.step * 1e-3):
        raise GmidError(f"{dev.model} L={l:g}: sweep column is not the {dev.vgs} V grid")
    i_d = np.abs(idr)                        # BSIM4 reports the channel current positive for both types
    if np.any(idr <= 0):
        k = int(np.argmax(idr <= 0))
        raise GmidError(f"{dev.model} L={l:g}: non-positive drain current {idr[k]:g} A at "
                        f"|vgs| = {vgs[k]:g} V")
    if np.any(gm <= 0) or np.any(gds <= 0):
        raise GmidError(f"{dev.model} L={l:g}: non-positive gm or gds in the sweep")
    cgg = cgg_i + cgso + cgdo + cgbo
    if np.any(cgg <= 0):
        raise GmidError(f"{dev.model} L={l:g}: non-positive gate capacitance in the sweep")
    cols = {
        "vgs": vgs,
        "vds": np.full_like(vgs, dev.vds),
        "id": i_d,
        "gm": gm,
        "gds": gds,
        "gm_id": gm / i_d,
        "id_w": i_d / dev.w,
        "gm_gds": gm / gds,
        "ft": gm / (2 * math.pi * cgg),
        "cgg": cgg,
        "vth": np.abs(vth),
    }
    return cols


def write_table(path, cols, meta):
    """Write a checked table atomically (temporary file, then rename): never a partial CSV."""
    path = Path(path)
    tmp = path.with_suffix(".csv.tmp")
    head = [
        "# gm/ID table written by tools/gmid.py (ngspice DC sweep; see its docstring)",
        "# " + " ".join(f"{k}={v}" for k, v in meta.items()),
        "# units: V, V, A, S, S, 1/V, A/um, -, Hz, F, V (pfet: magnitudes VSG, VSD, current out of the drain)",
        ",".join(COLUMNS),
    ]
    body = [",".join(f"{cols[c][k]:.6e}" for c in COLUMNS) for k in range(len(cols["vgs"]))]
    tmp.write_text("\n".join(head + body) + "\n")
    os.replace(tmp, path)


@dataclass
class Table:
    cols: dict
    meta: dict = field(default_factory=dict)
    path: str = ""

    def __getitem__(self, name):
        return self.cols[name]


def load_table(path):
    """Read a table written by this script; raises GmidError if it is missing or not one."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"gm/ID table missing: {path} (run python3 tools/gmid.py)")
    meta, header, rows = {}, None, []
    for k, ln in enumerate(path.read_text().splitlines(), start=1):
        if not ln.strip():
            continue
        if ln.startswith("#"):
            for item in ln[1:].split():
                if "=" in item:
                    key, val = item.split("=", 1)
                    meta[key] = val
            continue
        if header is None:
            header = ln.strip().split(",")
            missing = [c for c in COLUMNS if c not in header]
            if missing:
                raise GmidError(f"gm/ID table garbled: {path}: no column(s) {missing}")
            continue
        try:
            vals = [float(x) for x in ln.split(",")]
        except ValueError:
            raise GmidError(f"gm/ID table garbled: {path} line {k}")
        if len(vals) != len(header) or not all(math.isfinite(v) for v in vals):
            raise GmidError(f"gm/ID table garbled: {path} line {k}")
        rows.append(vals)
    if header is None or len(rows) < 2:
        raise GmidError(f"gm/ID table garbled: {path}: no data rows")
    arr = np.array(rows)
    return Table({c: arr[:, header.index(c)] for c in header}, meta, str(path))


def _branch(table):
    """The part of the sweep from the gm/ID peak towards strong inversion, gm/ID strictly falling."""
    g = np.asarray(table["gm_id"])
    k0 = int(np.argmax(g))
    idx = [k0]
    for k in range(k0 + 1, len(g)):
        if g[k] < g[idx[-1]]:
            idx.append(k)
    return np.array(idx)


def lookup(table, gm_id, keys=("id_w", "gm_gds", "ft", "vgs")):
    """Values at a given gm/ID, linear in gm/ID between table rows, on the branch from the gm/ID peak
    (weak inversion) towards strong inversion. `table` is a Table or a path. A gm/ID outside the table
    raises ValueError. Returns a dict of floats (or of arrays when gm_id is an array)."""
    if not isinstance(table, Table):
        table = load_table(table)
    idx = _branch(table)
    g = np.asarray(table["gm_id"])[idx][::-1]          # rising, for np.interp
    q = np.asarray(gm_id, dtype=float)
    if np.any(q < g[0]) or np.any(q > g[-1]):
        raise ValueError(f"gm/ID {gm_id} outside the table's {g[0]:.3g}-{g[-1]:.3g} /V ({table.path})")
    out = {}
    for key in keys:
        y = np.asarray(table[key])[idx][::-1]
        if key in ("id_w", "ft"):                      # spans decades: interpolate the logarithm
            v = np.exp(np.interp(q, g, np.log(y)))
        else:
            v = np.interp(q, g, y)
        out[key] = float(v) if v.ndim == 0 else v
    return out


def thermal_gm_id_bound(temp_c):
    """q/kT [1/V]: the gm/ID of an ideal (n = 1) device in weak inversion, the bound of every device."""
    return Q_OVER_K / (temp_c + 273.15)


def check_weak_inversion(table, temp_c, floor=20.0):
    """Weak inversion: gm/ID must not exceed q/kT anywhere and must reach `floor` /V at the
    lowest current of the sweep. Returns the gm/ID at the lowest current; raises GmidError."""
    g = np.asarray(table["gm_id"])
    bound = thermal_gm_id_bound(temp_c)
    if np.max(g) > bound:
        raise GmidError(f"gm/ID {np.max(g):.2f} /V above the thermal bound q/kT = {bound:.2f} /V")
    g_low = float(g[int(np.argmin(table["id"]))])
    if g_low < floor:
        raise GmidError(f"gm/ID {g_low:.2f} /V at the lowest current, below {floor:g} /V: "
                        f"not weak inversion")
    return g_low


def square_law_ratio(table):
    """gm Vov / (2 ID): 1 for a square-law device, Vov = VGS - VTH with the model's VTH."""
    vov = np.asarray(table["vgs"]) - np.asarray(table["vth"])
    return np.asarray(table["gm"]) * vov / (2 * np.asarray(table["id"])), vov


def check_square_law(table, vov=(0.25, 0.45), tol=0.30):
    """Strong inversion of a long device: gm Vov/(2 ID) within 1 +- tol for Vov in the window, which
    must hold at least three rows. A factor of 2 in gm or ID (a wrong column, a lost W) fails.
    Returns the ratios in the window; raises GmidError."""
    r, v = square_law_ratio(table)
    sel = (v >= vov[0]) & (v <= vov[1])
    if np.count_nonzero(sel) < 3:
        raise GmidError(f"square-law check: fewer than 3 rows with Vov in {vov} V")
    bad = sel & (np.abs(r - 1) > tol)
    if np.any(bad):
        k = int(np.argmax(bad))
        raise GmidError(f"square-law check failed: gm*Vov/(2*ID) = {r[k]:.3f} at Vov = {v[k]:.3f} V "
                        f"(allowed 1 +- {tol:g})")
    return r[sel]


def _run_ngspice(exe, deck_path, log_path):
    try:
        p = subprocess.run([exe, "-b", deck_path.name], cwd=deck_path.parent, capture_output=True,
                           text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise GmidError(f"ngspice timed out after {RUN_TIMEOUT_S} s: {deck_path}")
    log = p.stdout + p.stderr
    log_path.write_text(log)
    errors = [ln.strip() for ln in log.splitlines() if ln.strip().lower().startswith("error")]
    if p.returncode != 0 or errors:
        msg = errors[0] if errors else (log.strip().splitlines() or ["(no output)"])[-1]
        raise GmidError(f"ngspice failed (exit {p.returncode}) on {deck_path}: {msg} (log: {log_path})")
    if "GMID_DONE" not in p.stdout:
        raise GmidError(f"ngspice stopped before the end of {deck_path} (log: {log_path})")


def run_sweep(name, corner_name, out="build/gmid", corner=None):
    """Run one device at one corner (all its L) and write its tables. Returns the table paths.
    `corner` overrides CORNERS[corner_name] (the tests use it to ask for a section that is not there)."""
    dev = DEVICES[name]
    c = corner if corner is not None else CORNERS[corner_name]
    exe = find_ngspice()
    lib = pdk_lib()
    out = Path(out)
    rundir = out / "run"
    rundir.mkdir(parents=True, exist_ok=True)
    tag = f"{name}_{corner_name}"
    paths = [table_path(out, name, corner_name, l) for l in dev.lengths]
    for p in paths:                      # a failed run must not leave an old table looking current
        p.unlink(missing_ok=True)
    data_files = [f"{tag}_L{length_tag(l)}.dat" for l in dev.lengths]
    for f in data_files:
        (rundir / f).unlink(missing_ok=True)
    deck_path = rundir / f"{tag}.sp"
    deck_path.write_text(deck(dev, c, lib, data_files))
    _run_ngspice(exe, deck_path, rundir / f"{tag}.log")
    tables = []
    for i, (l, f) in enumerate(zip(dev.lengths, data_files), start=1):
        raw = parse_wrdata(rundir / f, vec_names(dev, i), n_points(dev))
        tables.append(make_table(raw, dev, l))
    for l, cols, p in zip(dev.lengths, tables, paths):
        meta = {"device": dev.model, "corner": corner_name, "process": c.process, "temp": f"{c.temp:g}",
                "w": f"{dev.w:g}", "l": f"{l:g}", "vds": f"{dev.vds:g}", "vsb": f"{dev.vsb:g}"}
        write_table(p, cols, meta)
    return paths


def summary_lines(out, names, corners):
    rows = ["device         corner   L/um  gm/ID  ID/W(A/um)  gm/gds   fT(Hz)    VGS(V)"]
    for name in names:
        for cn in corners:
            for l in DEVICES[name].lengths:
                t = load_table(table_path(out, name, cn, l))
                for g in GMID_SUMMARY:
                    try:
                        v = lookup(t, g)
                        rows.append(f"{name:14s} {cn:8s} {l:4g}  {g:5g}  {v['id_w']:10.3e}  "
                                    f"{v['gm_gds']:6.1f}  {v['ft']:9.3e}  {v['vgs']:6.3f}")
                    except ValueError:
                        top = float(np.max(t["gm_id"]))
                        rows.append(f"{name:14s} {cn:8s} {l:4g}  {g:5g}  (above the peak gm/ID "
                                    f"{top:.1f} of this table)")
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description="gm/ID tables of the kalm-rail SKY130 devices (ngspice).")
    ap.add_argument("--out", default="build/gmid", help="output directory (default build/gmid)")
    ap.add_argument("--corner", nargs="+", choices=sorted(CORNERS), default=list(CORNERS))
    ap.add_argument("--device", nargs="+", choices=sorted(DEVICES), default=list(DEVICES))
    ap.add_argument("--summary", action="store_true",
                    help="print ID/W, gm/gds, fT at gm/ID = 8, 10, 15, 20 for every table")
    ap.add_argument("--no-run", action="store_true", help="with --summary: read existing tables only")
    args = ap.parse_args(argv)
    if args.no_run and not args.summary:
        ap.error("--no-run only goes with --summary")
    jobs = [(d, c) for d in args.device for c in args.corner]
    try:
        if not args.no_run:
            find_ngspice()
            pdk_lib()
            t0 = time.monotonic()
            with ThreadPoolExecutor(max_workers=MAX_NGSPICE) as ex:
                futs = [ex.submit(run_sweep, d, c, args.out) for d, c in jobs]
                failures = []
                for (d, c), f in zip(jobs, futs):
                    try:
                        for p in f.result():
                            print(f"wrote {p}")
                    except GmidError as e:
                        failures.append(f"{d}/{c}: {e}")
            if failures:
                raise GmidError("; ".join(failures))
            print(f"{len(jobs)} runs in {time.monotonic() - t0:.1f} s")
        if args.summary:
            print("\n".join(summary_lines(args.out, args.device, args.corner)))
    except GmidError as e:
        print(f"gmid.py: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
