#!/usr/bin/env python3
"""Crossings and mismatch reports"""

import argparse
import csv
import datetime
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ReportError(Exception):
    """An input that the report can't be written from."""


def spice_number(text):
    """A SPICE number such as 100p, 10m, 1meg or 1.62, as a float."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*\s*", str(text), re.I)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def same_number(first, second):
    return math.isclose(first, second, rel_tol=1e-6, abs_tol=1e-15)


def load_config(path, root=ROOT):
    """A signoff configuration with its included files: tables merge, arrays of tables add up."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None
    included = config.pop("include", [])
    whole = {}
    for other in [included] if isinstance(included, str) else included:
        _merge(whole, load_config(root / other, root))
    return _merge(whole, config)


def _merge(into, other):
    for key, value in other.items():
        if isinstance(value, dict) and isinstance(into.get(key), dict):
            _merge(into[key], value)
        elif isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        else:
            into[key] = value
    return into


def deck_defaults(deck):
    """The deck's own .param values that are plain numbers; the last one of a name wins."""
    found = {}
    for line in Path(deck).read_text(errors="replace").splitlines():
        if re.match(r"\s*\.param\b", line, re.I):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}']+)", line):
                try:
                    found[name.lower()] = spice_number(value)
                except ValueError:
                    pass
    return found


def read_values(path):
    """(row, where, value) of a values.csv that signoff wrote; anything else in it is an error."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise ReportError(f"{path}: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise ReportError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    found = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER) or not line[0] or not line[1]:
            raise ReportError(f"{path}, line {number}: {len(line)} fields where {len(VALUES_HEADER)} are due")
        try:
            value = float(line[2])
        except ValueError:
            raise ReportError(f"{path}, line {number}: the value {line[2]!r} is not a number") from None
        found.append((line[0], line[1], value))
    return found


@dataclass(frozen=True)
class Point:
    corner: str
    changes: tuple = ()
    seed: int = 0

    @property
    def conditions(self):
        return tuple((name, value) for name, value in self.changes if name not in ("vdd", "temp"))


def parse_where(where):
    """signoff's 'corner name=value ... sample N' as a Point."""
    words = where.split()
    if not words:
        raise ReportError("an empty place in values.csv")
    seed, changes = 0, []
    if len(words) >= 3 and words[-2] == "sample":
        seed, words = int(words[-1]), words[:-2]
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals:
            raise ReportError(f"the place {where!r} has {word!r} where name=value is due")
        changes.append((name.lower(), spice_number(value)))
    return Point(words[0], tuple(changes), seed)


@dataclass
class Limit:
    row: str
    low: float = None
    high: float = None
    stretch: bool = False
    binding: bool = True
    note: str = ""

    def missed(self, value):
        return math.isnan(value) or (self.low is not None and value < self.low) or (self.high is not None and value > self.high)

    def worst(self, values):
        """The value furthest on the wrong side of this limit, or nearest to crossing it."""
        if self.high is not None and self.low is not None:
            return max(values, key=lambda value: max(value - self.high, self.low - value))
        return max(values) if self.high is not None else min(values)

    def text(self):
        if self.low is not None and self.high is not None:
            bound = f"{self.low:g} to {self.high:g}"
        else:
            bound = f"≥ {self.low:g}" if self.low is not None else f"≤ {self.high:g}"
        kind = "stretch " if self.stretch else "" if self.binding else "reference "
        return f"{kind}{bound} ({self.row}{', ' + self.note if self.note else ''})"


class Limits:
    """The rows of a configuration, and which of them a figure faces at a corner and conditions."""

    def __init__(self, config, corners, defaults):
        self.rows = [row for row in config.get("spec", []) if "min" in row or "max" in row]
        self.locked_corners = {corner["name"] for corner in config.get("corner", [])}
        self.corners = corners
        self.defaults = defaults

    def facing(self, figure, point):
        bench = figure.split(".")[0]
        found = []
        for row in self.rows:
            if row.get("figure") != figure or not self._conditions_match(row, bench, point):
                continue
            listed = set(row.get("corners", []))
            binding = not listed or listed >= self.locked_corners or point.corner in listed
            note = self._note(row)
            if not binding:
                note = ", ".join(filter(None, [note, f"binds at {', '.join(row['corners'])} only"]))
            found.append(Limit(row["name"], row.get("min"), row.get("max"), bool(row.get("stretch")), binding, note))

        # drop a reference row that a binding row already shows
        held = {(limit.low, limit.high) for limit in found if limit.binding}
        return [limit for limit in found if limit.binding or (limit.low, limit.high) not in held]

    def _note(self, row):
        at = row.get("at", {})
        return ", ".join(f"{name} {value}" for name, value in at.items() if name in ("vdd", "temp"))

    def _conditions_match(self, row, bench, point):
        corner = self.corners[point.corner]
        changes = dict(point.changes)
        effective = {"vdd": changes.get("vdd", corner["vdd"]), "temp": changes.get("temp", corner["temp"])}
        wanted = {name.lower(): value if isinstance(value, list) else [value] for name, value in row.get("at", {}).items()}
        defaults = self.defaults.get(bench, {})
        for name in set(wanted) | set(dict(point.conditions)):
            have = effective[name] if name in effective else changes.get(name, defaults.get(name))
            allowed = [spice_number(value) for value in wanted[name]] if name in wanted else [defaults.get(name)]
            if have is None or None in allowed or not any(same_number(have, value) for value in allowed):
                return False
        return True


def worst_of(values, limits):
    """The value shown for a figure printed more than once: the worst against its binding limits,
    else against any limit it has; None where it has no limit and its values differ."""
    ranked = sorted(limits, key=lambda limit: (not limit.binding, limit.stretch))
    if len(set(values)) == 1 or not ranked:
        return values[0] if len(set(values)) == 1 else None
    return ranked[0].worst(values)


def number_text(value):
    if math.isnan(value):
        return "nan"
    if value != 0 and (abs(value) >= 1e5 or abs(value) < 1e-3):
        return f"{value:.3e}"
    return f"{value:.4g}"


def condition_text(conditions):
    return " ".join(f"{name}={_engineering(value)}" for name, value in conditions) or "default"


def _engineering(value):
    for suffix, scale in (("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12)):
        if value != 0 and abs(value) < 1 and abs(value) >= scale:
            return f"{value / scale:g}{suffix}"
    return f"{value:g}"


def read_sums(path):
    """sha1sum's output as {file: sum}."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error}; run the sweep through its make target") from None
    found = {}
    for line in filter(str.strip, lines):
        parts = line.split(None, 1)
        if len(parts) != 2 or not re.fullmatch(r"[0-9a-f]{40}", parts[0]):
            raise ReportError(f"{path}: {line!r} is not a sha1sum line")
        found[parts[1].strip()] = parts[0]
    return found


def mark_versions(folder, runs):
    """Number the circuits that the runs saw: v0 is the one at the start of the sweep."""
    start = read_sums(folder / "sums.start")
    seen = [start]
    for run in sorted(runs, key=lambda run: run.started):
        if run.sums is None:
            continue
        if run.sums not in seen:
            seen.append(run.sums)
        run.version = seen.index(run.sums)
    return seen


def source_text(folder, runs):
    """Commit, working-tree state, and the circuits that the runs saw."""
    lines = ["| | time (UTC) | commit | uncommitted changes (git status) |", "|---|---|---|---|"]
    for when in ("start", "end"):
        path = folder / f"source.{when}"
        if not path.exists():
            raise ReportError(f"{path} is missing: run the sweep through its make target")
        recorded = path.read_text().splitlines()
        status = "; ".join(line.strip() for line in recorded[2:]) or "clean"
        lines.append(f"| {when} | {recorded[0]} | {recorded[1] if len(recorded) > 1 else '?'} | {status} |")
    seen = mark_versions(folder, runs)
    unknown = [run for run in runs if run.version is None]
    lines.append("")
    if len(seen) == 1 and not unknown:
        lines.append("Every run saw the circuit, benches and logic as they were at the start (v0).")
        return "\n".join(lines)
    lines += ["The sources changed while the sweep ran. Each run's files were summed just before it started, and a "
              "figure from a run that saw another version than v0 carries it, as (v1).", "",
              "| version | runs | first run (UTC) | files changed since the start |", "|---|---|---|---|"]
    for number, sums in enumerate(seen):
        saw = [run for run in runs if run.version == number]
        first = min((run.started for run in saw), default=None)
        when = datetime.datetime.fromtimestamp(first, datetime.timezone.utc).strftime("%H:%M:%S") if first else ""
        changed = sorted(name for name in set(sums) | set(seen[0]) if sums.get(name) != seen[0].get(name))
        lines.append(f"| v{number} | {len(saw)} | {when} | {', '.join(changed) or 'none'} |")
    if unknown:
        lines += ["", f"{len(unknown)} runs recorded no sums, so the circuit they saw is not known; they carry (v?)."]
    return "\n".join(lines)


def version_mark(run):
    return "" if run.version == 0 else " (v?)" if run.version is None else f" (v{run.version})"


@dataclass
class Run:
    bench: str
    corner: str
    label: str
    folder: Path
    conditions: tuple = ()
    values: list = field(default_factory=list)
    failure: str = ""
    sums: dict = None
    started: float = 0.0
    version: int = None


def label_conditions(label):
    """The conditions that a run's folder name BENCH+NAME-VALUE+... gives, sorted as signoff sorts them."""
    found = []
    for word in label.split("+")[1:]:
        name, dash, value = word.partition("-")
        if not dash:
            raise ReportError(f"the run {label!r} has {word!r} where NAME-VALUE is due")
        found.append((name.lower(), spice_number(value)))
    return tuple(sorted(found))


def collect_runs(runs):
    """Every run folder under runs/CORNER/, with its values or the reason it has none."""
    if not runs.is_dir():
        raise ReportError(f"{runs} is not a folder of runs")
    found = []
    for log in sorted(runs.glob("*/*.log")):
        folder = log.with_suffix("")
        run = Run(folder.name.split("+")[0], folder.parent.name, folder.name, folder, label_conditions(folder.name))
        csv_path = folder / "spec" / "values.csv"
        if csv_path.exists():
            run.values = read_values(csv_path)
        for _, where, _ in run.values:
            point = parse_where(where)
            if point.corner != run.corner or point.conditions != run.conditions:
                raise ReportError(f"{csv_path}: values at {where!r} in the run {run.corner}/{run.label}")
        sums = folder.with_suffix(".sums")
        if sums.exists():
            run.sums, run.started = read_sums(sums), sums.stat().st_mtime
        rc = folder.with_suffix(".rc")
        status = rc.read_text().strip() if rc.exists() else "unknown"
        if not run.values:
            run.failure = f"no figures (signoff exit status {status}): {first_fault(log)}"
        found.append(run)
    if not found:
        raise ReportError(f"{runs} holds no run logs")
    return found


def first_fault(log):
    """The line of signoff's output that says why a run gave nothing."""
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    telling = [line for line in lines if not line.startswith(("row ", "Not a sign-off"))]
    text = (telling or lines or ["signoff printed nothing"])[0]
    return text if len(text) <= 400 else text[:400] + " ..."


def figure_rows(config):
    """The configuration's rows that only carry a figure: their name is the figure."""
    return {row["name"] for row in config.get("spec", []) if row.get("name") == row.get("figure")}


def corner_table(config, names):
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    lines = ["| crossing | process | supply (V) | temperature (C) | res and cap |", "|---|---|---|---|---|"]
    for name in names:
        corner = corners[name]
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']} | {corner.get('res', 'typ')} |")
    return "\n".join(lines)


def check_alike(config, limits_config):
    """The sweep's blocks, benches and named corners must be the limits configuration's, or its limits
    would be applied to another circuit or corner."""
    locked = {corner["name"]: corner for corner in limits_config.get("corner", [])}
    for corner in config.get("corner", []):
        if corner["name"] in locked and corner != locked[corner["name"]]:
            raise ReportError(f"corner {corner['name']} differs from the one in the limits configuration")
    for key in ("cell", "library"):
        if config.get(key) != limits_config.get(key):
            raise ReportError(f"the {key} entries of the sweep differ from the limits configuration's")
    benches = {bench["name"]: bench for bench in limits_config.get("bench", [])}
    for bench in config.get("bench", []):
        if bench != benches.get(bench["name"]):
            raise ReportError(f"bench {bench['name']} differs from the limits configuration's")


def setting_up(args):
    config, limits_config = load_config(args.config), load_config(args.limits)
    check_alike(config, limits_config)
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    defaults = {bench["name"]: deck_defaults(ROOT / bench["deck"]) for bench in config.get("bench", []) if "deck" in bench}
    return config, Limits(limits_config, corners, defaults)


def netlist_text(config):
    """Which blocks ran extracted and which as schematics, by the sweep's configuration."""
    drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell or "mag_path" in cell]
    if not drawn:
        return "Every block ran as its schematic, with estimated wire loads."
    return (f"{', '.join(drawn)} ran as extracted from their layouts; every other block ran as its schematic, "
            "with estimated wire loads.")


def header(title, command, runs):
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return [f"# {title}", "",
            f"Generated by `{command}` at {now}, with tools/sweep_report.py from the runs in {runs}. "
            "Do not edit: run the command again.", ""]


def crossings_report(args):
    config, limits = setting_up(args)
    runs = collect_runs(Path(args.runs))
    source = source_text(Path(args.runs), runs)
    order = [corner["name"] for corner in config.get("corner", [])]
    unknown = {run.corner for run in runs} - set(order)
    if unknown:
        raise ReportError(f"runs at corners that {args.config} does not define: {', '.join(sorted(unknown))}")
    crossings = [name for name in order if any(run.corner == name for run in runs)]
    carried = figure_rows(config)
    row_order = [row["name"] for row in config.get("spec", [])]
    bench_order = [bench["name"] for bench in config.get("bench", [])]

    # gather each run's figures under its bench and conditions
    table = {}
    for run in runs:
        print(f"sweep_report: {run.corner} {run.label}: " + (f"FAILED, {run.failure}" if run.failure else f"{len(run.values)} values"))
        entry = table.setdefault((run.bench, run.conditions), {})[run.corner] = {"run": run, "figures": {}}
        for row, where, value in run.values:
            if row in carried:
                entry["point"] = parse_where(where)
                entry["figures"].setdefault(row, []).append(value)

    misses, stretch_misses, body = [], [], []
    for bench in sorted({key[0] for key in table}, key=lambda name: (bench_order.index(name) if name in bench_order else len(bench_order), name)):
        body += [f"### {bench}", "", "| conditions | figure | limits | " + " | ".join(crossings) + " |",
                 "|---" * (3 + len(crossings)) + "|"]
        for key in sorted(key for key in table if key[0] == bench):
            printed = {figure for entry in table[key].values() for figure in entry["figures"]}
            for figure in sorted(printed, key=row_order.index) or ["(none)"]:
                shown, cells = {}, []
                for crossing in crossings:
                    outcome = _cell(table[key].get(crossing), figure, limits, shown)
                    cells.append(outcome[0])
                    for kind, value, limit in outcome[1]:
                        (misses if kind == "miss" else stretch_misses).append((bench, key[1], crossing, figure.split(".", 1)[-1], value, limit))
                limit_text = "; ".join(limit.text() for limit in shown.values())
                body.append(f"| {condition_text(key[1])} | {figure.split('.', 1)[-1]} | {limit_text} | " + " | ".join(cells) + " |")
        body.append("")

    failures = [run for run in runs if run.failure]
    lines = header("Crossings of the ranges", args.command, args.runs)
    lines += ["Each block's shortest bench ran once, without mismatch, at each crossing of the ranges below, "
              f"outside CI. {netlist_text(config)} A figure is held to every row of "
              f"{args.limits} that binds it at that corner and those conditions. A row that the configuration "
              "binds to other corners alone is shown as reference and judged nowhere here. A run that gave no "
              "figures is written as FAILED, and its cause is listed.", "", "## Crossings", "",
              corner_table(config, crossings), "", "## Source", "", source, "",
              "## Summary", "", "| crossing | runs | failed | misses |", "|---|---|---|---|"]
    for crossing in crossings:
        here = [run for run in runs if run.corner == crossing]
        lines.append(f"| {crossing} | {len(here)} | {sum(bool(run.failure) for run in here)} | "
                     f"{sum(miss[2] == crossing for miss in misses)} |")
    lines += ["", "## Misses", ""]
    if misses:
        lines += ["| bench | conditions | crossing | figure | value | limit |", "|---|---|---|---|---|---|",
                  *[f"| {bench} | {condition_text(conditions)} | {crossing} | {figure} | {value} | {limit} |"
                    for bench, conditions, crossing, figure, value, limit in misses]]
    else:
        lines.append("No figure missed a binding row.")
    lines += ["", "## Runs that failed", ""]
    if failures:
        lines += ["| crossing | run | cause |", "|---|---|---|",
                  *[f"| {run.corner} | {run.label} | {run.failure.replace('|', '/')} |" for run in failures]]
    else:
        lines.append("Every run gave its figures.")
    if stretch_misses:
        lines += ["", "Stretch rows missed (printed, gating nothing):", "",
                  *[f"- {bench} {condition_text(conditions)} at {crossing}: {figure} {value} against {limit}"
                    for bench, conditions, crossing, figure, value, limit in stretch_misses]]
    lines += ["", "## Figures", "", "A miss is marked **MISS**; a figure that its run did not print is shown as none.", "", *body]
    Path(args.output).write_text("\n".join(lines).rstrip() + "\n")
    print(f"sweep_report: wrote {args.output}: {len(runs)} runs, {len(failures)} failed, {len(misses)} misses")
    return 1 if failures else 0


def _cell(entry, figure, limits, shown):
    """The text of one figure at one crossing, and its misses as (kind, value, limit)."""
    if entry is None:
        return "not run", []
    if entry["run"].failure:
        return "FAILED", []
    facing = limits.facing(figure, entry.get("point", Point(entry["run"].corner, entry["run"].conditions)))
    for limit in facing:
        shown.setdefault(limit.row, limit)
    binding = [limit for limit in facing if limit.binding and not limit.stretch]
    values = entry["figures"].get(figure)
    if not values:
        text = "none" + version_mark(entry["run"])
        if binding:
            return f"**{text} MISS**", [("miss", text, binding[0].text())]
        return text, []
    value = worst_of(values, facing)
    text = (number_text(value) if value is not None else " / ".join(map(number_text, values))) + version_mark(entry["run"])
    found = [("miss", text, limit.text()) for limit in binding if any(map(limit.missed, values))]
    found += [("stretch", text, limit.text()) for limit in facing if limit.stretch and any(map(limit.missed, values))]
    if any(kind == "miss" for kind, _, _ in found):
        return f"**{text} MISS**", found
    return (f"{text} (stretch missed)" if found else text), found


def summary(values):
    """Mean, sigma (n - 1), least and greatest of one figure's samples."""
    if len(values) < 2:
        raise ReportError("a sigma needs two samples or more")
    return statistics.fmean(values), statistics.stdev(values), min(values), max(values)


def margin_in_sigma(limit, mean, sigma):
    """How many sigma the mean lies inside the limit (negative: outside); the nearer side of a window."""
    sides = []
    if limit.low is not None:
        sides.append(mean - limit.low)
    if limit.high is not None:
        sides.append(limit.high - mean)
    nearest = min(sides)
    if sigma == 0:
        return math.inf if nearest > 0 else -math.inf
    return nearest / sigma


def _margin_text(margin):
    return f"{margin:.2f}" if abs(margin) < 1000 else number_text(margin)


def mismatch_report(args):
    config, limits = setting_up(args)
    runs = collect_runs(Path(args.runs))
    source = source_text(Path(args.runs), runs)
    carried = figure_rows(config)
    lines = header("Mismatch", args.command, args.runs)
    lines += ["Each bench ran at the locked corners below, once for each fixed seed of the kit's mismatch "
              f"models. {netlist_text(config)} Every figure's spread is held to the rows of "
              f"{args.limits} that bind it there; sigma is the sample standard deviation, and the margin is the "
              "distance from the mean to the nearer side of the limit, in sigma (negative when the mean is "
              "outside). Every sample that missed a binding row is listed with all its figures.", "",
              "## Source", "", source, ""]
    failures, failing_total = [], 0
    for run in runs:
        print(f"sweep_report: {run.corner} {run.label}: {len(run.values)} values{' (failed)' if run.failure else ''}")
        lines += [f"## {run.bench} at {run.corner}", ""]
        if run.version != 0:
            lines += [f"This run saw the sources at version {version_mark(run).strip(' ()')} (see Source).", ""]
        if run.failure:
            failures.append(run)
            lines += [f"FAILED: {run.failure}", ""]
            continue
        samples, nominal = {}, []
        for row, where, value in run.values:
            if row not in carried:
                continue
            point = parse_where(where)
            if point.seed:
                samples.setdefault(point.seed, {}).setdefault(row, []).append(value)
            else:
                nominal.append((row, point, value))
        if not samples:
            failures.append(run)
            lines += ["FAILED: the run holds no mismatch samples", ""]
            continue
        figures = [row["name"] for row in config["spec"] if row["name"] in carried and row["name"].split(".")[0] == run.bench]
        point = next(parse_where(where) for row, where, _ in run.values if parse_where(where).seed)
        seeds = sorted(samples)
        lines += [f"{len(seeds)} samples, seeds {seeds[0]} to {seeds[-1]}.", "",
                  "| figure | samples | mean | sigma | min | max | limit | margin (sigma) |", "|---|---|---|---|---|---|---|---|"]
        failing = {}
        for figure in figures:
            values = {seed: samples[seed][figure] for seed in seeds if figure in samples[seed]}
            facing = limits.facing(figure, point)
            if not values:
                lines.append(f"| {figure.split('.', 1)[1]} | **none printed** | | | | | {'; '.join(l.text() for l in facing)} | |")
                continue
            flat = [value for group in values.values() for value in group]
            mean, sigma, least, greatest = summary(flat) if len(flat) > 1 else (flat[0], 0.0, flat[0], flat[0])
            binding = [limit for limit in facing if limit.binding and not limit.stretch]
            margins = "; ".join(_margin_text(margin_in_sigma(limit, mean, sigma)) for limit in facing if limit.binding)
            for seed, group in values.items():
                if any(limit.missed(value) for limit in binding for value in group):
                    failing.setdefault(seed, set()).add(figure.split(".", 1)[1])
            missing = len(seeds) - len(values)
            count = f"{len(values)}" + (f" (**{missing} gave none**)" if missing else "")
            lines.append(f"| {figure.split('.', 1)[1]} | {count} | {number_text(mean)} | {number_text(sigma)} | {number_text(least)} | "
                         f"{number_text(greatest)} | {'; '.join(l.text() for l in facing)} | {margins} |")
        lines.append("")
        if nominal:
            lines += ["Runs of the same bench without mismatch (rows of the configuration at other conditions): " + "; ".join(
                f"{row.split('.', 1)[1]} = {number_text(value)} at {condition_text(point.changes)}" for row, point, value in nominal) + ".", ""]
        failing_total += len(failing)
        if failing:
            names = [figure.split(".", 1)[1] for figure in figures]
            lines += [f"{len(failing)} of {len(seeds)} samples missed a binding row:", "",
                      "| seed | missed | " + " | ".join(names) + " |", "|---" * (2 + len(names)) + "|"]
            for seed in sorted(failing):
                cells = [" / ".join(map(number_text, samples[seed].get(figure, []))) or "none" for figure in figures]
                lines.append(f"| {seed} | {', '.join(sorted(failing[seed]))} | " + " | ".join(cells) + " |")
            lines.append("")
        else:
            lines += ["No sample missed a binding row.", ""]
    Path(args.output).write_text("\n".join(lines).rstrip() + "\n")
    print(f"sweep_report: wrote {args.output}: {len(runs)} runs, {len(failures)} failed, {failing_total} failing samples")
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/crossings.md or doc/mismatch.md from signoff's values.csv")
    parser.add_argument("report", choices=["crossings", "mismatch"])
    parser.add_argument("--config", required=True, help="the sweep's configuration (its corners and benches)")
    parser.add_argument("--limits", required=True, help="the configuration whose rows hold the limits")
    parser.add_argument("--runs", required=True, help="folder of CORNER/RUN.log, RUN.rc and RUN/spec/values.csv")
    parser.add_argument("--command", required=True, help="the command that made the runs, for the header")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        return (crossings_report if args.report == "crossings" else mismatch_report)(args)
    except ReportError as error:
        print(f"sweep_report: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
