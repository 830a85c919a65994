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


def held_noise_sigma(params):
    """Sigma of the held samples whose band-limited rms is the shaper's own."""
    hold = math.exp(-NOISE_SAMPLE_NS * 1e-9 / params["noise_tau"])
    return params["noise_rms"] * math.sqrt((1 + hold) / (1 - hold))


def noise_source(params, seed):
    sigma = held_noise_sigma(params)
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
# The sequencer's strobes do not depend on the hits, so the logic runs in
# Icarus outside ngspice. A first run gives the strobe times, ngspice runs
# the model channels on those strobes and samples their hits at every clock
# edge, and a second run of the same RTL bins the samples and reads the
# counts. The model's CSA is linear, so a strobe and its release edge have
# both settled within the spacing here, where the transistor channel needs
# the 6 to 9 us of the testmode bench.

CLOCK_NS        = 10
SCURVE_SPACING  = 70          # cycles from strobe to strobe
SCURVE_WIDTH    = 25          # cycles a strobe is high
SCURVE_FIRST    = 20          # cycles from reset to the first start
SCURVE_MAX_STEP = "1n"
SCURVE_SEED     = 20261226
HARNESS        = ROOT / "benches" / "model" / "scurve_harness.sv"
CONFIG_HARNESS = ROOT / "benches" / "model" / "config_load.sv"
RTL_LIST       = ROOT / "rtl" / "luzbin.f"

# The harness's rising clock edges fall 5 ns after the analog run's samples.
EDGE_NS = 5

# ------------------------------------------------------------------ model channels
# Untrimmed offset sigma of thresholds 1 to 4 in fC, from the offset rows at
# tt over 30 mismatch samples (.ci/run of commit ad46db7). The same charges
# are used at every corner.
OFFSET_SIGMA_FC = (0.22, 0.23, 0.18, 0.18)
OFFSET_SEED     = 20261227
CHANNELS        = 8

# Trim step at the comparator input in volts per code at each corner: the
# mean end-to-end slope of the four comparators in the trim_sweep bench
# (figure trim_lsb_mv, signoff sim at every corner, commit 778557d).
TRIM_LSB_V = {"tt": 1.463e-3, "ss_cold": 1.443e-3, "ss_hot": 1.631e-3,
              "ff_cold": 1.328e-3}


def trim_lsb():
    # a higher code deepens the trip point, which lowers the model's trip voltage
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in TRIM_LSB_V:
        raise ModelError(f"no trim LSB measured at corner '{corner}'")
    return -TRIM_LSB_V[corner]


def scurve_period(pulses):
    # a whole number of spacings, so one periodic strobe serves every sequence
    return (pulses + 1) * SCURVE_SPACING


def compile_logic(image, top, source, settings):
    """The RTL compile list and one bench module, built by Icarus into image."""
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [f"-P{top}.{key}={value}" for key, value in settings.items()]
    result = subprocess.run(command + ["-c", str(RTL_LIST), str(source)],
                            capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0 or not image.is_file():
        raise ModelError("iverilog failed: " + (result.stdout + result.stderr)[-400:])
    return image


def run_logic(image, arguments=(), folder=None):
    """What an Icarus image printed, which must hold no error line."""
    result = subprocess.run(["vvp", "-n", str(image), *arguments],
                            capture_output=True, text=True, cwd=folder)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^error", text, re.M):
        raise ModelError(f"{image.name}: " + text[-400:])
    return text


def harness_image(env, name, channels, steps, pulses):
    settings = {"CHANNELS": channels, "STEPS": steps, "PULSES": pulses,
                "SPACING": SCURVE_SPACING, "WIDTH": SCURVE_WIDTH,
                "FIRST": SCURVE_FIRST, "PERIOD": scurve_period(pulses)}
    return compile_logic(Path(env["data"]) / f"{name}.vvp", "scurve_harness", HARNESS,
                         settings)


def run_harness(image, hits=None):
    """Strobe edges in ns, the end time and the counts the harness printed."""
    text = run_logic(image, [f"+hits={hits}"] if hits else [])
    edges = [(int(time), int(level))
             for time, level in re.findall(r"^inject (\d+) ([01])\s*$", text, re.M)]
    while edges and edges[0][1] == 0:
        edges.pop(0)
    end = re.search(r"^end (\d+)\s*$", text, re.M)
    if not end:
        raise ModelError(f"{image.name} did not finish its steps")
    steps = [tuple(int(field) for field in line) for line in re.findall(
        r"^scurve_step (\d+) (\d+) (\d+) (\d+) (\d+) (\d+)\s*$", text, re.M)]
    return edges, int(end.group(1)), steps


def strobe_pattern(edges, steps, pulses):
    """First rise in ns, checked against every edge the sequencer made."""
    if not edges:
        raise ModelError("the sequencer made no strobe")
    first = edges[0][0]
    spacing = CLOCK_NS * SCURVE_SPACING
    period = CLOCK_NS * scurve_period(pulses)
    expected = []
    for step in range(steps):
        for pulse in range(pulses):
            rise = first + step * period + pulse * spacing
            expected += [(rise, 1), (rise + CLOCK_NS * SCURVE_WIDTH, 0)]
    if edges != expected:
        raise ModelError("the sequencer's strobes are not the periodic pattern the "
                         "deck drives")
    return first


def channel_instance(index, params):
    values = "\n".join(f"+ {name}={params[name]:.8g}" for name in MODEL_PARAMETERS)
    trims = " ".join(f"trim{k}={int(params.get(f'trim{k}', 16))}" for k in range(1, 5))
    offsets = " ".join(f"offset{k}={params.get(f'offset{k}', 0.0):.6g}" for k in range(1, 5))
    return (f"nchain{index} in{index} test_hi test_lo{index} inject noise{index} "
            f"csa{index} sh{index} hit1_{index} hit2_{index} hit3_{index} hit4_{index} "
            f"chain{index}\n.model chain{index} luzbin_chain\n{values}\n"
            f"+ {offsets}\n+ {trims} trim_lsb={params.get('trim_lsb', 0.0):.6g}")


def hit_words(path, channels):
    """Each sampled row as one hex word, channel 0 in its lowest digit."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != channels + 1:
        raise ModelError(f"{path.name} is not {channels} words")
    clock = 1e-9 * CLOCK_NS * np.arange(data.shape[0])
    if not np.allclose(data[:, 0], clock, rtol=0, atol=1e-12):
        raise ModelError(f"{path.name} is not sampled once a clock cycle")
    words = np.rint(data[:, 1:]).astype(int)
    if words.min() < 0 or words.max() > 15:
        raise ModelError(f"{path.name} holds a word outside 0 to 15")
    packed = np.zeros(words.shape[0], dtype=np.int64)
    for channel in range(channels):
        packed |= words[:, channel].astype(np.int64) << (4 * channel)
    return "".join(f"{word:0{channels}x}\n" for word in packed)


def scurve_pass(env, name, channels, plans, pulses, seed, noise=True,
                step=SCURVE_MAX_STEP, delay_ns=0):
    """Counts of every channel at each of its own test charges.

    plans holds one list of charges in fC for each channel, each as long as
    the others. delay_ns moves the strobes later against the clock edges
    that sample the hits. Returns one list of (charge, pulses,
    count1..count4) rows for each channel.
    """
    steps = len(plans[0])
    if any(len(plan) != steps for plan in plans) or steps == 0:
        raise ModelError("every channel needs the same, non-zero number of steps")
    image = harness_image(env, name, len(channels), steps, pulses)
    edges, end, _ = run_harness(image)
    first = strobe_pattern(edges, steps, pulses) - EDGE_NS + delay_ns
    vdd = env["vdd"]

    # strobes, gated to each sequence, and test_lo moved between sequences
    spacing = CLOCK_NS * SCURVE_SPACING
    period = CLOCK_NS * scurve_period(pulses)
    width = CLOCK_NS * SCURVE_WIDTH
    lines = [
        f"vstrobe   strobe  0       pulse(0 {vdd} {first}n 1n 1n {width - 1}n {spacing}n)",
        f"vwindow   window  0       pulse(0 1 {first - 20}n 1n 1n "
        f"{(pulses - 1) * spacing + width + 40}n {period}n)",
        "binject   inject  0       v = v(strobe) * v(window)",
    ]
    moves = [1e-3 * (first + step * period - spacing / 2) for step in range(1, steps)]
    for index, (params, plan) in enumerate(zip(channels, plans)):
        levels = [TEST_HI - charge * 1e-15 / INJECTION_CAP for charge in plan]
        lines.append(f"vtstlo{index}  test_lo{index} 0 "
                     f"pwl({level_steps(moves, levels[1:], start=levels[0])})")
        if noise:
            lines.append(f"vnoise{index}  noise{index} 0 dc 0 "
                         f"trrandom(2 {NOISE_SAMPLE_NS}n 0 {held_noise_sigma(params):.6g} 0)")
        else:
            lines.append(f"vnoise{index}  noise{index} 0 dc 0")

    samples = Path(env["data"]) / f"{name}_words.txt"
    half = 0.5 * vdd
    words, saved = [], []
    for index in range(len(channels)):
        hits = [f"v(hit{k}_{index})" for k in range(1, 5)]
        saved += hits
        words.append(f"let word{index} = " + " + ".join(
            f"{1 << k}*({hit} gt {half})" for k, hit in enumerate(hits)))
    measures = "\n".join(words + [
        f"wrdata {samples} " + " ".join(f"word{index}" for index in range(len(channels)))])
    osdi = compile_model(env)
    run_deck("scan.sp", name, env, osdi=str(osdi), seed=seed,
             channels="\n".join(channel_instance(index, params)
                                for index, params in enumerate(channels)),
             sources="\n".join(lines), save=" ".join(saved), sample=f"{CLOCK_NS}n",
             tend=f"{CLOCK_NS * (end // CLOCK_NS + 2)}n", step=step, measures=measures)

    hex_path = samples.with_suffix(".hex")
    hex_path.write_text(hit_words(samples, len(channels)))
    samples.unlink()
    counted_edges, _, counts = run_harness(image, hex_path)
    if counted_edges != edges:
        raise ModelError("the strobes moved between the two logic runs")
    tables = [[] for _ in channels]
    for step, channel, *bins in counts:
        if step < steps and channel < len(channels):
            tables[channel].append((plans[channel][step], pulses, *bins))
    if any(len(table) != steps for table in tables):
        raise ModelError(f"the sequencer reported {sum(map(len, tables))} of "
                         f"{steps * len(channels)} steps")
    return tables


def write_table(path, rows):
    lines = [",".join(tester.HEADER)]
    lines += [f"{row[0]:.4f}," + ",".join(str(value) for value in row[1:]) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def read_rows(path):
    charges, injections, counts = tester.read_scurve(path)
    return [(charge, int(count), *map(int, bins))
            for charge, count, bins in zip(charges, injections, counts)]


def padded(plans):
    # the deck runs every channel for the longest plan's steps
    steps = max(len(plan) for plan in plans)
    return [plan + [plan[-1]] * (steps - len(plan)) for plan in plans]


def sensor_gain(params):
    """Peak volts per fC of sensor charge, from the model's own unit pulse."""
    grid = np.fft.rfftfreq(PULSE_POINTS, PULSE_STEP)
    return float(np.abs(unit_pulse(csa_transfer(grid, params)
                                   * shaper_transfer(grid, params))).max())


def model_channels(params, lsb=0.0, count=CHANNELS, seed=OFFSET_SEED):
    """Copies of the model with offsets drawn from the measured sigma, in fC."""
    generator = np.random.default_rng(seed)
    gain = sensor_gain(params)
    channels, offsets = [], []
    for _ in range(count):
        drawn = [float(generator.normal(0.0, sigma)) for sigma in OFFSET_SIGMA_FC]
        channel = dict(params, trim_lsb=lsb)
        for k, offset in enumerate(drawn, 1):
            # a threshold that needs more charge trips at a lower voltage
            channel[f"offset{k}"] = -offset * gain
        channels.append(channel)
        offsets.append(drawn)
    return channels, offsets


def tester_scan(env, channels, seed, prefix=""):
    """The tester's two passes on every channel, planned from nominal alone."""
    depths = tester.depths_mv()
    data = Path(env["data"])
    coarse = [row[0] for row in tester.coarse_plan(depths)]
    tables = scurve_pass(env, f"{prefix}coarse", channels, [coarse] * len(channels),
                         tester.COARSE_INJECTIONS, seed)
    plans = []
    for index, rows in enumerate(tables):
        edges = tester.coarse_analyse(write_table(data / f"{prefix}coarse_{index}.csv", rows),
                                      depths)
        plans.append([row[0] for row in tester.fine_plan(edges)])
    tables = scurve_pass(env, f"{prefix}fine", channels, padded(plans),
                         tester.FINE_INJECTIONS, seed + 1)
    results = []
    for index, (plan, rows) in enumerate(zip(plans, tables)):
        path = write_table(data / f"{prefix}fine_{index}.csv", rows[:len(plan)])
        results.append(tester.analyse(path, depths))
    return results


# The reference is a dense S-curve of the same channel. It is placed around
# the tester's answer only to save steps, and its own fit must fall inside
# its span, so a tester far off fails the run instead of passing.
REFERENCE_SPAN_FC    = 0.06
REFERENCE_INJECTIONS = 40


def reference_scan(env, channels, centres, seed, prefix=""):
    depths = tester.depths_mv()
    plans = [[row[0] for row in tester.fine_plan(points, span=REFERENCE_SPAN_FC)]
             for points in centres]
    tables = scurve_pass(env, f"{prefix}reference", channels, padded(plans),
                         REFERENCE_INJECTIONS, seed)
    references = []
    for index, (plan, rows) in enumerate(zip(plans, tables)):
        path = write_table(Path(env["data"]) / f"{prefix}reference_{index}.csv",
                           rows[:len(plan)])
        reference = tester.analyse(path, depths)
        for k, centre in enumerate(centres[index], 1):
            if abs(reference[f"th{k}_fc"] - centre) > REFERENCE_SPAN_FC:
                raise ModelError(f"channel {index}, threshold {k}: the dense S-curve's "
                                 f"50 % point, {reference[f'th{k}_fc']:.4f} fC, lies outside "
                                 f"its span around the tester's {centre:.4f} fC")
        references.append(reference)
    return references


def load_codes(env, channels, codes, name="config"):
    """Channels with the trim codes that their registers hold after a load."""
    data = Path(env["data"])
    frames = [tester.config_frame(row) for row in codes]
    (data / f"{name}_frames.hex").write_text("".join(f"{frame:06x}\n" for frame in frames))
    image = compile_logic(data / f"{name}.vvp", "config_load", CONFIG_HARNESS,
                          {"CHANNELS": len(channels)})
    text = run_logic(image, [f"+frames={name}_frames.hex"], data)
    held = {int(fields[0]): [int(field) for field in fields[1:5]] for fields in
            (line.split() for line in re.findall(r"^trims ([\d ]+)$", text, re.M))}
    read = {int(channel): int(frame, 16) for channel, frame in
            re.findall(r"^read_back (\d+) ([0-9a-fA-F]+)\s*$", text, re.M)}
    loaded = []
    for index, (channel, frame) in enumerate(zip(channels, frames)):
        if index not in held or read.get(index) != frame:
            raise ModelError(f"channel {index}: the register did not read back its frame")
        loaded.append(dict(channel, **{f"trim{k}": code
                                       for k, code in enumerate(held[index], 1)}))
    return loaded


def trim_step(env, channels, untrimmed, seed):
    """The tester's trim on every channel: probe, codes, load and check."""
    count = len(channels)
    probe = load_codes(env, channels, [[tester.TRIM_PROBE] * 4] * count, "probe_config")
    probed = tester_scan(env, probe, seed, prefix="probe_")
    before = [[result[f"th{k}_fc"] for k in range(1, 5)] for result in untrimmed]
    after = [[result[f"th{k}_fc"] for k in range(1, 5)] for result in probed]
    targets = tester.trim_targets(before)
    codes, ends = tester.trim_codes(before, after, targets)
    trimmed = tester_scan(env, load_codes(env, channels, codes), seed + 2,
                          prefix="trimmed_")
    return targets, codes, ends, [[result[f"th{k}_fc"] for k in range(1, 5)]
                                  for result in trimmed]


def static_thresholds(params):
    """Rising trip points of the model, in fC of test charge, at DC."""
    gain = test_gain(params)
    return [(params["baseline"] - params[f"threshold{k}"]
             + 0.5 * params[f"hysteresis{k}"]) / gain for k in range(1, 5)]


def test_gain(params):
    """Peak volts per fC of test charge, from the model's own unit pulse."""
    return sensor_gain(params) * params["injection_cap"] / INJECTION_CAP


# ----------------------------------------------------------------------------
# Threshold 4 under noise and comparator lag
# ----------------------------------------------------------------------------
# The same dense S-curve of threshold 4 with the noise on and off, on the
# model and on a copy with half the comparator's lag, with the noiseless
# trip charge of a single injection. Each runs through the sequencer as the
# tester's S-curves do. Near its trip, hit 4 is high for less than a clock
# period, so the trip charge is also found with the strobes moved against
# the clock edges that sample the hits.

TRIP_STEP_FC       = 0.002
TRIP_DELAYS_NS     = (0, 2, 4, 6, 8)
TRIP_RANGE_FC      = (-0.06, 0.34)
DENSE_INJECTIONS   = 100
NOISE_OFF_SPAN_FC  = 0.02
NOISE_ON_RANGE_FC  = (-0.1, 0.2)


def grid(centre, low, high, step):
    first = math.ceil((centre + low) / step - 1e-9)
    last = math.floor((centre + high) / step + 1e-9)
    return [round(index * step, 9) for index in range(first, last + 1)]


def threshold4_edges(env, channels, name, plans, pulses, noise, fit, delay_ns=0):
    tables = scurve_pass(env, name, channels, padded(plans), pulses, SCURVE_SEED + 3,
                         noise=noise, delay_ns=delay_ns)
    edges = []
    for index, (plan, rows) in enumerate(zip(plans, tables)):
        path = write_table(Path(env["data"]) / f"{name}_{index}.csv", rows[:len(plan)])
        rows = np.array(rows[:len(plan)], dtype=float)
        try:
            edges.append(fit(rows[:, 0], rows[:, 5], rows[:, 1]))
        except ValueError as error:
            raise ModelError(f"{path.name}: {error}") from None
    return edges


def threshold4_study(env, params):
    channels = [params, dict(params, comparator_tau=0.5 * params["comparator_tau"])]
    start = static_thresholds(params)[3]

    # single injections, noise off, for the first charge that trips
    plan = grid(start, *TRIP_RANGE_FC, TRIP_STEP_FC)
    trips = threshold4_edges(env, channels, "trip", [plan, plan], 1, False,
                             tester.coarse_edge)
    off = threshold4_edges(
        env, channels, "noise_off",
        [grid(trip, -NOISE_OFF_SPAN_FC, NOISE_OFF_SPAN_FC, TRIP_STEP_FC) for trip in trips],
        DENSE_INJECTIONS, False, tester.coarse_edge)
    on = threshold4_edges(
        env, channels, "noise_on",
        [grid(trip, *NOISE_ON_RANGE_FC, tester.FINE_STEP_FC) for trip in trips],
        DENSE_INJECTIONS, True, lambda *curve: tester.fit_edge(*curve)[0])

    # the first charge counted as the strobes move against the sampling clock
    phases = []
    for delay in TRIP_DELAYS_NS:
        phases.append(threshold4_edges(env, channels[:1], f"trip_{delay}ns", [plan], 1,
                                       False, tester.coarse_edge, delay)[0])
    return trips, off, on, phases


def fitted_model():
    """The model fitted at this corner, with the injection capacitor measured."""
    env = environment()
    params = extract(env)
    params["injection_cap"] = measured_injection_cap(hits_run(env))
    return env, params


def command_threshold4(args):
    env, params = fitted_model()
    trips, off, on, phases = threshold4_study(env, params)
    for label, index in (("model", 0), ("lag_half", 1)):
        print(f"{label}_noiseless_trip_fc = {trips[index]:.4f}")
        print(f"{label}_noise_off_fc = {off[index]:.4f}")
        print(f"{label}_noise_on_fc = {on[index]:.4f}")
        print(f"{label}_noise_shift_fc = {on[index] - trips[index]:.4f}")
    for delay, trip in zip(TRIP_DELAYS_NS, phases):
        print(f"model_trip_{delay}ns_fc = {trip:.4f}")
    print(f"model_trip_phase_span_fc = {max(phases) - min(phases):.4f}")
    print(f"comparator_delay_ns = {1e9 * params['comparator_tau'] * math.log(2):.4g}")


# ----------------------------------------------------------------------------
# Time step of the S-curve runs
# ----------------------------------------------------------------------------
# Each threshold's noiseless S-curve at the run's step, at half of it and at
# twice it, with the strobes of the S-curve runs. The charge at which half
# the injections are counted must not move by more than a small part of the
# fine pass's 0.01 fC step.

STEP_CHECK_STEPS      = ("0.5n", "1n", "2n")
STEP_CHECK_INJECTIONS = 5


def command_scan_step(args):
    env, params = fitted_model()
    starts = static_thresholds(params)
    plan = [charge for start in starts for charge in grid(start, *TRIP_RANGE_FC, 0.01)]
    rows = scurve_pass(env, "step_coarse", [params], [plan], 1, SCURVE_SEED, noise=False)[0]
    table = np.array(rows, dtype=float)
    trips = []
    for k in range(4):
        near = np.abs(table[:, 0] - starts[k] - 0.14) <= 0.2 + 1e-9
        trips.append(tester.coarse_edge(table[near, 0], table[near, 2 + k:].sum(axis=1),
                                        table[near, 1]))
    plan = [charge for trip in trips for charge in grid(trip, -0.02, 0.02, 0.001)]
    points = {}
    for step in STEP_CHECK_STEPS:
        rows = scurve_pass(env, f"step_{step}", [params], [plan], STEP_CHECK_INJECTIONS,
                           SCURVE_SEED, noise=False, step=step)[0]
        table = np.array(rows, dtype=float)
        points[step] = []
        for k, trip in enumerate(trips):
            near = np.abs(table[:, 0] - trip) <= 0.02 + 1e-9
            points[step].append(tester.coarse_edge(
                table[near, 0], table[near, 2 + k:].sum(axis=1), table[near, 1]))
    for step in STEP_CHECK_STEPS:
        print(f"step {step}: " + " ".join(f"{point:.4f}" for point in points[step]) + " fC")
    for step in STEP_CHECK_STEPS:
        if step != SCURVE_MAX_STEP:
            shift = max(abs(a - b) for a, b in zip(points[step], points[SCURVE_MAX_STEP]))
            print(f"shift_{step.rstrip('n')}ns_fc = {shift:.4f}")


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
    env, params = fitted_model()
    channels, offsets = model_channels(params, trim_lsb())
    depths = tester.depths_mv()
    data = Path(env["data"])

    results = tester_scan(env, channels, SCURVE_SEED)
    write_table(data / "scurves.csv", read_rows(data / "fine_0.csv"))
    centres = [[result[f"th{k}_fc"] for k in range(1, 5)] for result in results]
    references = reference_scan(env, channels, centres, SCURVE_SEED + 2)

    # The tester knows only the string's nominal depths, so its gain is the
    # slope of those depths against the thresholds it finds, and the same
    # slope through the dense S-curves is the gain it is judged against.
    noise = ELECTRONS_PER_FC * params["noise_rms"] / test_gain(params)
    worst, misses = 0.0, {"threshold": 0, "gain": 0, "noise": 0}
    for index, (result, reference) in enumerate(zip(results, references)):
        drawn = " ".join(f"{offset:+.3f}" for offset in offsets[index])
        print(f"---- channel {index}, offsets {drawn} fC")
        expected = {f"th{k}_fc": reference[f"th{k}_fc"] for k in range(1, 5)}
        expected.update(gain_mv_fc=reference["gain_mv_fc"], noise_worst_e=noise)
        rows = tester.compare(result, expected)
        print(tester.compare_text(rows), end="")
        for name, measured, wanted, difference, _, _, within in rows:
            if tester.kind(name) == "threshold":
                worst = max(worst, abs(difference))
            misses[tester.kind(name)] += not within
    print(f"model_peak_gain_mv_fc = {1e3 * test_gain(params):.5g}")

    targets, codes, ends, trimmed = trim_step(env, channels, results, SCURVE_SEED + 4)
    print("---- trim, codes and trimmed thresholds (fC)")
    for index, (row, values) in enumerate(zip(codes, trimmed)):
        print(f"channel {index}: codes " + " ".join(f"{code:2d}" for code in row) + "  "
              + " ".join(f"{value:8.4f}" for value in values))
    print("target:   " + " " * 12 + "  " + " ".join(f"{value:8.4f}" for value in targets))
    table = np.array(trimmed)
    spread = np.abs(table - np.array(targets))
    for k in range(4):
        print(f"trim_sigma{k + 1}_fc = {np.std(table[:, k], ddof=1):.5f}")
        print(f"untrimmed_sigma{k + 1}_fc = "
              f"{np.std([result[f'th{k + 1}_fc'] for result in results], ddof=1):.5f}")
    for channel, threshold, wanted in ends:
        print(f"channel {channel}, threshold {threshold}: code {wanted} is held at the end "
              "of the range")
    print(f"trim_worst_fc = {spread.max():.5f}")
    print(f"trim_codes_at_end = {len(ends)}")
    print(f"tester_worst_fc = {worst:.5f}")
    print(f"tester_misses = {misses['threshold']}")
    print(f"gain_misses = {misses['gain']}")
    print(f"noise_misses = {misses['noise']}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="luzbin chain model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("model", help="extract and compare peaks at this corner")
    commands.add_parser("rate", help="double counts at 5 Mcps on the model")
    commands.add_parser("rate-curves", help="counts per bin against the input rate")
    commands.add_parser("scurves", help="threshold S-curves through the sequencer")
    commands.add_parser("scan-step", help="noiseless S-curves at three time steps")
    commands.add_parser("threshold4", help="threshold 4 with noise on and off, and "
                                           "half the comparator's lag")
    args = parser.parse_args(argv)
    try:
        {"model": command_model, "rate": command_rate,
         "rate-curves": command_rate_curves,
         "scurves": command_scurves,
         "scan-step": command_scan_step,
         "threshold4": command_threshold4}[args.command](args)
    except (ModelError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
