#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# chain_model.py  chain model parameters from block runs
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

import tester

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
SOURCE = ROOT / "models" / "luzbin_chain.va"
STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

ELECTRONS_PER_FC = 1e-15 / 1.602177e-19
TEST_HI = 1.2
INJECTION_CAP = 53.05e-15       # one MIM unit at tt

# sensor hits of the peak comparison (fC), then one test injection
HIT_START_US = 10.0
HIT_SPACING_US = 1.5
HIT_CHARGES_FC = (2.0, 6.0, 10.0, 16.0)
TEST_CHARGE_FC = 10.0

# pile-up train: (large fC, small fC, delay of the small hit in ns)
PILEUP_START_US = 10.0
PILEUP_SPACING_US = 1.5
PILEUP_PAIRS = ((16.0, 3.0, 100.0), (10.0, 2.0, 150.0), (16.0, 6.0, 200.0),
                (6.0, 2.0, 300.0))
GAP_STEP = 0.5e-9
GAP_BASELINE_US = 0.4

# count-rate runs: one sort charge per bin, Poisson arrivals
RATE_CHARGES_FC = (3.0, 5.8, 9.7, 16.0)
RATE_ARRIVALS = 1000
RATE_SEED = 20261225
RATE_STRETCH_MCPS = 5.0
RATE_CURVE_MCPS = (0.5, 1.0, 2.0, 3.0, 5.0, 7.0, 10.0)
NOISE_SAMPLE_NS = 5.0


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError("not run by signoff: " + ", ".join(missing) + " unset")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ModelError("PDK_ROOT is unset")
    stdcells = Path(pdk) / STDCELLS
    if not stdcells.is_file():
        raise ModelError(f"{stdcells}: no standard-cell netlist")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "cells": os.environ["SIGNOFF_NETLIST"],
        "stdcells": str(stdcells),
        "root": str(ROOT),
        "data": os.environ["SIGNOFF_DIR"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }


def run_deck(template, name, env, **fields):
    text = Template((DECKS / template).read_text()).substitute(env, name=name, **fields)
    deck = Path(env["data"]) / f"{name}.sp"
    deck.write_text(text)
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", str(deck)], stdout=out,
                                stderr=subprocess.STDOUT, cwd=env["data"]).returncode
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"^\s*Error", text, re.M | re.I):
        raise ModelError(f"{deck.name} failed, see {log}")
    return text


def printed(log, names):
    values = {}
    for name in names:
        match = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise ModelError(f"no value of {name} in the log")
        values[name] = float(match[-1])
    return values


# ----------------------------------------------------------------------------
# Sources shared by the transistor and model decks
# ----------------------------------------------------------------------------

def hit_times():
    return [HIT_START_US + k * HIT_SPACING_US for k in range(len(HIT_CHARGES_FC))]


def test_time():
    return HIT_START_US + len(HIT_CHARGES_FC) * HIT_SPACING_US


def pulse_train(times_s, charges_fc, width_s=5e-9):
    """PWL points of 5 ns current triangles, summed where they overlap."""
    times = np.asarray(times_s, dtype=float)
    charges = np.asarray(charges_fc, dtype=float) * 1e-15
    if times.size != charges.size or times.size == 0:
        raise ModelError("a pulse train needs one charge for each arrival")
    if np.any(np.diff(times) < 0) or np.any(charges < 0):
        raise ModelError("arrivals must be in order and charges positive")
    corners = np.unique(np.round(np.concatenate(
        [times, times + width_s / 2, times + width_s]) * 1e15) / 1e15)
    heights = 2 * charges / width_s
    current = np.zeros(corners.size)
    for time, height in zip(times, heights):
        near = (corners >= time) & (corners <= time + width_s)
        current[near] += height * np.clip(
            1 - np.abs(corners[near] - time - width_s / 2) / (width_s / 2), 0, None)
    points = ["0 0"] + [f"{1e9 * t:.4f}n {i:.6g}" for t, i in zip(corners, current)]
    return " ".join(points)


def level_steps(times_us, levels, start=TEST_HI):
    """PWL points that hold each level until the next, with 10 ns moves."""
    points, held = [f"0 {start}"], start
    for at, level in zip(times_us, levels):
        points.append(f"{at:.4f}u {held:.7f} {at + 0.01:.4f}u {level:.7f}")
        held = level
    return " ".join(points)


def hit_sources(vdd):
    points = pulse_train([1e-6 * t for t in hit_times()], HIT_CHARGES_FC)
    test_lo = TEST_HI - TEST_CHARGE_FC * 1e-15 / INJECTION_CAP
    strobe = test_time()
    return "\n".join([
        f"isensor   in      0       pwl({points})",
        f"vtstlo    tstlo_s 0       dc {test_lo:.6f}",
        "rtstlo    tstlo_s test_lo 100",
        f"vinject   inject_s 0      pwl(0 0 {strobe}u 0 {strobe + 0.002}u {vdd} "
        f"{strobe + 0.9}u {vdd} {strobe + 0.902}u 0)",
        "rinject   inject_s inject 100",
    ])


def pileup_arrivals():
    times, charges = [], []
    for index, (large, small, delay_ns) in enumerate(PILEUP_PAIRS):
        at = 1e-6 * (PILEUP_START_US + index * PILEUP_SPACING_US)
        times += [at, at + 1e-9 * delay_ns]
        charges += [large, small]
    return times, charges


def pileup_end_us():
    return PILEUP_START_US + len(PILEUP_PAIRS) * PILEUP_SPACING_US


def pileup_sources():
    return "\n".join([
        f"isensor   in      0       pwl({pulse_train(*pileup_arrivals())})",
        f"vtstlo    tstlo_s 0       dc {TEST_HI}",
        "rtstlo    tstlo_s test_lo 100",
        "vinject   inject_s 0      dc 0",
        "rinject   inject_s inject 100",
    ])


def waveform_gap(reference, other, start_s, end_s):
    """Largest gap between two pulse waveforms, in % of the reference's deepest.

    Each waveform is a (time, value) pair and is taken from its own baseline,
    its mean over the 0.4 us before start_s. Returns the gap and its time.
    """
    grid = np.arange(start_s, end_s, GAP_STEP)
    pulses = []
    for time, value in (reference, other):
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
        if time.ndim != 1 or time.size != value.size or time.size < 2:
            raise ModelError("a waveform needs matching time and value columns")
        if time[0] > start_s - 1e-6 * GAP_BASELINE_US or time[-1] < end_s:
            raise ModelError("a waveform does not span the train and its baseline")
        before = (time >= start_s - 1e-6 * GAP_BASELINE_US) & (time < start_s)
        if not before.any():
            raise ModelError("a waveform has no point before the train")
        pulses.append(np.mean(value[before]) - np.interp(grid, time, value))
    depth = np.max(np.abs(pulses[0]))
    if depth < 1e-6:
        raise ModelError("the reference waveform has no pulse")
    gap = np.abs(pulses[1] - pulses[0])
    worst = int(np.argmax(gap))
    return 100 * gap[worst] / depth, grid[worst]


def read_waveform(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2:
        raise ModelError(f"{path.name} is not a waveform")
    return data[:, 0], data[:, 1]


def peak_measures(node):
    lines = []
    for index, start in enumerate(hit_times() + [test_time()], 1):
        lines += [
            f"meas tran base{index} avg {node} from={start - 0.4}u to={start}u",
            f"meas tran low{index} min {node} from={start}u to={start + 0.5}u",
            f"let peak{index} = base{index} - low{index}",
            f"print peak{index}",
        ]
    return "\n".join(lines)


def peaks(log):
    count = len(HIT_CHARGES_FC) + 1
    values = printed(log, [f"peak{k}" for k in range(1, count + 1)])
    return [values[f"peak{k}"] for k in range(1, count + 1)]


# ----------------------------------------------------------------------------
# Transfer fits
# ----------------------------------------------------------------------------

def csa_transfer(f, p):
    s = 2j * np.pi * f
    return (p["feedback_resistance"] / (1 + s * p["feedback_tau"])
            / (1 + s * p["rise_tau"]))


SHAPER_NAMES = ("shaper_dc_gain", "zero_tau", "shaping_tau", "shaping_q",
                "ota_tau", "ota_q")


def pole_pair(s, tau, q):
    return 1 + s * tau / q + (s * tau) ** 2


def shaper_transfer(f, p):
    s = 2j * np.pi * f
    return (-p["shaper_dc_gain"] * (1 + s * p["zero_tau"])
            / pole_pair(s, p["shaping_tau"], p["shaping_q"])
            / pole_pair(s, p["ota_tau"], p["ota_q"]))


def levenberg_marquardt(residual, start, iterations=300):
    """Least squares in the logarithms of positive parameters."""
    point = np.log(np.asarray(start, dtype=float))
    error = residual(point)
    cost = error @ error
    damping = 1e-2
    for _ in range(iterations):
        jacobian = np.empty((error.size, point.size))
        for k in range(point.size):
            step = np.zeros_like(point)
            step[k] = 1e-6
            jacobian[:, k] = (residual(point + step) - error) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        scaling = np.diag(np.diag(normal) + 1e-12 * np.trace(normal))
        while True:
            change = np.linalg.solve(normal + damping * scaling, -gradient)
            # a long step can overflow the transfer; it is then refused
            with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
                trial = residual(point + change)
                trial_cost = trial @ trial
            if np.isfinite(trial_cost) and trial_cost < cost:
                break
            damping *= 4
            if damping > 1e10:
                return np.exp(point), cost
        point, error = point + change, trial
        damping = max(damping / 3, 1e-9)
        converged = cost - trial_cost < 1e-10 * cost
        cost = trial_cost
        if converged:
            break
    return np.exp(point), cost


def fit_csa(f, csa):
    """R_f from the flat low end, C_f from the mid band, the rise above."""
    low = np.abs(csa[f <= 2e3])
    mid = (f >= 1e6) & (f <= 1e7)
    if low.size == 0 or not mid.any():
        raise ModelError("the transfer data does not span 1 kHz to 10 MHz")
    resistance = float(np.mean(low))
    capacitance = float(np.median(1 / (2 * np.pi * f[mid] * np.abs(csa[mid]))))
    params = {"feedback_resistance": resistance,
              "feedback_tau": resistance * capacitance}
    band = (f >= 1e6) & (f <= 2e8)

    def residual(point):
        trial = dict(params, rise_tau=math.exp(point[0]))
        ratio = csa_transfer(f[band], trial) / csa[band]
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    values, _ = levenberg_marquardt(residual, [3e-9])
    params.update(rise_tau=float(values[0]))
    return params


PULSE_POINTS = 2 ** 17
PULSE_STEP = 0.25e-9
FIT_SPAN = 3e-6


def measured_transfer(f, chain, grid):
    """The chain's transfer on a linear grid, interpolated in log frequency."""
    position = np.log(np.maximum(grid, f[0]))
    magnitude = np.interp(position, np.log(f), np.log(np.abs(chain)))
    phase = np.interp(position, np.log(f), np.unwrap(np.angle(chain)))
    transfer = np.exp(magnitude + 1j * phase)
    transfer[grid > f[-1]] = 0
    return transfer


def unit_pulse(transfer):
    """Shaper output for 1 fC in a 5 ns triangle, from a transfer on the grid."""
    time = np.arange(PULSE_POINTS) * PULSE_STEP
    current = np.interp(time, [0, 2.5e-9, 5e-9], [0, 2 * 1e-15 / 5e-9, 0], right=0)
    return np.fft.irfft(transfer * np.fft.rfft(current), PULSE_POINTS)


def fit_shaper(f, chain, csa_params):
    """Shaper terms that carry the model's CSA onto the measured chain.

    The time constants are fitted to the unit pulse over 3 us, and the gain
    is then set to give the measured pulse's own peak. Two real shaping poles
    and a real OTA pole left the pulse's edges up to 5% of its peak away
    from the transistors', so each pair is fitted with its own Q.
    """
    grid = np.fft.rfftfreq(PULSE_POINTS, PULSE_STEP)
    measured = unit_pulse(measured_transfer(f, chain, grid))
    scale = np.abs(measured).max()
    window = np.arange(PULSE_POINTS) * PULSE_STEP < FIT_SPAN

    def pulse(point):
        trial = dict(csa_params, **dict(zip(SHAPER_NAMES, np.exp(point))))
        return unit_pulse(csa_transfer(grid, trial) * shaper_transfer(grid, trial))

    def residual(point):
        return (pulse(point) - measured)[window][::4] / scale

    best = None
    for shaping_q in (0.4, 0.7):
        for ota in (2e-9, 8e-9):
            start = [0.12, csa_params["feedback_tau"], 30e-9, shaping_q, ota, 0.5]
            values, cost = levenberg_marquardt(residual, start)
            if best is None or cost < best[1]:
                best = (values, cost)
    params = {name: float(value) for name, value in zip(SHAPER_NAMES, best[0])}
    params["shaper_dc_gain"] *= scale / np.abs(pulse(np.log(best[0]))).max()
    return params


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def transfer_run(env):
    log = run_deck("ac.sp", "transfer", env)
    levels = printed(log, ["csa_rest", "sh_rest", "tap1", "tap2", "tap3", "tap4",
                           "noise_rms"])
    data = np.loadtxt(Path(env["data"]) / "transfer.txt")
    if data.ndim != 2 or data.shape[1] < 6:
        raise ModelError("transfer.txt is not three complex columns")
    f = data[:, 0]
    csa = data[:, 1] + 1j * data[:, 2]
    chain = data[:, 4] + 1j * data[:, 5]
    return levels, f, csa, chain


def comparator_run(env, sh_rest, taps):
    # triangle: down past the deepest tap and back, 10 mV/us
    depth = sh_rest - taps[-1] + 0.05
    ramp = depth / 0.01
    sources = (f"vshift    sh_cmp  sh      pwl(0 0 20u 0 {20 + ramp:.3f}u {-depth:.4f} "
               f"{20 + 2 * ramp:.3f}u 0)")
    measures = []
    for k in range(1, 5):
        measures += [
            f"meas tran rise{k} find v(sh_cmp) when v(hit{k})={{0.5*{env['vdd']}}} rise=1 td=15u",
            f"meas tran fall{k} find v(sh_cmp) when v(hit{k})={{0.5*{env['vdd']}}} fall=1 td=15u",
            f"print rise{k} fall{k}",
        ]
    log = run_deck("comparator.sp", "comparator_trip", env, sources=sources,
                   measures="\n".join(measures), tend=f"{20 + 2 * ramp + 1:.3f}u")
    trips = printed(log, [f"rise{k}" for k in range(1, 5)] + [f"fall{k}" for k in range(1, 5)])

    # steps from 20 mV above to 20 mV below each rising trip point
    points = ["0 0"]
    measures = []
    for k in range(1, 5):
        at = 20 + 4 * (k - 1)
        above = trips[f"rise{k}"] + 0.020 - sh_rest
        below = trips[f"rise{k}"] - 0.020 - sh_rest
        points.append(f"{at - 2}u 0 {at - 1}u {above:.5f} {at}u {above:.5f} "
                      f"{at + 0.001}u {below:.5f} {at + 1}u {below:.5f} {at + 2}u 0")
        measures += [
            f"meas tran delay{k} trig v(sh_cmp) val={trips[f'rise{k}']:.5f} fall=1 "
            f"td={at - 0.1}u targ v(hit{k}) val={{0.5*{env['vdd']}}} rise=1 td={at - 0.1}u",
            f"print delay{k}",
        ]
    sources = f"vshift    sh_cmp  sh      pwl({' '.join(points)})"
    log = run_deck("comparator.sp", "comparator_delay", env, sources=sources,
                   measures="\n".join(measures), tend="35u")
    delays = printed(log, [f"delay{k}" for k in range(1, 5)])
    return trips, delays


def hits_run(env):
    log = run_deck("hits.sp", "hits_transistors", env,
                   sources=hit_sources(env["vdd"]), measures=peak_measures("v(xch.sh)"),
                   tstart=f"{HIT_START_US - 1}u", tend=f"{test_time() + 0.8}u")
    return peaks(log)


def pileup_transistors(env):
    run_deck("hits.sp", "pileup_transistors", env, sources=pileup_sources(),
             measures="", tstart=f"{PILEUP_START_US - 1}u", tend=f"{pileup_end_us()}u")
    return read_waveform(Path(env["data"]) / "pileup_transistors.txt")


def sensor_peak(peaks_v):
    """The sensor hit of the test charge's size, among the hits' peaks."""
    return peaks_v[HIT_CHARGES_FC.index(TEST_CHARGE_FC)]


def measured_injection_cap(transistors):
    """C_inj as the channel sees it: the test peak against the sensor's."""
    return INJECTION_CAP * transistors[-1] / sensor_peak(transistors)


def extract(env):
    levels, f, csa, chain = transfer_run(env)
    params = fit_csa(f, csa)
    params.update(fit_shaper(f, chain, params))
    taps = [levels[f"tap{k}"] for k in range(1, 5)]
    trips, delays = comparator_run(env, levels["sh_rest"], taps)
    # nominal C_inj until a test-charge run measures it
    params.update(csa_rest=levels["csa_rest"], baseline=levels["sh_rest"],
                  supply=env["vdd"], noise_rms=levels["noise_rms"],
                  noise_tau=params["shaping_tau"], injection_cap=INJECTION_CAP)
    for k in range(1, 5):
        params[f"threshold{k}"] = 0.5 * (trips[f"rise{k}"] + trips[f"fall{k}"])
        params[f"hysteresis{k}"] = trips[f"fall{k}"] - trips[f"rise{k}"]
        if params[f"hysteresis{k}"] <= 0:
            raise ModelError(f"comparator {k} shows no hysteresis")
    params["comparator_tau"] = float(np.mean(list(delays.values()))) / math.log(2)
    return params


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

MODEL_PARAMETERS = (
    "feedback_resistance", "feedback_tau", "rise_tau", "csa_rest",
    "injection_cap", "shaper_dc_gain", "zero_tau", "shaping_tau", "shaping_q",
    "ota_tau", "ota_q", "baseline", "noise_tau",
    "threshold1", "threshold2", "threshold3", "threshold4",
    "hysteresis1", "hysteresis2", "hysteresis3", "hysteresis4",
    "comparator_tau", "supply",
)


def model_instance(params):
    values = "\n".join(f"+ {name}={params[name]:.8g}" for name in MODEL_PARAMETERS)
    return ("nchain in test_hi test_lo inject noise csa sh hit1 hit2 hit3 hit4 "
            f"chain\n.model chain luzbin_chain\n{values}")


def compile_model(env):
    # compiled in every run folder, so a run never meets a stale model
    osdi = Path(env["data"]) / "luzbin_chain.osdi"
    if not osdi.is_file():
        result = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)],
                                capture_output=True, text=True)
        if result.returncode != 0 or not osdi.is_file():
            raise ModelError("openvaf failed: " + (result.stdout + result.stderr)[-400:])
    return osdi


def run_model(env, name, sources, measures, tend, params, tstart="0", step="0.5n",
              noise="vnoise    noise   0       dc 0",
              save="v(sh) v(csa) v(hit1) v(hit2) v(hit3) v(hit4)"):
    osdi = compile_model(env)
    return run_deck("chain.sp", name, env, osdi=str(osdi), model=model_instance(params),
                    sources=sources, noise=noise, measures=measures, tend=tend,
                    tstart=tstart, step=step, save=save)


def model_peaks(env, params):
    measures = (f"wrdata {Path(env['data']) / 'hits_model.txt'} v(sh)\n"
                + peak_measures("v(sh)"))
    log = run_model(env, "hits_model", hit_sources(env["vdd"]),
                    measures, f"{test_time() + 0.8}u", params,
                    tstart=f"{HIT_START_US - 1}u")
    return peaks(log)


def pileup_model(env, params):
    waveform = Path(env["data"]) / "pileup_model.txt"
    run_model(env, "pileup_model", pileup_sources(), f"wrdata {waveform} v(sh)",
              f"{pileup_end_us()}u", params, tstart=f"{PILEUP_START_US - 1}u")
    return read_waveform(waveform)


# ----------------------------------------------------------------------------
# Count rate
# ----------------------------------------------------------------------------

def poisson_arrivals(rate_hz, count, seed):
    generator = np.random.default_rng(seed)
    start = 1e-6
    times = start + np.cumsum(generator.exponential(1 / rate_hz, count))
    charges = generator.choice(RATE_CHARGES_FC, count)
    return np.round(times, 12), charges


def noise_source(params, seed):
    """Sample-and-hold noise whose band-limited rms is the shaper's own."""
    hold = math.exp(-NOISE_SAMPLE_NS * 1e-9 / params["noise_tau"])
    sigma = params["noise_rms"] * math.sqrt((1 + hold) / (1 - hold))
    return (f".options seed={seed}\n"
            f"vnoise    noise   0       dc 0 trrandom(2 {NOISE_SAMPLE_NS}n 0 {sigma:.6g} 0)")


def double_counts(arrivals, starts):
    """Events with no new arrival since the event before them."""
    arrivals = np.sort(np.asarray(arrivals, dtype=float))
    doubles = 0
    previous = -math.inf
    for start in np.sort(np.asarray(starts, dtype=float)):
        fresh = np.searchsorted(arrivals, start, "right") - np.searchsorted(
            arrivals, previous, "right")
        if fresh == 0:
            doubles += 1
        previous = start
    return doubles


def bin_events(time, hits, threshold, period=10e-9):
    """Events and bins as the binning logic forms them from clocked samples.

    An event is a run of clock samples with hit 1 high, and its bin is the
    highest comparator seen high during that run.
    """
    time = np.asarray(time, dtype=float)
    clock = np.arange(time[0], time[-1], period)
    high = np.array([np.interp(clock, time, np.asarray(hit, dtype=float)) >= threshold
                     for hit in hits])
    starts, bins = [], []
    seen = 0
    for index in range(clock.size):
        if high[0, index]:
            if seen == 0:
                starts.append(clock[index])
            seen = max(seen, max(k + 1 for k in range(4) if high[k, index]))
        elif seen:
            bins.append(seen)
            seen = 0
    return np.array(starts[:len(bins)]), bins


def rate_run(env, params, rate_mcps, seed=RATE_SEED):
    times, charges = poisson_arrivals(rate_mcps * 1e6, RATE_ARRIVALS, seed)
    end = times[-1] + 1e-6
    name = f"rate_{rate_mcps:g}mcps".replace(".", "p")
    waveform = Path(env["data"]) / f"{name}_hits.txt"
    sources = "\n".join([
        f"isensor   in      0       pwl({pulse_train(times, charges)})",
        f"vtstlo    test_lo 0       dc {TEST_HI}",
        "vinject   inject  0       dc 0",
    ])
    run_model(env, name, sources, f"wrdata {waveform} v(hit1) v(hit2) v(hit3) v(hit4)",
              f"{1e6 * end:.4f}u", params, noise=noise_source(params, seed))
    data = np.loadtxt(waveform)
    waveform.unlink()
    if data.ndim != 2 or data.shape[1] < 8:
        raise ModelError(f"{waveform.name} is not four waveforms")
    starts, bins = bin_events(data[:, 0], data[:, 1::2].T, 0.5 * env["vdd"])
    counts = [bins.count(k) for k in range(1, 5)]
    duration = end - times[0]
    return {
        "rate_mcps": rate_mcps,
        "arrivals": int(times.size),
        "counts": counts,
        "counted": sum(counts),
        "double_counts": double_counts(times, starts),
        "input_rate": times.size / duration,
        "output_rate": sum(counts) / duration,
    }


def dead_time_fit(input_rates, output_rates, paralysable):
    """Dead time of m = n exp(-n tau) or m = n / (1 + n tau), least squares."""
    n = np.asarray(input_rates, dtype=float)
    m = np.asarray(output_rates, dtype=float)
    if n.size < 2 or n.size != m.size or np.any(n <= 0) or np.any(m <= 0):
        raise ModelError("a dead-time fit needs two or more positive rate pairs")

    def error(tau):
        model = n * np.exp(-n * tau) if paralysable else n / (1 + n * tau)
        return float(np.sum(((model - m) / m) ** 2))

    grid = np.logspace(-10, -5, 2001)
    best = int(np.argmin([error(tau) for tau in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(100):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if error(left) < error(right):
            high = right
        else:
            low = left
    tau = 0.5 * (low + high)
    return tau, math.sqrt(error(tau) / n.size)


# ----------------------------------------------------------------------------
# S-curves through the self-test sequencer
# ----------------------------------------------------------------------------
# The model's CSA is linear, so an injection and its release edge have both
# returned within 1 us. The sequencer runs at that spacing here, where the
# transistor channel needs 6 to 9 us.

CLOCK_NS = 10
SCURVE_PULSES = 25
SCURVE_SPACING = 100
SCURVE_WIDTH = 30
SCURVE_FIRST = 100
SCURVE_PERIOD = (SCURVE_PULSES + 1) * SCURVE_SPACING + 100
SCURVE_STEP_FC = 0.01
SCURVE_SPAN_FC = 0.1
SCURVE_SEED = 20261226

SCURVE_RESET_US = 0.5
HARNESS = ROOT / "benches" / "model" / "scurve_harness.sv"
LOGIC = [ROOT / "rtl" / "luzbin_clock_gate.sv", ROOT / "rtl" / "luzbin_binning.sv",
         ROOT / "rtl" / "luzbin_selftest.sv"]


def compile_harness(env, steps):
    image = Path(env["data"]) / "harness.vvp"
    command = ["iverilog", "-g2012", "-s", "scurve_harness", "-o", str(image)]
    for name, value in (("STEPS", steps), ("PULSES", SCURVE_PULSES),
                        ("SPACING", SCURVE_SPACING), ("WIDTH", SCURVE_WIDTH),
                        ("FIRST", SCURVE_FIRST), ("PERIOD", SCURVE_PERIOD)):
        command.append(f"-Pscurve_harness.{name}={value}")
    result = subprocess.run(command + [str(path) for path in LOGIC + [HARNESS]],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise ModelError("iverilog failed: " + (result.stdout + result.stderr)[-400:])


def step_start_us(index):
    return SCURVE_RESET_US + CLOCK_NS * 1e-3 * (SCURVE_FIRST + index * SCURVE_PERIOD)


def scurve_sources(vdd, levels):
    # test_lo moves halfway through the idle time ahead of each sequence
    idle = (SCURVE_PERIOD - (SCURVE_PULSES + 1) * SCURVE_SPACING) * CLOCK_NS * 1e-3
    times = [step_start_us(index) - idle / 2 for index in range(len(levels))]
    return "\n".join([
        f"vdd       vdd     0       dc {vdd}",
        f"vtstlo    tstlo_s 0       pwl({level_steps(times, levels)})",
        "rtstlo    tstlo_s test_lo 100",
        f"vclk      clk_s   0       pulse(0 {vdd} 0 0.5n 0.5n 4.5n 10n)",
        "rclk      clk_s   clk     100",
        f"vreset    rst_s   0       pwl(0 0 {SCURVE_RESET_US}u 0 {SCURVE_RESET_US + 0.01}u {vdd})",
        "rreset    rst_s   rst_n   100",
        "bhalf     half    0       v = 0.5 * v(vdd) + 10m",
        "ain       [%vd(clk half) %vd(rst_n half) %vd(hit4 half) %vd(hit3 half)",
        "+          %vd(hit2 half) %vd(hit1 half)] [dclk drst dhit4 dhit3 dhit2 dhit1] bridge_in",
        ".model bridge_in adc_bridge in_low=0 in_high=0",
        "alogic    [dclk drst dhit4 dhit3 dhit2 dhit1] [dinject] harness",
        '.model harness d_cosim simulation="ivlng" sim_args=["harness.vvp"]',
        "aout      [dinject] [inject_d] bridge_out",
        f".model bridge_out dac_bridge out_low=0 out_high={vdd}",
        "rinject   inject_d inject  100",
    ])


def static_thresholds(params):
    """Rising trip points of the model, in fC of test charge, at DC."""
    gain = test_gain(params)
    return [(params["baseline"] - params[f"threshold{k}"]
             + 0.5 * params[f"hysteresis{k}"]) / gain for k in range(1, 5)]


def test_gain(params):
    """Peak volts per fC of test charge, from the model's own unit pulse."""
    grid = np.fft.rfftfreq(PULSE_POINTS, PULSE_STEP)
    pulse = unit_pulse(csa_transfer(grid, params) * shaper_transfer(grid, params))
    return float(np.abs(pulse).max()) * params["injection_cap"] / INJECTION_CAP


NOISELESS_STEP_FC = 0.01
NOISELESS_RANGE_FC = (-0.1, 0.5)


def noiseless_thresholds(env, params):
    """Smallest test charge that trips each comparator with the noise off.

    A pulse must stay past the trip point for about one comparator time
    constant, so each threshold lies above its DC trip point.
    """
    offsets = np.arange(*NOISELESS_RANGE_FC, NOISELESS_STEP_FC)
    charges = [(k, start + offset) for k, start in enumerate(static_thresholds(params), 1)
               for offset in offsets]
    strobes, measures = ["0 0"], []
    for index, (k, charge) in enumerate(charges):
        at = 2 + index
        strobes.append(f"{at}u 0 {at + 0.001:.3f}u {env['vdd']} {at + 0.3:.3f}u "
                       f"{env['vdd']} {at + 0.301:.3f}u 0")
        measures += [f"meas tran top{index} max v(hit{k}) from={at}u to={at + 0.3:.3f}u",
                     f"print top{index}"]
    levels = level_steps([1.5 + index for index in range(len(charges))],
                         [TEST_HI - charge * 1e-15 / INJECTION_CAP for _, charge in charges])
    sources = "\n".join([
        f"vtstlo    tstlo_s 0       pwl({levels})",
        "rtstlo    tstlo_s test_lo 100",
        f"vinject   inject_s 0      pwl({' '.join(strobes)})",
        "rinject   inject_s inject  100",
        "isensor   in      0       dc 0",
    ])
    log = run_model(env, "noiseless", sources, "\n".join(measures),
                    f"{2 + len(charges)}u", params, save="v(hit1) v(hit2) v(hit3) v(hit4)")
    tops = printed(log, [f"top{index}" for index in range(len(charges))])
    thresholds = []
    for k in range(1, 5):
        tripped = [(charge, tops[f"top{index}"] > 0.5 * env["vdd"])
                   for index, (bin_, charge) in enumerate(charges) if bin_ == k]
        if tripped[0][1] or not tripped[-1][1]:
            raise ModelError(f"comparator {k} does not trip inside its search range")
        first = next(index for index, (_, hit) in enumerate(tripped) if hit)
        thresholds.append(0.5 * (tripped[first - 1][0] + tripped[first][0]))
    return thresholds


def scurve_run(env, params):
    thresholds = noiseless_thresholds(env, params)
    gain = 1e3 * test_gain(params)
    noise = ELECTRONS_PER_FC * 1e3 * params["noise_rms"] / gain
    rows = tester.plan([gain * value for value in thresholds], gain=gain,
                       injections=SCURVE_PULSES, step=SCURVE_STEP_FC,
                       span=SCURVE_SPAN_FC, noise_e=noise)
    compile_harness(env, len(rows))
    end = step_start_us(len(rows)) + 1
    log = run_model(env, "scurves", scurve_sources(env["vdd"], [row[1] for row in rows]),
                    "", f"{end:.4f}u", params, noise=noise_source(params, SCURVE_SEED),
                    save="v(test_lo)")
    steps = re.findall(r"^scurve_step (\d+) (\d+) (\d+) (\d+) (\d+)\s*$", log, re.M)
    if [int(step[0]) for step in steps] != list(range(len(rows))):
        raise ModelError(f"the sequencer reported {len(steps)} of {len(rows)} steps")
    table = Path(env["data"]) / "scurves.csv"
    lines = ["charge_fc,injections,count1,count2,count3,count4"]
    for row, step in zip(rows, steps):
        lines.append(f"{row[0]:.4f},{row[2]}," + ",".join(step[1:]))
    table.write_text("\n".join(lines) + "\n")
    return table, thresholds, gain, noise


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def command_model(args):
    env = environment()
    params = extract(env)
    transistors = hits_run(env)
    params["injection_cap"] = measured_injection_cap(transistors)
    model = model_peaks(env, params)

    errors = [100 * abs(m - t) / t for m, t in zip(model, transistors)]
    gap, gap_at = waveform_gap(pileup_transistors(env), pileup_model(env, params),
                               1e-6 * PILEUP_START_US, 1e-6 * pileup_end_us())
    (Path(env["data"]) / "chain_parameters.json").write_text(
        json.dumps(params, indent=2, sort_keys=True) + "\n")
    figures = {
        "peak_error_pct": max(errors[:len(HIT_CHARGES_FC)]),
        "test_peak_error_pct": errors[-1],
        "pileup_gap_pct": gap,
        "pileup_gap_at_us": 1e6 * gap_at,
        "gain_mv_fc": 1e3 * sensor_peak(transistors) / TEST_CHARGE_FC,
        "model_gain_mv_fc": 1e3 * sensor_peak(model) / TEST_CHARGE_FC,
        "shaper_dc_gain": params["shaper_dc_gain"],
        "pz_residue_pct": 100 * (params["zero_tau"] / params["feedback_tau"] - 1),
        "noise_mv": 1e3 * params["noise_rms"],
        "hysteresis_mv": 1e3 * max(params[f"hysteresis{k}"] for k in range(1, 5)),
        "comparator_delay_ns": 1e9 * params["comparator_tau"] * math.log(2),
    }
    for charge, tr, mo in zip(HIT_CHARGES_FC, transistors, model):
        print(f"peak at {charge:4.1f} fC: transistors {1e3 * tr:8.3f} mV, "
              f"model {1e3 * mo:8.3f} mV")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def command_rate(args):
    env = environment()
    params = extract(env)
    result = rate_run(env, params, RATE_STRETCH_MCPS)
    print(f"counts per bin at {RATE_STRETCH_MCPS:g} Mcps: "
          + " ".join(str(count) for count in result["counts"]))
    for name in ("arrivals", "counted", "double_counts"):
        print(f"{name} = {result[name]}")
    print(f"lost_pct = {100 * (1 - result['counted'] / result['arrivals']):.4g}")


def command_rate_curves(args):
    env = environment()
    params = extract(env)
    results = [rate_run(env, params, rate) for rate in RATE_CURVE_MCPS]
    table = Path(env["data"]) / "rate_curves.csv"
    lines = ["rate_mcps,arrivals,input_mcps,output_mcps,count1,count2,count3,count4,"
             "double_counts"]
    for result in results:
        lines.append(",".join(str(value) for value in [
            result["rate_mcps"], result["arrivals"],
            f"{1e-6 * result['input_rate']:.5f}", f"{1e-6 * result['output_rate']:.5f}",
            *result["counts"], result["double_counts"]]))
    table.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    inputs = [result["input_rate"] for result in results]
    outputs = [result["output_rate"] for result in results]
    for label, paralysable in (("paralysable", True), ("non_paralysable", False)):
        tau, spread = dead_time_fit(inputs, outputs, paralysable)
        print(f"{label}_dead_time_ns = {1e9 * tau:.4g}")
        print(f"{label}_fit_rms_pct = {100 * spread:.3g}")
    print(f"double_counts = {sum(result['double_counts'] for result in results)}")


def command_scurves(args):
    env = environment()
    params = extract(env)
    params["injection_cap"] = measured_injection_cap(hits_run(env))
    table, thresholds, gain, noise = scurve_run(env, params)
    print(table.read_text(), end="")

    # The tester knows only the string's nominal depths, so its gain is the
    # slope of those depths against the thresholds it finds. The model's own
    # figure for that gain is the same slope through its noiseless thresholds.
    depths = tester.depths_mv()
    results = tester.analyse(table, depths)
    print(tester.results_text(results), end="")
    slope, _ = tester.line_fit(thresholds, depths)
    expected = {f"th{k + 1}_fc": value for k, value in enumerate(thresholds)}
    expected.update(gain_mv_fc=slope, noise_worst_e=noise)
    rows = tester.compare(results, expected)
    print(tester.compare_text(rows), end="")
    print(f"model_peak_gain_mv_fc = {gain:.5g}")
    print(f"tester_misses = {sum(1 for row in rows if not row[-1])}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="luzbin chain model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("model", help="extract and compare peaks at this corner")
    commands.add_parser("rate", help="double counts at 5 Mcps on the model")
    commands.add_parser("rate-curves", help="counts per bin against the input rate")
    commands.add_parser("scurves", help="threshold S-curves through the sequencer")
    args = parser.parse_args(argv)
    try:
        {"model": command_model, "rate": command_rate,
         "rate-curves": command_rate_curves,
         "scurves": command_scurves}[args.command](args)
    except (ModelError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
