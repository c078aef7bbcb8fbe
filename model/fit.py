#!/usr/bin/env python3
"""Fit of the kalm_rail model at one corner, its agreement and its load-step record"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure                                      # noqa: E402
from model.measure import MeasureError                         # noqa: E402

CELLS = ["bias", "pass_array", "ea_ota", "ea_cs", "os_detector", "comparator", "trim_dac", "boost", "ref_divider", "os_comparator", "cut"]
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
                    r"could not find|no such vector|measure .* failed|is not a valid .* line")


class FitError(Exception):
    pass


def say(text):
    sys.stdout.write(f"{text}\n")   # one write a line: the record's runs report from several threads
    sys.stdout.flush()


# --- ngspice

class Spice:
    def __init__(self, folder, header, netlist, osdi):
        self.folder, self.header, self.netlist, self.osdi = folder, header, netlist, osdi
        self.folder.mkdir(parents=True, exist_ok=True)

    def run(self, name, body, cells=True, model=False, minutes=20):
        """Run one deck in the work folder and return its log; any failure raises."""
        lines = [f"{name}", f'.include "{self.header}"']
        if cells:
            lines.append(f'.include "{self.netlist}"')
        lines.append(body.strip())
        if model:
            lines[-1] = lines[-1].replace(".control", f".control\npre_osdi {self.osdi}", 1)
        lines.append(".end")
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        log = self.folder / f"{name}.log"
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True,
                                  timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise FitError(f"ngspice timed out on {deck}") from None
        text = done.stdout + done.stderr
        log.write_text(text)
        bad = [line for line in text.split("\n") if ERRORS.search(line)]
        if done.returncode or bad:
            raise FitError(f"ngspice failed on {deck} (exit {done.returncode}): {bad[:2]}; see {log}")
        return text

    def table(self, name, columns):
        """Columns written by wrdata with one scale, as a 2-D array."""
        path = self.folder / name
        try:
            data = np.loadtxt(path, skiprows=1, ndmin=2)
        except (OSError, ValueError) as error:
            raise FitError(f"{path}: {error}") from None
        if data.shape[1] != columns or len(data) < 3 or not np.all(np.isfinite(data)):
            raise FitError(f"{path}: expected {columns} finite columns, found shape {data.shape}")
        return data


def plain_header(corner_lib, temp, vdd):
    return (f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {corner_lib}\n"
            f".temp {temp}\n.param vdd={vdd}\n")


# --- fitting helpers

def softplus(x):
    return np.where(x > 40, x, np.log1p(np.exp(np.minimum(x, 40))))


def fit_ekv(drive, current, ut, n_range=(1.0, 2.2), vt_range=(-0.6, 1.0), body=None):
    """Grid fit of I = Is F((drive - vt - n body) / (2 n UT)) on log I; returns (is, vt, n, rms log error)."""
    body = np.zeros_like(drive) if body is None else body
    best = None
    for n in np.arange(n_range[0], n_range[1], 0.01):
        vts = np.arange(vt_range[0], vt_range[1], 0.002)[:, None]
        shape = softplus((drive[None, :] - vts - n * body[None, :]) / (2 * n * ut)) ** 2
        shape = np.maximum(shape, 1e-300)
        log_is = np.mean(np.log(current)[None, :] - np.log(shape), axis=1)
        residual = np.log(current)[None, :] - np.log(shape) - log_is[:, None]
        cost = np.sqrt(np.mean(residual ** 2, axis=1))
        k = int(np.argmin(cost))
        if best is None or cost[k] < best[3]:
            best = (float(np.exp(log_is[k])), float(vts[k, 0]), float(n), float(cost[k]))
    return best


def crossing(t, y, level, rising, after=-np.inf):
    """First time after `after` at which y crosses level in the given direction (linear between points)."""
    sign = 1 if rising else -1
    above = sign * (y - level) > 0
    for k in np.nonzero(~above[:-1] & above[1:])[0]:
        if t[k + 1] > after:
            return float(t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k]))
    raise FitError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")


# --- block runs

def fit_follower(spice, vdd, ut):
    say("pass_array: DC sweeps at VOUT 0.9, 1.0, 1.1 V and VIN - 0.2 V, then gate capacitance")
    runs = [("f09", vdd, 0.9), ("f10", vdd, 1.0), ("f11", vdd, 1.1), ("flo", vdd - 0.2, 1.0)]
    control = "\n".join(f"alter vd dc={vd}\nalter vs dc={vs}\ndc vg 0.3 {vdd} 0.005\nwrdata {name}.txt i(vs)"
                        for name, vd, vs in runs)
    spice.run("follower_dc", f"""
vd VIN 0 {vdd}
vs VOUT 0 1.0
vg GATE 0 1.5
xp VIN GATE VOUT 0 pass_array
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc""")
    drive, body, current = [], [], []
    for name, _, vs in runs[:3]:
        data = spice.table(f"{name}.txt", 2)
        keep = (data[:, 1] > 20e-6) & (data[:, 1] < 12e-3)
        drive.append(data[keep, 0]), body.append(np.full(keep.sum(), vs)), current.append(data[keep, 1])
    drive, body, current = map(np.concatenate, (drive, body, current))
    if len(current) < 20:
        raise FitError("the follower's sweep holds too few points between 20 uA and 12 mA")
    is_p, vt_p, n_p, rms = fit_ekv(drive, current, ut, body=body)
    high, low = spice.table("f10.txt", 2), spice.table("flo.txt", 2)
    keep = (high[:, 1] > 100e-6) & (high[:, 1] < 12e-3) & (high[:, 0] < vdd - 0.4)
    lambda_p = float(np.median((high[keep, 1] / low[keep, 1] - 1) / 0.2))
    is_p /= 1 + lambda_p * (vdd - 1.0)
    say(f"  EKV is {is_p * 1e3:.3f} mA, vt {vt_p:.3f} V, n {n_p:.2f}, lambda {lambda_p:.3f}/V, "
        f"rms {rms * 100:.1f} % of I")

    gates = np.arange(0.4, vdd + 1e-9, 0.05)
    control = "\n".join(f"alter vg dc={g:.3f}\nac lin 1 1meg 1meg\nlet cgd = abs(imag(i(vd)))/(2*pi*1e6)\n"
                        f"let cgs = abs(imag(i(vs)))/(2*pi*1e6)\necho \"cap {g:.3f} $&cgd $&cgs\"" for g in gates)
    text = spice.run("follower_ac", f"""
vd VIN 0 {vdd}
vs VOUT 0 1.0
vg GATE 0 1.5 ac 1
xp VIN GATE VOUT 0 pass_array
.control
set num_threads=1
{control}
.endc""")
    caps = np.array([[float(x) for x in line.split()[1:]] for line in re.findall(r"(?m)^cap .*$", text)])
    if caps.shape != (len(gates), 3):
        raise FitError("the follower's AC run printed no capacitances")
    cgd = float(np.median(caps[:, 1]))
    vgs, cgs = caps[:, 0] - 1.0, caps[:, 2]
    cgs_lo, cgs_hi = float(cgs.min()), float(cgs.max())
    vk = float(np.interp(0.5, (cgs - cgs_lo) / (cgs_hi - cgs_lo), vgs))
    v25 = float(np.interp(0.25, (cgs - cgs_lo) / (cgs_hi - cgs_lo), vgs))
    v75 = float(np.interp(0.75, (cgs - cgs_lo) / (cgs_hi - cgs_lo), vgs))
    wk = max((v75 - v25) / (2 * math.log(3)), 0.01)
    say(f"  cgd {cgd * 1e12:.3f} pF, cgs {cgs_lo * 1e12:.3f} to {cgs_hi * 1e12:.3f} pF around Vgs {vk:.3f} V")
    return dict(is_p=is_p, vt_p=vt_p, n_p=n_p, lambda_p=lambda_p, cgd=cgd, cgs_lo=cgs_lo, cgs_hi=cgs_hi,
                vk_gs=vk, wk_gs=wk)


def follower_gate(fit, current, ut, vdd, vout=1.0):
    """Gate voltage at which the fitted follower carries current."""
    gates = np.linspace(-0.5, 2.5, 3001)
    drive = (gates - fit["vt_p"] - fit["n_p"] * vout) / (2 * fit["n_p"] * ut)
    law = fit["is_p"] * (1 + fit["lambda_p"] * (vdd - vout)) * softplus(drive) ** 2
    return float(np.interp(current, law, gates))


def amplifier_deck(vdd, out1):
    return f"""
vsup VIN 0 {vdd}
ibias VIN IBIAS 1u
ribias VIN IBIAS 10meg
vb VB 0 1.0
xbias VIN 0 IBIAS VB NB PB BIAS_OK bias
vref VREF 0 1.0
vo VOUT 0 1.0
vo1 OUT1 0 {out1}
vccn CCN 0 {out1}
vg GATE 0 1.3
xota VIN 0 VREF VOUT OUT1 NB OVH ea_ota
xcs VIN 0 OUT1 GATE NB BIAS_OK CCN VOUT OVH ea_cs
"""


def fit_amplifier(spice, vdd, ut):
    say("ea_ota, ea_cs: OUT1 sweep for the common-source stage")
    spice.run("cs_dc", amplifier_deck(vdd, 1.2) + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vo1 0.6 {vdd} 0.002
let icol = i(vg)
wrdata cs.txt icol
.endc""")
    data = spice.table("cs.txt", 2)
    vsg, net = vdd - data[:, 0], data[:, 1]
    i_sink = float(-net[np.argmin(vsg)])
    current = net + i_sink
    keep = (current > 0.2e-6) & (current < 50e-6)
    is_cs, vt_cs, n_cs, rms = fit_ekv(vsg[keep], current[keep], ut, vt_range=(-0.2, 1.0))
    out1 = float(np.interp(0, net[::-1], data[::-1, 0]))
    say(f"  sink {i_sink * 1e6:.2f} uA, EKV is {is_cs * 1e6:.2f} uA, vt {vt_cs:.3f} V, n {n_cs:.2f}, "
        f"rms {rms * 100:.1f} %; OUT1 balances at {out1:.3f} V")

    say("ea_ota: input and output sweeps, AC, and the output-high sink")
    spice.run("ota", amplifier_deck(vdd, out1) + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vo 0.85 1.15 0.0005
let iota = i(vo1) + i(vccn)
let isink = -i(vo)
wrdata ota_in.txt iota isink
dc vo1 {out1 - 0.05:.4f} {out1 + 0.05:.4f} 0.001
let iota = i(vo1) + i(vccn)
wrdata ota_out.txt iota
alter vo ac=1
ac dec 20 1k 100meg
let gmag = abs(i(vo1) + i(vccn))
wrdata ota_ac.txt gmag
alter vo ac=0
alter vccn ac=1
ac lin 1 10k 10k
let yre = real(i(vccn))
let yim = imag(i(vccn))/(2*pi*10e3)
echo "ccn $&yre $&yim"
alter vccn ac=0
alter vo1 ac=1
ac lin 1 10k 10k
let yim = imag(i(vo1))/(2*pi*10e3)
echo "out1 $&yim"
alter vo1 ac=0
alter vg ac=1
ac lin 1 10k 10k
let yim = imag(i(vg))/(2*pi*10e3)
echo "gate $&yim"
.endc""")
    text = (spice.folder / "ota.log").read_text()
    data = spice.table("ota_in.txt", 3)
    dv, iota, isink = data[:, 0] - 1.0, data[:, 1], data[:, 2]
    centre = np.abs(dv) < 2e-3
    gm = float(np.polyfit(dv[centre], iota[centre], 1)[0])
    i_zero = float(np.interp(0.0, dv, iota))
    tails = np.linspace(0.5, 3.0, 251) * 0.5 * (iota.max() - iota.min())
    costs = [np.sum((tail * np.tanh(gm * dv / tail) + i_zero - iota) ** 2) for tail in tails]
    i_tail = float(tails[int(np.argmin(costs))])
    out = spice.table("ota_out.txt", 2)
    r_ota = float(-1.0 / np.polyfit(out[:, 0], out[:, 1], 1)[0])
    v_o1 = out1 + i_zero * r_ota
    ac = spice.table("ota_ac.txt", 2)
    ratio = ac[:, 1] / ac[0, 1]
    below = np.nonzero(ratio < 0.79)[0]
    if len(below) == 0 or below[0] == 0:
        raise FitError("the OTA's transconductance shows no mirror pole between 1 kHz and 1 GHz")
    k = below[0]
    f_mirror = float(np.exp(np.interp(0.79, ratio[[k, k - 1]], np.log(ac[[k, k - 1], 0]))))
    i_ovh = float(isink.max())
    share = isink / i_ovh
    half, quarter, three = (float(np.interp(x, share, dv)) for x in (0.5, 0.25, 0.75))
    w_ovh = max((three - quarter) / (2 * 0.5493), 0.5e-3)
    ccn = re.search(r"(?m)^ccn (\S+) (\S+)", text)
    o1 = re.search(r"(?m)^out1 (\S+)", text)
    gate = re.search(r"(?m)^gate (\S+)", text)
    if not (ccn and o1 and gate):
        raise FitError("the amplifier's AC run printed no admittances")
    rz, cc = 1.0 / abs(float(ccn[1])), abs(float(ccn[2]))
    c_o1 = abs(float(o1[1]))
    c_gate_cs = abs(float(gate[1])) - cc
    if gm <= 0 or r_ota <= 0 or i_ovh <= 0 or rz <= 0 or c_o1 <= 0:
        raise FitError(f"amplifier fit out of range: gm {gm}, r_ota {r_ota}, i_ovh {i_ovh}, rz {rz}, c_o1 {c_o1}")
    say(f"  gm {gm * 1e6:.2f} uS, tail {i_tail * 1e6:.2f} uA, r_ota {r_ota / 1e6:.2f} MOhm, OUT1 rest {v_o1:.3f} V, "
        f"mirror pole {f_mirror / 1e6:.2f} MHz")
    say(f"  output-high sink {i_ovh * 1e6:.0f} uA, half at {half * 1e3:.1f} mV; Rz {rz / 1e3:.1f} kOhm, "
        f"Cc {cc * 1e12:.2f} pF, OUT1 {c_o1 * 1e12:.2f} pF")
    return dict(gm_ota=gm, i_tail=i_tail, r_ota=r_ota, v_o1=v_o1, f_mirror=f_mirror, c_o1=c_o1, i_ovh=i_ovh,
                v_ovh=half, w_ovh=w_ovh, is_cs=is_cs, vt_cs=vt_cs, n_cs=n_cs, i_sink=i_sink, cc=cc, rz=rz,
                c_gate_cs=c_gate_cs, out1=out1)


def fit_detector(spice, vdd, ut, out1):
    say("os_detector: diode node swept, then its AC")
    deck = f"""
vsup VIN 0 {vdd}
ibias VIN IBIAS 1u
ribias VIN IBIAS 10meg
vb VB 0 1.0
xbias VIN 0 IBIAS VB NB PB BIAS_OK bias
vo VOUT 0 1.0
vg GATE 0 1.3
vc CCN 0 {out1}
xdet VIN 0 VOUT GATE CCN PB os_detector
vd xdet.d 0 0.5
"""
    spice.run("det_dc", deck + """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vd 0.2 0.8 0.002
let idn = i(vd)
let ign = -i(vg)
let icn = i(vc)
wrdata det.txt idn ign icn
.endc""")
    data = spice.table("det.txt", 4)
    vd, inode, igate, iccn = data.T
    i_d0 = float(inode[0])
    diode = i_d0 - inode
    keep = (diode > 0.05e-6) & (diode < 20e-6)
    is_d, vt_d, n_d, rms = fit_ekv(vd[keep], diode[keep], ut, vt_range=(-0.2, 1.0))
    working = (diode > 0.3e-6) & (diode < 20e-6)
    k_gate = float(np.median(igate[working] / diode[working]))
    past = iccn > 1e-6
    if past.sum() < 5:
        raise FitError("the detector sourced no current into CCN over the sweep")
    slope, intercept = np.polyfit(diode[past], iccn[past], 1)
    k_ccn, i_dead = float(slope), float(-intercept / slope)
    rest = float(np.interp(i_d0, diode, vd))
    text = spice.run("det_ac", deck.replace("vd xdet.d 0 0.5", f"vd xdet.d 0 {rest:.4f} ac 1") + """
.control
set num_threads=1
ac lin 1 1meg 1meg
let ctot = abs(imag(i(vd)))/(2*pi*1e6)
let cc2 = abs(imag(i(vo)))/(2*pi*1e6)
echo "dcap $&ctot $&cc2"
alter vd ac=0
alter vg ac=1
ac lin 1 1meg 1meg
let cgt = abs(imag(i(vg)))/(2*pi*1e6)
echo "gcap $&cgt"
.endc""")
    caps = re.search(r"(?m)^dcap (\S+) (\S+)", text)
    gcap = re.search(r"(?m)^gcap (\S+)", text)
    if not (caps and gcap):
        raise FitError("the detector's AC run printed no capacitances")
    c2 = float(caps[2])
    c_d = float(caps[1]) - c2
    say(f"  idle {i_d0 * 1e6:.2f} uA, diode EKV vt {vt_d:.3f} V, n {n_d:.2f} (rms {rms * 100:.1f} %), "
        f"gate x{k_gate:.2f}, "
        f"CCN x{k_ccn:.2f} past {i_dead * 1e6:.2f} uA; C2 {c2 * 1e12:.2f} pF, D {c_d * 1e12:.3f} pF")
    return dict(c2=c2, c_d=c_d, i_d0=i_d0, is_d=is_d, vt_d=vt_d, n_d=n_d, k_gate=k_gate, k_ccn=k_ccn,
                i_dead=i_dead, c_gate_det=float(gcap[1]))


def comparator_model_delay(tau, rate, params, stop=60e-9):
    """Delay of the model's comparator from the threshold crossing to fire = 0.5, VOUT falling at rate."""
    dt = min(5e-12, tau / 20)
    t = np.arange(-40e-9, stop, dt)
    s1, s2 = -1.0, math.tanh(-params["a_2"])
    for time in t:
        x = math.tanh(rate * time / params["v_lin"])
        s1 += dt * (x - s1) / tau
        s2 += dt * (math.tanh(params["a_2"] * s1) - s2) / tau
        if s2 > 0:
            return time
    return stop


def fit_bucket(t, current, start, stop, peak, c_bucket=15e-12, step=0.5e-9):
    """Bucket law fitted to a held firing from start to stop: I = I_full ((V_ov - drop) / V_ov)^2, the drop on
    c_bucket fed through R_bk; a grid over I_full (0.3 to 1.1 of the peak), V_ov and R_bk. The current is
    fitted, not taken at its peak, since the switch's first nanosecond adds a short spike.
    Returns (I_full, V_ov, R_bk, rms error over I_full)."""
    first, last = np.argmax(t >= start), np.argmax(t >= stop)
    grid = np.arange(0, t[last] - t[first], step)
    target = np.interp(grid, t[first:last] - t[first], current[first:last])
    i_full, v_ov, r_bk = np.meshgrid(np.arange(0.3, 1.101, 0.05) * peak, np.arange(0.05, 1.0, 0.01),
                                     np.arange(1e3, 12e3, 100.0), indexing="ij")
    drop, cost = np.zeros_like(v_ov), np.zeros_like(v_ov)
    for value in target:
        law = i_full * (np.maximum(v_ov - drop, 0.0) / v_ov) ** 2
        cost += (law - value) ** 2
        drop += step * (law - drop / r_bk) / c_bucket
    k = np.unravel_index(np.argmin(cost), cost.shape)
    return (float(i_full[k]), float(v_ov[k]), float(r_bk[k]),
            math.sqrt(float(cost[k]) / len(target)) / float(i_full[k]))


def fit_undershoot_path(spice, vdd, gate, ccn):
    say("comparator, trim_dac, ref_divider, boost: slow trip, 8 mV/ns edge, a held firing")
    rate, hold = 8e6, 400e-9
    t1 = 200e-9
    t2 = t1 + 0.06 / rate
    t3 = t2 + hold
    t4 = t3 + 0.06 / rate
    text = spice.run("path", f"""
vsup vs 0 {vdd}
rsup vs VIN 0.5
vref vr 0 1.0
rref vr VREF 1k
ibias VIN IBIAS 1u
ribias VIN IBIAS 10meg
vo vo0 0 pwl(0 1.0 {t1} 1.0 {t2} 0.94 {t3} 0.94 {t4} 1.0)
ro vo0 VOUT 100
vcal CAL_EN 0 0
vben BOOST_EN 0 {vdd}
vt4 T4 0 {vdd}
vt3 T3 0 0
vt2 T2 0 0
vt1 T1 0 0
vt0 T0 0 0
vg GATE 0 {gate:.4f}
vc CCN 0 {ccn:.4f}
xbias VIN 0 IBIAS VOUT NB PB BIAS_OK bias
xdiv VREF 0 TAP ref_divider
xcmp VIN 0 VOUT TAP CAL_EN BOOST_EN NB PB IA IB COMP COMP_N comparator
xdac VIN 0 NB T4 T3 T2 T1 T0 IA IB trim_dac
xbst VIN 0 GATE CCN COMP_N PB boost
cwc COMP_N 0 10f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ktap = v(tap)/1.0
echo "ktap $&ktap"
let half = 0.5*v(vin)
set halfv = "$&half"
dc vo 1.0 0.94 -0.0002
meas dc vslow find v(vout) when v(comp_n)=$halfv fall=1
echo "trip $&vslow"
tran 20p {t4 + 200e-9} 0 100p
let ig = i(vg)
let ic = -i(vc)
wrdata path.txt v(vout) ig ic v(comp_n)
.endc""", minutes=10)
    ktap = re.search(r"(?m)^ktap (\S+)", text)
    trip = re.search(r"(?m)^trip (\S+)", text)
    if not (ktap and trip):
        raise FitError("the undershoot path's run printed no trip point")
    k_tap, trip = float(ktap[1]), float(trip[1])
    data = spice.table("path.txt", 5)
    t, vout, ig, ic = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    t_x = crossing(t, vout, trip, rising=False)
    firing = (t > t_x) & (t < t3)
    peak = float(ig[firing].max())
    if peak < 5e-6:
        raise FitError(f"the boost did not fire (peak {peak * 1e6:.2f} uA)")
    t_on = crossing(t, ig, 0.5 * peak, rising=True, after=t_x - 20e-9)
    t_y = crossing(t, vout, trip, rising=True, after=t3)
    level = float(np.interp(t_y, t, ig))
    t_off = crossing(t, ig, 0.5 * level, rising=False, after=t_y - 20e-9)
    delay_on, delay_off = t_on - t_x, t_off - t_y

    # CCN share over the first 20 ns, as long as a firing lasts on a load edge, and its lag
    settled = (t > t_on - 2e-9) & (t < t_on + 20e-9)
    k_share = float(np.trapezoid(ic[settled], t[settled]) / np.trapezoid(ig[settled], t[settled]))
    step = 20e-12
    grid = np.arange(t_on - 2e-9, t_on + 20e-9, step)
    drive, target = np.interp(grid, t, ig), np.interp(grid, t, ic)
    taus = np.arange(0.05e-9, 10e-9, 0.05e-9)
    lagged, cost = np.zeros_like(taus), np.zeros_like(taus)
    for value, wanted in zip(drive, target):
        lagged += step * (value - lagged) / taus
        cost += (k_share * lagged - wanted) ** 2
    tau_share = float(taus[int(np.argmin(cost))])

    i_full, v_ov, r_bk, rms = fit_bucket(t, ig, t_on, t3, peak)

    params = dict(v_lin=5e-3, a_2=3.0)
    low, high = 0.05e-9, 20e-9
    for _ in range(30):
        tau = math.sqrt(low * high)
        if comparator_model_delay(tau, rate, params) > delay_on:
            high = tau
        else:
            low = tau
    tau = math.sqrt(low * high)
    say(f"  TAP/VREF {k_tap:.4f}, untrimmed slow trip {trip * 1e3:.1f} mV; delay to half the boost current "
        f"{delay_on * 1e9:.2f} ns, release {delay_off * 1e9:.2f} ns; poles {tau * 1e9:.2f} ns each")
    say(f"  boost {i_full * 1e6:.1f} uA with the bucket full (peak {peak * 1e6:.1f} uA), limiter overdrive "
        f"{v_ov:.2f} V, bucket feed {r_bk / 1e3:.1f} kOhm (rms {rms * 100:.1f} % of it), CCN share {k_share:.3f} "
        f"after {tau_share * 1e9:.2f} ns")
    return dict(k_tap=k_tap, tau_1=tau, tau_2=tau, v_lin=params["v_lin"], a_2=params["a_2"], i_boost=i_full,
                c_bk=15e-12, r_bk=r_bk, v_ov=v_ov, k_share=k_share, tau_share=tau_share)


def fit_bleed(spice, vdd):
    say("bias: bleed at VOUT = 1.0 V")
    text = spice.run("bleed", f"""
vsup VIN 0 {vdd}
ibias VIN IBIAS 1u
ribias VIN IBIAS 10meg
vo VOUT 0 1.0
xbias VIN 0 IBIAS VOUT NB PB BIAS_OK bias
.control
set num_threads=1
op
let ibl = -i(vo)
echo "bleed $&ibl"
.endc""")
    found = re.search(r"(?m)^bleed (\S+)", text)
    if not found:
        raise FitError("the bias run printed no bleed")
    value = float(found[1])
    say(f"  bleed {value * 1e6:.1f} uA")
    return dict(i_bleed=value)


# --- model runs

MODEL_PARAMETERS = ["gm_ota", "i_tail", "r_ota", "v_o1", "f_mirror", "c_o1", "i_ovh", "v_ovh", "w_ovh", "is_cs",
                    "vt_cs", "n_cs", "i_sink", "cc", "rz", "is_p", "vt_p", "n_p", "lambda_p", "cgd", "cgs_lo",
                    "cgs_hi", "vk_gs", "wk_gs", "c_gw", "i_bleed", "c2", "c_d", "i_d0", "is_d", "vt_d", "n_d",
                    "k_gate", "k_ccn", "i_dead", "k_tap", "v_lin", "a_2", "tau_1", "tau_2", "i_boost", "c_bk",
                    "r_bk", "v_ov", "k_share", "tau_share"]


def model_card(fit):
    lines = [".model regulator kalm_rail"]
    lines += [f"+ {name}={fit[name]:.6g}" for name in MODEL_PARAMETERS]
    return "\n".join(lines)


def model_circuit(card, vdd, cload):
    """The model regulator as the load-step benches drive it, without its load current."""
    return f"""{card}
vsup vs 0 {vdd}
rsup vs VIN 0.5
vref vr 0 1.0
rref vr VREF 1k
nreg VIN 0 VREF VOUT GATE OUT1 CCN IBST regulator
.nodeset v(VOUT)=1.0 v(GATE)=0.75 v(OUT1)=1.1 v(CCN)=1.1
cl VOUT 0 {cload}"""


def model_step(spice, vdd, card, cload):
    text = spice.run(f"model_step_{cload}", f"""
{model_circuit(card, vdd, cload)}
iload VOUT 0 pwl(0 0 20u 0 20.1u 10m 30u 10m 30.1u 0)
.control
set num_threads=1
tran 1n 36u 0 2n
meas tran vbefore avg v(vout) from=19.5u to=20u
meas tran vlow min v(vout) from=20u to=26u
meas tran vloaded avg v(vout) from=29.5u to=30u
meas tran vhigh max v(vout) from=30u to=36u
let undershoot_mv = 1000*(vbefore - vlow)
let overshoot_mv = 1000*(vhigh - vloaded)
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
.endc""", cells=False, model=True)
    return measure.figures(text, ["undershoot_mv", "overshoot_mv"])


def transistor_step(spice, vdd, cload):
    say(f"transistors: calibration, then 0 -> 10 mA at 46 us and back at 56 us, 100 ns edges, {cload}F (a few minutes)")
    text = spice.run(f"transistor_step_{cload}", f"""
.include {ROOT}/ip/kalm_rail.sp
.include {ROOT}/benches/inc/trim_logic.sp
vsup vs 0 {vdd}
rsup vs VIN 0.5
vref vr 0 1.0
rref vr VREF 1k
ibias VIN IBIAS 1u
ribias VIN IBIAS 10meg
vclk ck 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
rclk ck CLK 1k
vrst rs 0 pwl(0 0 1u 0 1.002u {vdd})
rrst rs RST_N 1k
xlogic VIN 0 CLK RST_N COMP CAL_DONE BOOST_EN CAL_EN T4 T3 T2 T1 T0 trim_logic
xdut VIN 0 VREF IBIAS VOUT VOUT COMP CAL_EN BOOST_EN T4 T3 T2 T1 T0 kalm_rail
cl VOUT 0 {cload}
iload VOUT 0 pwl(0 0 46u 0 46.1u 10m 56u 10m 56.1u 0)
.control
set num_threads=1
save v(vout) v(vin) v(cal_en) v(cal_done)
tran 2n 62u 0 2n
meas tran calen_rst find v(cal_en) at=0.9u
meas tran vin_ss find v(vin) at=0.9u
meas tran tcal when v(cal_done)={0.5 * vdd} rise=1
meas tran vbefore avg v(vout) from=45.5u to=46u
meas tran vlow min v(vout) from=46u to=50u
meas tran vloaded avg v(vout) from=55.5u to=56u
meas tran vhigh max v(vout) from=56u to=62u
let calibrated = (calen_rst gt 0.5*vin_ss) * (tcal lt 45u)
let undershoot_mv = 1000*(vbefore - vlow)
let overshoot_mv = 1000*(vhigh - vloaded)
echo "calibrated = $&calibrated"
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
.endc""", minutes=30)
    values = measure.figures(text, ["calibrated", "undershoot_mv", "overshoot_mv"])
    if values["calibrated"] != 1:
        raise FitError("the transistor run did not calibrate before its load edge (no d_cosim library?)")
    return values


def record_load(seed, steps):
    """Edge times and levels of the randomised record: log-uniform dwells with bursts of short ones."""
    rng = np.random.default_rng(seed)
    times, levels, now, level = [], [], 5e-6, 0.0
    burst = 0
    for _ in range(steps):
        if burst == 0 and rng.random() < 0.1:
            burst = int(rng.integers(3, 12))
        if burst:
            dwell = float(rng.uniform(100e-9, 400e-9))
            burst -= 1
        else:
            dwell = float(np.exp(rng.uniform(math.log(100e-9), math.log(20e-6))))
        draw = rng.random()
        level = 0.0 if draw < 0.2 else 10e-3 if draw < 0.4 else float(rng.uniform(0, 10e-3))
        times.append(now)
        levels.append(level)
        now += measure.EDGE + dwell
    return np.array(times), np.array(levels), now + 5e-6


# One ngspice run holds at most this many edges: a PWL source of 10^5 points took over 20 minutes a run.
RECORD_CHUNK = 2000


def record_run(spice, vdd, card, cload, seed, steps, name):
    """One transient of the record: its own load sequence from seed, starting settled."""
    starts, levels, stop = record_load(seed, steps)
    points, before = ["0 0"], 0.0
    for start, level in zip(starts, levels):
        points.append(f"{start:.12g} {before:.6g}")
        points.append(f"{start + measure.EDGE:.12g} {level:.6g}")
        before = level
    say(f"model record {name}: {steps} edges over {stop * 1e3:.2f} ms")
    spice.run(name, f"""
{model_circuit(card, vdd, cload)}
iload VOUT 0 pwl(
{chr(10).join('+ ' + point for point in points)}
+ )
.control
set num_threads=1
set filetype=binary
save v(vout) v(ibst)
tran 2n {stop + 1e-6:.9g} 0 10n
write {name}.raw v(vout) v(ibst)
.endc""", cells=False, model=True, minutes=20)
    raw = spice.folder / f"{name}.raw"
    vectors = measure.read_raw(raw)
    raw.unlink()
    try:
        t, vout, boost = vectors["time"], vectors["v(vout)"], vectors["v(ibst)"] / 1e3
    except KeyError as missing:
        raise FitError(f"the record's rawfile lacks {missing}") from None
    return measure.edges(t, vout, boost, starts, stop)


def record_chunks(steps):
    """Edges in each run of a record of steps edges."""
    if steps < 1:
        raise FitError("the record has no edges")
    return [min(RECORD_CHUNK, steps - first) for first in range(0, steps, RECORD_CHUNK)]


def record(spice, vdd, card, cload, seed, steps, jobs=1):
    """The record at one load capacitance, in runs of RECORD_CHUNK edges; run k draws from seed + k."""
    sizes = record_chunks(steps)
    names = [f"record_{cload}" if len(sizes) == 1 else f"record_{cload}_{k:03d}" for k in range(len(sizes))]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = [pool.submit(record_run, spice, vdd, card, cload, seed + k, size, name)
                for k, (size, name) in enumerate(zip(sizes, names))]
        return [edge for run in runs for edge in run.result()]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steps", type=int, default=2000, help="load edges in each record")
    parser.add_argument("--seed", type=int, default=20240517, help="seed of the record")
    parser.add_argument("--skip-transistors", action="store_true", help="fit and record only (no agreement)")
    parser.add_argument("--jobs", type=int, default=1, help="record runs at once (one ngspice thread each)")
    arguments = parser.parse_args()

    # take the long record's settings from signoff's parameters (make record)
    steps = os.environ.get("SIGNOFF_STEPS", os.environ.get("SIGNOFF_steps"))
    if steps:
        arguments.steps = int(float(steps))
    jobs = os.environ.get("SIGNOFF_JOBS", os.environ.get("SIGNOFF_jobs"))
    if jobs:
        arguments.jobs = int(float(jobs))
    record_only = os.environ.get("SIGNOFF_RECORD_ONLY", os.environ.get("SIGNOFF_record_only"))
    if record_only and float(record_only) == 1:
        arguments.skip_transistors = True

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model" / "fit")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", 1.8))
    temp = float(os.environ.get("SIGNOFF_TEMP", 27))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header:
        header = folder / "header.spice"
        header.write_text(plain_header("tt", temp, vdd))
        netlist = folder / "cells.spice"
        netlist.write_text("\n".join((ROOT / "ip" / f"{cell}.sp").read_text() for cell in CELLS))
    elif not netlist:
        raise FitError("SIGNOFF_HEADER is set but SIGNOFF_NETLIST is not")
    osdi = folder / "kalm_rail.osdi"
    say(f"model: compiling model/kalm_rail.va into {osdi}")
    done = subprocess.run(["openvaf", str(ROOT / "model" / "kalm_rail.va"), "-o", str(osdi)], capture_output=True,
                          text=True)
    if done.returncode or not osdi.exists():
        raise FitError(f"openvaf failed: {done.stdout[-500:]} {done.stderr[-500:]}")

    spice = Spice(folder, Path(header).resolve(), Path(netlist).resolve(), osdi)
    ut = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
    say(f"corner {os.environ.get('SIGNOFF_CORNER', 'tt (no signoff)')}: {vdd} V, {temp} C")

    # fit the blocks
    began = time.monotonic()
    fit = {}
    fit |= fit_follower(spice, vdd, ut)
    fit |= fit_amplifier(spice, vdd, ut)
    fit |= fit_detector(spice, vdd, ut, fit["out1"])
    fit |= fit_bleed(spice, vdd)
    fit |= fit_undershoot_path(spice, vdd, follower_gate(fit, 1e-3, ut, vdd), 1.05)
    # gate wiring at the top level
    fit["c_gw"] = 50e-15 + fit["c_gate_cs"] + fit["c_gate_det"]
    card = model_card(fit)
    (folder / "kalm_rail_fit.mod").write_text(card + "\n")
    say(f"model card written to {folder / 'kalm_rail_fit.mod'}")

    # compare the 0 -> 10 mA step and the edge back; the two transistor runs go side by side, one ngspice thread each
    errors, caps = {"undershoot": [], "overshoot": []}, ("100p", "500p")
    models = {cload: model_step(spice, vdd, card, cload) for cload in caps}
    if arguments.skip_transistors:
        for cload in caps:
            say(f"model: undershoot {models[cload]['undershoot_mv']:.1f} mV, overshoot "
                f"{models[cload]['overshoot_mv']:.1f} mV at {cload}F")
    else:
        with ThreadPoolExecutor(max_workers=len(caps)) as pool:
            runs = {cload: pool.submit(transistor_step, spice, vdd, cload) for cload in caps}
            transistors = {cload: run.result() for cload, run in runs.items()}
        for cload in caps:
            for edge in errors:
                model_mv, transistor_mv = models[cload][f"{edge}_mv"], transistors[cload][f"{edge}_mv"]
                errors[edge].append(measure.error_pct(model_mv, transistor_mv))
                say(f"{cload}F: {edge} {model_mv:.1f} mV on the model, {transistor_mv:.1f} mV on transistors "
                    f"({errors[edge][-1]:.1f} %)")
    for edge, values in errors.items():
        if values:
            print(f"{edge}_err_pct = {measure.worst(values):.2f}")

    # run the randomised record
    results = []
    for cload in ("100p", "500p"):
        edges = record(spice, vdd, card, cload, arguments.seed, arguments.steps, arguments.jobs)
        results += edges
        say(f"  {len(edges)} edges: worst undershoot {measure.worst(e['undershoot'] for e in edges) * 1e3:.1f} mV, "
            f"overshoot {measure.worst(e['overshoot'] for e in edges) * 1e3:.1f} mV, "
            f"{sum(not e['entered'] for e in edges)} edges not back in 1 % before the next")
    print(f"record_undershoot_mv = {measure.worst(e['undershoot'] for e in results) * 1e3:.2f}")
    print(f"record_overshoot_mv = {measure.worst(e['overshoot'] for e in results) * 1e3:.2f}")
    print(f"record_boost_late_ns = {sum(e['late'] for e in results) * 1e9:.3f}")
    print(f"record_edges = {len(results)}")
    say(f"model bench done in {time.monotonic() - began:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (FitError, MeasureError) as error:
        print(f"model fit failed: {error}", file=sys.stderr)
        sys.exit(1)
