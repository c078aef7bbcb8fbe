#!/usr/bin/env python3
"""Crossings and mismatch records"""

import argparse
import os
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"(met|missed|measured)( on the schematic)?( \(stretch\))?")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|nan|[-+]?inf")
ABSOLUTE = re.compile(r"(?<![\w.$~])/(?:[\w.+-]+/)+([\w.+-]+)")
CELL_BREAK = re.compile(r"(?<!\\)\|")

TITLES = {"crossings": "Crossings of the ranges", "mismatch": "Mismatch"}
ABOUT = {
    "crossings": "Each bench ran once, without mismatch, at each corner below, outside CI. A run's name gives its "
                 "conditions: BENCH+NAME-VALUE sets NAME to VALUE for every row of the bench. signoff sim --corner "
                 "runs every row of a bench at the corner it is given, also a row that the specification binds at "
                 "fewer corners (row 5 at typical, say), and a row that sets its own supply runs at that supply, as "
                 "Where shows.",
    "mismatch": "Each bench ran at the corners below with fixed seeds of the kit's mismatch models, as many as the "
                "command gives. A row with samples is judged on every sample: Worst is the worst sample, Where names "
                "it, and Least and Greatest bound the samples. A row without samples ran once, without mismatch.",
}


class RunFailed(Exception):
    pass


def relative(text):
    """Text with this machine's paths named from the project's root, the kit's root or by file name."""
    text = str(text).replace(f"{ROOT}/", "").replace(str(ROOT), ".")
    if os.environ.get("PDK_ROOT"):
        text = text.replace(os.environ["PDK_ROOT"].rstrip("/"), "$PDK_ROOT")
    return ABSOLUTE.sub(r"\1", text)


def shown(folder):
    """A folder as a record may name it."""
    folder = folder.resolve()
    return str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else f"{folder.name} (outside the project)"


def read_table(table):
    """signoff's rows in a spec/table.md, each a dict of its columns."""
    lines = [line.strip() for line in table.read_text().splitlines() if line.strip()]
    split = [[cell.strip() for cell in CELL_BREAK.split(line[1:-1])] for line in lines]
    if split[:2] != [COLUMNS, ["---"] * len(COLUMNS)]:
        raise RunFailed("spec/table.md has no signoff table header")
    rows = []
    for line, cells in zip(lines[2:], split[2:]):
        row = dict(zip(COLUMNS, cells))
        numbers = [row["Worst"], row["Least"], row["Greatest"]] if len(cells) == len(COLUMNS) else []
        measured = STATUS.fullmatch(row.get("Status", "")) and all(NUMBER.fullmatch(number) for number in numbers)
        blank = row.get("Status", "").startswith("not measured") and not any(numbers)
        if not (line.startswith("|") and line.endswith("|") and numbers and (measured or blank)):
            raise RunFailed(f"spec/table.md: unreadable line {relative(line)!r}")
        rows.append(row)
    if not rows:
        raise RunFailed("spec/table.md holds no row")
    return rows


def missed(row):
    return row["Status"].startswith("missed") and not row["Status"].endswith("(stretch)")


def met(row):
    return row["Status"].startswith("met") and not row["Status"].endswith("(stretch)")


def cause(log):
    """The first line of a run's log that tells why it failed, else its last line."""
    try:
        lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    except OSError:
        return "no log"
    told = [line for line in lines if re.search(r"error|fail|timed out|no bench|cannot|can't|no value", line, re.I)]
    return relative((told or lines[-1:] or ["an empty log"])[0])[:240]


def read_run(run):
    """signoff's rows of one run; RunFailed when the run has no exit status, no readable table, or an
    error status that no missed row accounts for (signoff sim exits 1 when a row is missed)."""
    try:
        status = int(Path(f"{run}.rc").read_text())
    except (OSError, ValueError):
        raise RunFailed(f"no exit status, the run did not finish ({cause(Path(f'{run}.log'))})") from None
    try:
        rows = read_table(run / "spec" / "table.md")
    except OSError:
        raise RunFailed(f"no spec/table.md, signoff exit status {status} ({cause(Path(f'{run}.log'))})") from None
    if blank := [row["Row"] for row in rows if row["Status"].startswith("not measured")]:
        raise RunFailed(f"not measured: {relative(blank[0])} ({cause(Path(f'{run}.log'))})")
    if status not in (0, 1) or status and not any(missed(row) for row in rows):
        raise RunFailed(f"signoff exit status {status} with no row missed ({cause(Path(f'{run}.log'))})")
    return rows


def source(runs, when):
    """Time, commit and uncommitted changes that the make target recorded at the start or end."""
    try:
        lines = (runs / f"source.{when}").read_text().splitlines()
    except OSError:
        return "not recorded", "", ""
    return lines[0], lines[1] if len(lines) > 1 else "", "; ".join(line.strip() for line in lines[2:]) or "clean"


def changed_sources(runs, run):
    """Files whose sums before a run differ from those at the sweep's start."""
    def sums(path):
        try:
            return dict(line.split()[::-1] for line in path.read_text().splitlines() if line.strip())
        except (OSError, ValueError):
            return None
    start, before = sums(runs / "sums.start"), sums(Path(f"{run}.sums"))
    if start is None or before is None:
        return ["not recorded"]
    return sorted(name for name in start.keys() | before.keys() if start.get(name) != before.get(name))


def corners(config):
    """The [[corner]] tables of a configuration and the files it includes, by name."""
    data = tomllib.loads((ROOT / config).read_text())
    included = data.get("include", [])
    found = {}
    for other in [included] if isinstance(included, str) else included:
        found |= corners(other)
    return found | {corner["name"]: corner for corner in data.get("corner", [])}


def write_page(kind, arguments, results, failed, changed):
    start, end = source(arguments.runs, "start"), source(arguments.runs, "end")
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    commit = f"on {start[1]}" if start[1] else "on an unrecorded commit"
    lines = [f"# {TITLES[kind]}", "",
             f"Generated by `{arguments.command}` at {stamp} {commit}, with tools/sweep_report.py from the tables "
             f"that signoff sim wrote in {shown(arguments.runs)}. Do not edit: run the command again.", "",
             ABOUT[kind] + " The rows, limits, figures and verdicts are signoff's own, copied from each run's "
             "spec/table.md. A run that did not finish, left no table or an unreadable line, or exited with an "
             "error that no missed row accounts for is listed as failed, with the cause from its log.", "",
             "## Corners", "",
             "| corner | process | supply (V) | temperature (C) | res and cap |", "|---|---|---|---|---|"]
    known = corners(arguments.config)
    for name in arguments.corners:
        corner = known.get(name, {})
        lines.append(f"| {name} | {corner.get('process', 'unknown')} | {corner.get('vdd', '')} | "
                     f"{corner.get('temp', '')} | {corner.get('res', 'typical')} |")

    # name the sources the runs saw
    lines += ["", "## Source", "", "| | time (UTC) | commit | uncommitted changes (git status) |", "|---|---|---|---|",
              f"| start | {' | '.join(start)} |", f"| end | {' | '.join(end)} |", ""]
    if changed:
        lines += ["These runs saw sources changed since the start:", "", "| run | files |", "|---|---|"]
        lines += [f"| {run} | {', '.join(files)} |" for run, files in changed.items()]
    else:
        lines.append("Every run saw the sources as they were at the start.")

    # count and copy the rows
    lines += ["", "## Summary", "", "| corner | runs | failed | rows met | rows missed |", "|---|---|---|---|---|"]
    for corner in arguments.corners:
        rows = [row for run in arguments.names for row in results.get((corner, run), [])]
        lines.append(f"| {corner} | {len(arguments.names)} "
                     f"| {sum(key[0] == corner for key in failed)} "
                     f"| {sum(map(met, rows))} | {sum(map(missed, rows))} |")
    for corner in arguments.corners:
        lines += ["", f"## {corner}", "", "| run | " + " | ".join(COLUMNS).lower() + " |", "|---" * 9 + "|"]
        for run in arguments.names:
            if (corner, run) in failed:
                lines.append(f"| {run} | | | | | | | | FAILED |")
            for row in results.get((corner, run), []):
                lines.append(f"| {run} | " + " | ".join(relative(row[column]) for column in COLUMNS) + " |")
    lines += ["", "## Runs that failed", ""]
    lines += [f"- {corner}/{run}: {text}" for (corner, run), text in failed.items()] or ["Every run gave its table."]
    arguments.output.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=sorted(TITLES))
    parser.add_argument("--config", required=True, help="the sweep's configuration, for its corners")
    parser.add_argument("--runs", required=True, type=Path, help="folder of CORNER/RUN.rc, RUN.log and RUN/spec/")
    parser.add_argument("--corners", required=True, nargs="+")
    parser.add_argument("--names", required=True, nargs="+", help="the runs at each corner")
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--output", required=True, type=Path)
    arguments = parser.parse_args(argv)

    # collect signoff's tables
    results, failed, changed = {}, {}, {}
    for corner in arguments.corners:
        for run in arguments.names:
            folder = arguments.runs / corner / run
            try:
                results[corner, run] = read_run(folder)
            except RunFailed as error:
                failed[corner, run] = str(error)
                print(f"sweep_report: {corner}/{run}: FAILED, {error}", flush=True)
                continue
            if files := changed_sources(arguments.runs, folder):
                changed[f"{corner}/{run}"] = files
            print(f"sweep_report: {corner}/{run}: {len(results[corner, run])} rows", flush=True)

    try:
        write_page(arguments.kind, arguments, results, failed, changed)
    except (OSError, tomllib.TOMLDecodeError) as error:
        print(f"sweep_report: {relative(error)}", file=sys.stderr)
        return 2
    print(f"sweep_report: wrote {relative(arguments.output.resolve())}, {len(failed)} runs failed", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
