#!/usr/bin/env python3
# Datasheet plots

import argparse
import csv
import io
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
CI_RUN = ROOT / "build/signoff/kalm_rail"
LINE_RUN = ROOT / "build/signoff/kalm_rail.sim.line_step"
MISMATCH = ROOT / "build/sw7m/mismatch"
SIZE_LIMIT = 60_000

# reruns: bench, case, the line after which wrdata goes, vectors
# A case with no such line gets NOISE in place of its control section.
TRAN = "v(vout) v(vin) v(xdut.gate) v(cal_done) ib"
RERUNS = {
    "load_100p": ("load_step", "tt_cload_100p", r"^let ib = ", TRAN),
    "load_500p": ("load_step", "tt_cload_500p", r"^let ib = ", TRAN),
    "loop_tt_100p_10m": ("loop_ac", "tt_cload_100p_iload_10m", r"^let ph = ", "mag ph"),
    "loop_tt_500p_0": ("loop_ac", "tt_cload_500p_iload_0", r"^let ph = ", "mag ph"),
    "loop_ff_500p_0": ("loop_ac", "ff_hot_cload_500p_iload_0", r"^let ph = ", "mag ph"),
    "psr_tt_100p": ("psr", "tt_cload_100p", r"^let psr = ", "psr"),
    "psr_tt_500p": ("psr", "tt_cload_500p", r"^let psr = ", "psr"),
    "psr_ss_100p": ("psr", "ss_cold_cload_100p", r"^let psr = ", "psr"),
    "psr_ss_500p": ("psr", "ss_cold_cload_500p", r"^let psr = ", "psr"),
    "psr_ff_100p": ("psr", "ff_hot_cload_100p", r"^let psr = ", "psr"),
    "psr_ff_500p": ("psr", "ff_hot_cload_500p", r"^let psr = ", "psr"),
    "noise_tt_100p": ("psr", "tt_cload_100p", None, "onoise_spectrum"),
    "start_100p_10m": ("startup", "tt_cload_100p_iload_10m", r"^let ib = ", TRAN),
    "start_500p_0": ("startup", "tt_cload_500p_iload_0", r"^let ib = ", TRAN),
}


NOISE = """.control
set num_threads=1
op
noise v(vout) vsup dec 20 10 10meg
setplot noise1
wrdata wave.txt onoise_spectrum
.endc"""


def fail(message):
    print(f"plots: error: {message}", file=sys.stderr)
    sys.exit(1)


def describe(run):
    """The run's folder and, when it sits in a git clone, that clone's commit."""
    clone = run.parent.parent.parent
    try:
        commit = subprocess.run(["git", "-C", str(clone), "log", "-1", "--format=%h"],
                                capture_output=True, text=True, check=True).stdout.strip()
    except (subprocess.CalledProcessError, FileNotFoundError):
        commit = ""
    return f"{run}" + (f" (commit {commit})" if commit else "")


def rerun(key, run, work, timeout):
    bench, case, anchor, vectors = RERUNS[key]
    source = run / "spec" / bench / case
    for name in ("run.sp", "cells.spice"):
        if not (source / name).is_file():
            fail(f"{source / name} is missing")
    spice_home = run / "spice"
    if not (spice_home / ".spiceinit").is_file():
        fail(f"{spice_home}/.spiceinit is missing")

    # Copy the composed deck and add wrdata after its analysis
    folder = work / bench / (case if anchor else f"{case}_noise")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(source / "cells.spice", folder)
    deck = (source / "run.sp").read_text()
    if anchor is None:
        deck, count = re.subn(r"^\.control$.*?^\.endc$", NOISE, deck, flags=re.S | re.M)
        if count != 1:
            fail(f"{source}/run.sp has {count} control sections, not 1")
    else:
        lines = deck.splitlines()
        hits = [i for i, line in enumerate(lines) if re.match(anchor, line)]
        if not hits:
            fail(f"{source}/run.sp has no line matching {anchor!r}")
        lines.insert(hits[0] + 1, f"wrdata wave.txt {vectors}")
        deck = "\n".join(lines) + "\n"
    (folder / "run.sp").write_text(deck)

    # Run it with the run's own .spiceinit, as signoff did
    label = folder.relative_to(work)
    print(f"plots: {label} running", flush=True)
    env = dict(os.environ, HOME=str(spice_home))
    with open(folder / "run.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            fail(f"{label} timed out after {timeout} s ({folder}/run.log)")
        except FileNotFoundError:
            fail("ngspice is not on the path")
    if result.returncode != 0 or not (folder / "wave.txt").is_file():
        fail(f"{label} failed, exit {result.returncode} ({folder}/run.log)")

    # Read the columns: wrdata writes the scale before every vector
    data = np.loadtxt(folder / "wave.txt", ndmin=2)
    count = len(vectors.split())
    if data.shape[1] != 2 * count or len(data) < 10:
        fail(f"{folder}/wave.txt has {data.shape} values, not {2 * count} columns")
    columns = {"x": data[:, 0]}
    for n, name in enumerate(vectors.split()):
        columns[name] = data[:, 2 * n + 1]
    print(f"plots: {label} done, {len(data)} points", flush=True)
    return key, columns


def save(figure, path):
    """Write a palette PNG, small enough to commit."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    image.save(path, optimize=True)
    size = path.stat().st_size
    print(f"plots: {os.path.relpath(path)} written, {size // 1000} kB", flush=True)
    if size > SIZE_LIMIT:
        fail(f"{path} is {size} bytes, over {SIZE_LIMIT}")


def footer(figure, text):
    figure.text(0.01, 0.005, text, fontsize=6, color="0.4", ha="left", va="bottom")


def window(wave, start, stop):
    keep = (wave["x"] >= start) & (wave["x"] <= stop)
    return {name: values[keep] for name, values in wave.items()}


def plot_load_step(waves, source, out):
    figure, axes = plt.subplots(2, 2, figsize=(7.2, 4.4), sharex="col",
                                gridspec_kw={"height_ratios": [3, 1]})
    for column, (edge, title) in enumerate([(50e-6, "0 -> 10 mA in 100 ns"), (70e-6, "10 -> 0 mA in 100 ns")]):
        for key, label in [("load_100p", "100 pF"), ("load_500p", "500 pF")]:
            part = window(waves[key], edge - 0.5e-6, edge + 6e-6)
            time = (part["x"] - edge) * 1e6
            axes[0, column].plot(time, part["v(vout)"] * 1e3, lw=1, label=label)
            axes[1, column].plot(time, part["ib"] * 1e6, lw=1, label=label)
        axes[0, column].axhline(970, color="0.5", lw=0.6, ls=":")
        axes[0, column].axhspan(990, 1010, color="0.9", zorder=0)
        axes[0, column].set_title(title, fontsize=9)
        axes[1, column].set_xlabel("time from the edge (us)")
    axes[0, 0].set_ylabel("VOUT (mV)")
    axes[1, 0].set_ylabel("boost (uA)")
    axes[0, 0].legend(fontsize=8, loc="lower right")
    for axis in axes.flat:
        axis.grid(True, lw=0.3)
        axis.tick_params(labelsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, f"load_step, tt, 1.80 V, 27 C: {source}")
    save(figure, out / "plot_load_step.png")


def plot_line_step(waves, source, out):
    figure, axes = plt.subplots(2, 2, figsize=(7.2, 4.0), sharex="col",
                                gridspec_kw={"height_ratios": [1, 3]})
    cases = sorted((key for key in waves if key.startswith("line_")), key=edge_time)
    for column, (edge, title) in enumerate([(50e-6, "VIN 1.62 -> 1.98 V"), (70e-6, "VIN 1.98 -> 1.62 V")]):
        for key in cases:
            rise = edge_time(key)
            part = window(waves[key], edge - 1e-6, edge + 19e-6)
            time = (part["x"] - edge) * 1e6
            label = f"{rise * 1e6:g} us edge"
            axes[0, column].plot(time, part["v(vin)"], lw=1, label=label)
            axes[1, column].plot(time, part["v(vout)"] * 1e3, lw=1, label=label)
        axes[1, column].axhline(970, color="0.5", lw=0.6, ls=":")
        axes[1, column].axhspan(990, 1010, color="0.9", zorder=0)
        axes[0, column].set_title(title, fontsize=9)
        axes[1, column].set_xlabel("time from the edge (us)")
    axes[0, 0].set_ylabel("VIN (V)")
    axes[1, 0].set_ylabel("VOUT (mV)")
    axes[1, 0].legend(fontsize=7, loc="upper right")
    for axis in axes.flat:
        axis.grid(True, lw=0.3)
        axis.tick_params(labelsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, f"line_step, tt, 27 C, 10 mA, 100 pF: {source}")
    save(figure, out / "plot_line_step.png")


def edge_time(key):
    """The supply edge of a line_step case: its tedge in the folder's name, else the deck's 1 us."""
    match = re.search(r"tedge_([0-9.]+)u", key)
    return float(match.group(1)) * 1e-6 if match else 1e-6


def plot_loop(waves, source, out):
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for key, label in [("loop_tt_100p_10m", "tt, 10 mA, 100 pF"), ("loop_tt_500p_0", "tt, no load, 500 pF"),
                       ("loop_ff_500p_0", "ff_hot, no load, 500 pF")]:
        wave = waves[key]
        axes[0].semilogx(wave["x"], wave["mag"], lw=1, label=label)
        axes[1].semilogx(wave["x"], wave["ph"], lw=1, label=label)
    axes[0].axhline(0, color="0.5", lw=0.6)
    axes[1].axhline(-180, color="0.5", lw=0.6)
    axes[0].set_ylabel("loop gain (dB)")
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].set_ylim(-60, 100)
    axes[0].legend(fontsize=8)
    for axis in axes:
        axis.grid(True, which="both", lw=0.3)
        axis.tick_params(labelsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, f"loop_ac: {source}")
    save(figure, out / "plot_loop.png")


def plot_psr(waves, source, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    for corner, color in [("tt", "C0"), ("ss", "C1"), ("ff", "C3")]:
        for load, style in [("100p", "-"), ("500p", "--")]:
            key = f"psr_{corner}_{load}"
            name = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}[corner]
            axis.semilogx(waves[key]["x"], waves[key]["psr"], lw=1, color=color, ls=style,
                          label=f"{name}, {load[:-1]} pF")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSR at 10 mA (dB)")
    axis.grid(True, which="both", lw=0.3)
    axis.tick_params(labelsize=8)
    axis.legend(fontsize=7, ncol=3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, f"psr: {source}")
    save(figure, out / "plot_psr.png")


def plot_startup(waves, source, out):
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    first = waves["start_100p_10m"]
    time = first["x"] * 1e6
    axes[0].plot(time, first["v(vin)"], lw=1, color="k", label="VIN")
    axes[0].plot(time, first["v(cal_done)"], lw=1, color="C3", label="CAL_DONE")
    for key, label, color in [("start_100p_10m", "VOUT, 10 mA, 100 pF", "C0"),
                              ("start_500p_0", "VOUT, no load, 500 pF", "C1")]:
        wave = waves[key]
        axes[0].plot(wave["x"] * 1e6, wave["v(vout)"], lw=1, color=color, label=label)
        axes[1].plot(wave["x"] * 1e6, wave["v(vout)"] * 1e3, lw=1, color=color, label=label)
    axes[1].axhspan(990, 1010, color="0.9", zorder=0)
    axes[1].set_ylim(960, 1040)
    axes[0].set_ylabel("V")
    axes[1].set_ylabel("VOUT (mV)")
    axes[1].set_xlabel("time from the start of the supply ramp (us)")
    axes[0].legend(fontsize=7, loc="lower right", ncol=2)
    for axis in axes:
        axis.grid(True, lw=0.3)
        axis.tick_params(labelsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, f"startup, tt, 1.80 V, 27 C: {source}")
    save(figure, out / "plot_startup.png")


def plot_noise(waves, source, out):
    wave = waves["noise_tt_100p"]
    frequency, density = wave["x"], wave["onoise_spectrum"]
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    labels = []
    for stop, band in [(100e3, "10 Hz to 100 kHz"), (1e6, "10 Hz to 1 MHz")]:
        keep = frequency <= stop
        rms = np.sqrt(np.trapezoid(density[keep] ** 2, frequency[keep]))
        labels.append(f"{rms * 1e6:.0f} uV rms, {band}")
        print(f"plots: output noise {labels[-1]} (estimate from .noise)", flush=True)
    axis.loglog(frequency, density * 1e9, lw=1, label="tt, 10 mA, 100 pF: " + "; ".join(labels))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.grid(True, which="both", lw=0.3)
    axis.tick_params(labelsize=8)
    axis.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, f"estimate from .noise on the psr deck (calibrated state held by logic levels): {source}")
    save(figure, out / "plot_noise.png")


def read_trip(mismatch):
    values = {}
    for corner in ("tt", "ss_cold", "ff_hot"):
        path = mismatch / corner / "trip" / "spec" / "values.csv"
        if not path.is_file():
            fail(f"{path} is missing")
        rows = list(csv.DictReader(path.open()))
        after = [float(r["value"]) for r in rows if r["row"] == "r7_trip"]
        before = [float(r["value"]) for r in rows if r["row"] == "r7_trip_untrimmed"]
        if not after or len(after) != len(before):
            fail(f"{path}: {len(after)} trimmed and {len(before)} untrimmed trip points")
        values[corner] = (np.array(before), np.array(after))
        print(f"plots: trip at {corner}, {len(after)} samples", flush=True)
    return values


def plot_trip(values, mismatch, out):
    figure, axes = plt.subplots(1, 3, figsize=(7.2, 2.8), sharey=True)
    every = np.concatenate([np.concatenate(pair) for pair in values.values()])
    bins = np.arange(np.floor(every.min()) - 1, np.ceil(every.max()) + 1.5, 1.0)
    for axis, (corner, (before, after)) in zip(axes, values.items()):
        axis.hist(before, bins=bins, color="0.7", label="before calibration")
        axis.hist(after, bins=bins, color="C0", alpha=0.8, label="after calibration")
        axis.axvspan(962, 978, color="C2", alpha=0.08, zorder=0)
        axis.set_title(f"{corner}, {len(after)} samples", fontsize=9)
        axis.set_xlabel("trip point (mV)")
        axis.tick_params(labelsize=8)
    axes[0].set_ylabel("samples")
    axes[0].legend(fontsize=7, loc="upper left")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footer(figure, f"trip, mismatch samples: {mismatch}")
    save(figure, out / "plot_trip.png")


def check_layout(out):
    pictures = sorted(out.glob("layout_*.png"))
    if not pictures:
        fail(f"no layout pictures in {out} (make layout-png)")
    for picture in pictures:
        size = picture.stat().st_size
        print(f"plots: {os.path.relpath(picture)} present, {size // 1000} kB", flush=True)
        if size > SIZE_LIMIT:
            fail(f"{picture} is {size} bytes, over {SIZE_LIMIT}")


def main():
    parser = argparse.ArgumentParser(description="Reruns a signoff run's decks and plots the datasheet's curves.")
    parser.add_argument("run", nargs="?", type=Path, default=CI_RUN,
                        help="signoff run folder holding spec/BENCH/RUN (default: %(default)s)")
    parser.add_argument("--line-run", type=Path,
                        help=f"signoff sim folder holding spec/line_step/tt* (default: {LINE_RUN})")
    parser.add_argument("--mismatch", type=Path, default=MISMATCH, help="mismatch sweep folder (make mc)")
    parser.add_argument("--work", type=Path, default=ROOT / "build/plots", help="folder for the reruns")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time")
    parser.add_argument("--timeout", type=int, default=1200, help="seconds for each simulation")
    args = parser.parse_args()

    run = args.run.resolve()
    if not (run / "spec").is_dir():
        fail(f"{run} holds no spec folder")
    line_run = (args.line_run or LINE_RUN).resolve()
    line_cases = sorted(path.name for path in (line_run / "spec/line_step").glob("tt*"))
    if not line_cases:
        fail(f"{line_run}/spec/line_step holds no tt run (signoff sim CONFIG line_step --corner tt)")
    for case in line_cases:
        RERUNS[f"line_{case}"] = ("line_step", case, r"^let ib = ", TRAN)
    print(f"plots: run {describe(run)}", flush=True)
    print(f"plots: line_step {', '.join(line_cases)} from {describe(line_run)}", flush=True)

    # Read the mismatch record first, since it needs no simulation
    trip = read_trip(args.mismatch.resolve())
    check_layout(args.out)

    # Rerun the decks, longest first
    order = sorted(RERUNS, key=lambda key: RERUNS[key][0] not in ("load_step", "startup", "line_step"))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [pool.submit(rerun, key, line_run if RERUNS[key][0] == "line_step" else run, args.work,
                            args.timeout) for key in order]
        waves = dict(job.result() for job in jobs)

    # Plot
    plot_load_step(waves, describe(run), args.out)
    plot_line_step(waves, describe(line_run), args.out)
    plot_loop(waves, describe(run), args.out)
    plot_psr(waves, describe(run), args.out)
    plot_startup(waves, describe(run), args.out)
    plot_noise(waves, describe(run), args.out)
    plot_trip(trip, args.mismatch, args.out)
    print("plots: done", flush=True)


if __name__ == "__main__":
    main()
