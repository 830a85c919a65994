#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tester.py  production test plan, S-curve fit and comparison
# ----------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------ channel
C_INJ_FF         = 53.05       # one MIM unit at tt
TEST_HI_V        = 1.2
VTH_HI_V         = 0.70
VTH_LO_V         = 0.38
STRING_UNITS     = 32
TAPS             = (3, 9, 16, 25)
ELECTRONS_PER_FC = 1e-15 / 1.602176634e-19

# ------------------------------------------------------------------ plan defaults
# The gain is the test-charge gain at tt. A span of 1.5 fC holds threshold 4
# over the corners of that gain (19.5 to 21.3 mV/fC, within 0.6 fC) with four
# sigma of an untrimmed threshold offset (0.2 fC) on top. The step must not
# exceed the width of the quietest channel, 170 e- (0.027 fC).
GAIN_MV_FC = 20.37
INJECTIONS = 100
STEP_FC    = 0.01
SPAN_FC    = 1.5
NOISE_E    = 170
MAX_STEPS  = 20000

# ------------------------------------------------------------------ two passes
# The coarse pass finds each threshold from nominal alone, over the whole
# span. Its steps are coarser than the noise, so each curve is close to a
# step and gives its 50 % point to about half a step. The fine pass then
# resolves each edge around that point.
COARSE_STEP_FC    = 0.1
COARSE_INJECTIONS = 5
FINE_STEP_FC      = 0.01
FINE_SPAN_FC      = 0.1
FINE_INJECTIONS   = 25

# ------------------------------------------------------------------ tolerances
# At the plan defaults one S-curve gives its 50 % point to 0.0013 fC and its
# width to 4 % (one standard error), and the ENC runs from 170 to 182 e- over
# the corners. The threshold and gain limits are tighter than an untrimmed
# threshold offset (0.2 fC sigma) and the test gain's corner spread (-4 to
# +5 %), so they hold against values expected of the same channel and corner,
# not against nominal values.
THRESHOLD_TOLERANCE_FC = 0.05
GAIN_TOLERANCE_PCT     = 2.0
NOISE_TOLERANCE_PCT    = 20.0

# ------------------------------------------------------------------ trim
# Offset-binary 5-bit codes, 16 for no trim. The slope of each threshold
# against its code is measured between code 16 and TRIM_PROBE. The codes
# reach the register as one frame, most significant bit first: fast, then
# trim4 down to trim1.
TRIM_CODES = 32
TRIM_NONE  = 16
TRIM_PROBE = 24
FRAME_BITS = 21

# ------------------------------------------------------------------ file formats
HEADER = ["charge_fc", "injections", "count1", "count2", "count3", "count4"]
THRESHOLDS = 4
RESULT_NAMES = ([name for k in range(1, THRESHOLDS + 1)
                 for name in (f"th{k}_fc", f"noise{k}_e")]
                + ["noise_worst_e", "gain_mv_fc", "offset_mv"])
RESULT_LINE = re.compile(r"^(\S+) = (\S+)$")

# ------------------------------------------------------------------ fit limits
ITERATIONS = 100
HALVINGS   = 60

SQRT2        = math.sqrt(2.0)
LOG_SQRT_2PI = 0.5 * math.log(2.0 * math.pi)


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def finite(name, value, positive=True):
    if not math.isfinite(value) or (positive and value <= 0):
        raise ValueError(f"{name} must be a {'positive ' if positive else ''}"
                         f"finite number, not {value}")
    return value


def depths_mv(taps=TAPS, vth_hi=VTH_HI_V, vth_lo=VTH_LO_V):
    finite("vth_hi", vth_hi)
    finite("vth_lo", vth_lo)
    if vth_hi <= vth_lo:
        raise ValueError(f"vth_hi ({vth_hi} V) must be above vth_lo ({vth_lo} V)")
    for tap in taps:
        if tap != int(tap) or not 0 < tap < STRING_UNITS:
            raise ValueError(f"tap {tap} is not a whole number from 1 to {STRING_UNITS - 1}")
    return check_depths([1000.0 * (vth_hi - vth_lo) * tap / STRING_UNITS for tap in taps])


def check_depths(depths):
    if len(depths) != THRESHOLDS:
        raise ValueError(f"{THRESHOLDS} threshold depths needed, not {len(depths)}")
    for depth in depths:
        finite("a threshold depth", depth)
    if any(low >= high for low, high in zip(depths, depths[1:])):
        raise ValueError(f"threshold depths must rise from threshold 1 to 4: {depths}")
    return list(depths)


def test_lo_v(charge_fc, c_inj_ff=C_INJ_FF, test_hi_v=TEST_HI_V):
    return test_hi_v - charge_fc / c_inj_ff


def check_step(step, noise_e):
    finite("noise", noise_e)
    finite("step", step)
    sigma_fc = noise_e / ELECTRONS_PER_FC
    if step > sigma_fc:
        raise ValueError(f"step {step} fC is coarser than the noise of {noise_e} e- "
                         f"({sigma_fc:.4f} fC), so the edge would not be resolved")


def plan(depths, gain=GAIN_MV_FC, injections=INJECTIONS, step=STEP_FC,
         span=SPAN_FC, noise_e=NOISE_E, c_inj_ff=C_INJ_FF, test_hi_v=TEST_HI_V):
    check_depths(depths)
    finite("gain", gain)
    check_step(step, noise_e)
    return grid_rows([depth / gain for depth in depths], injections, step, span,
                     c_inj_ff, test_hi_v)


def fine_plan(centres, injections=FINE_INJECTIONS, step=FINE_STEP_FC,
              span=FINE_SPAN_FC, noise_e=NOISE_E, c_inj_ff=C_INJ_FF,
              test_hi_v=TEST_HI_V):
    """Steps around the grid point nearest each centre, no coarser than the noise."""
    check_step(step, noise_e)
    snapped = [step * round(centre / step) for centre in centres]
    return grid_rows(snapped, injections, step, span, c_inj_ff, test_hi_v)


def coarse_plan(depths, gain=GAIN_MV_FC, injections=COARSE_INJECTIONS,
                step=COARSE_STEP_FC, span=SPAN_FC, c_inj_ff=C_INJ_FF,
                test_hi_v=TEST_HI_V):
    """Steps over the span around each nominal threshold."""
    check_depths(depths)
    finite("gain", gain)
    return grid_rows([depth / gain for depth in depths], injections, step, span,
                     c_inj_ff, test_hi_v)


def grid_rows(centres, injections, step, span, c_inj_ff=C_INJ_FF, test_hi_v=TEST_HI_V):
    if len(centres) != THRESHOLDS:
        raise ValueError(f"{THRESHOLDS} thresholds needed, not {len(centres)}")
    for name, value in (("step", step), ("span", span), ("C_inj", c_inj_ff),
                        ("test_hi", test_hi_v)):
        finite(name, value)
    for centre in centres:
        finite("a threshold", centre)
    if injections < 1:
        raise ValueError(f"injections must be at least 1, not {injections}")

    # charges on one grid of whole steps, so overlapping spans share points
    indices = set()
    for centre in centres:
        first = max(1, math.ceil((centre - span) / step - 1e-9))
        last = math.floor((centre + span) / step + 1e-9)
        if last - first + 1 + len(indices) > MAX_STEPS:
            raise ValueError(f"the plan would exceed {MAX_STEPS} steps")
        indices.update(range(first, last + 1))
    if not indices:
        raise ValueError("the plan has no step above 0 fC")

    rows = []
    for index in sorted(indices):
        charge = round(index * step, 9)
        level = test_lo_v(charge, c_inj_ff, test_hi_v)
        if level < 0:
            raise ValueError(f"{charge} fC needs test_lo at {level:.4f} V, below ground")
        rows.append((charge, level, injections))
    return rows


def plan_text(rows, depths, gain, c_inj_ff=C_INJ_FF, test_hi_v=TEST_HI_V):
    centres = " ".join(f"{depth / gain:.3f}" for depth in depths)
    return rows_text(rows, f"C_inj {c_inj_ff} fF, test_hi {test_hi_v} V, gain {gain} mV/fC, "
                           f"expected thresholds {centres} fC")


def rows_text(rows, comment):
    lines = [f"# {comment}", "charge_fc,test_lo_v,injections"]
    lines += [f"{charge:.10g},{level:.6f},{count}" for charge, level, count in rows]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# S-curve file
# ----------------------------------------------------------------------------

def read_scurve(path):
    """Charges, injections and the four bin counts, one row per line."""
    header = None
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = [field.strip() for field in text.split(",")]
        where = f"{path}:{number}"
        if header is None:
            if fields != HEADER:
                raise ValueError(f"{where}: header must be {','.join(HEADER)}, not {text}")
            header = fields
            continue
        if len(fields) != len(HEADER):
            raise ValueError(f"{where}: {len(fields)} fields where {len(HEADER)} are needed")
        try:
            charge = float(fields[0])
            numbers = [int(field) for field in fields[1:]]
        except ValueError:
            raise ValueError(f"{where}: non-numeric field in {text!r}") from None
        injections, counts = numbers[0], numbers[1:]
        if not math.isfinite(charge) or charge < 0:
            raise ValueError(f"{where}: charge {fields[0]} is not a charge of 0 fC or more")
        if injections < 1:
            raise ValueError(f"{where}: injections must be at least 1")
        if min(counts) < 0:
            raise ValueError(f"{where}: negative count")
        if max(counts) > injections:
            raise ValueError(f"{where}: a count is above the {injections} injections")
        if sum(counts) > injections:
            raise ValueError(f"{where}: the counts add up to more than the "
                             f"{injections} injections")
        rows.append([charge, injections] + counts)
    if header is None:
        raise ValueError(f"{path}: no header line")
    if not rows:
        raise ValueError(f"{path}: no data lines")
    table = np.array(rows, dtype=float)
    return table[:, 0], table[:, 1], table[:, 2:]


# ----------------------------------------------------------------------------
# Normal distribution
# ----------------------------------------------------------------------------
# erfc underflows near z = -38, so below -30 both functions use the
# asymptotic series of the lower tail.

def log_cdf(z):
    if z > -30:
        return math.log(0.5 * math.erfc(-z / SQRT2))
    inverse = 1.0 / (z * z)
    series = 1.0 - inverse + 3.0 * inverse ** 2 - 15.0 * inverse ** 3
    return -0.5 * z * z - math.log(-z) - LOG_SQRT_2PI + math.log(series)


def mills(z):
    """phi(z) / Phi(z)"""
    if z > -30:
        return math.exp(-0.5 * z * z - LOG_SQRT_2PI) / (0.5 * math.erfc(-z / SQRT2))
    inverse = 1.0 / (z * z)
    return -z / (1.0 - inverse + 3.0 * inverse ** 2 - 15.0 * inverse ** 3)


# ----------------------------------------------------------------------------
# S-curve fit
# ----------------------------------------------------------------------------

def likelihood(alpha, beta, x, hits, injections):
    """Binomial log-likelihood of p = Phi(alpha + beta x), its gradient and curvature."""
    total = 0.0
    gradient = np.zeros(2)
    curvature = np.zeros((2, 2))
    for position, k, n in zip(x, hits, injections):
        z = alpha + beta * position
        slope = weight = 0.0
        if k > 0:
            total += k * log_cdf(z)
            ratio = mills(z)
            slope += k * ratio
            weight += k * ratio * (z + ratio)
        if n - k > 0:
            total += (n - k) * log_cdf(-z)
            ratio = mills(-z)
            slope -= (n - k) * ratio
            weight += (n - k) * ratio * (ratio - z)
        gradient += slope * np.array([1.0, position])
        curvature += weight * np.array([[1.0, position], [position, position ** 2]])
    return total, gradient, curvature


def fit_edge(charges, hits, injections):
    """50 % point and width in fC of one S-curve, by binomial maximum likelihood."""
    fraction = hits / injections
    if not (fraction.min() < 0.5 < fraction.max()):
        raise ValueError("the curve never crosses 50 %")
    inside = np.unique(charges[(hits > 0) & (hits < injections)])
    if len(inside) < 2:
        raise ValueError(f"{len(inside)} of the charges have a fraction strictly between "
                         "0 and 1 where two are needed, so the step is too coarse to "
                         "resolve the width")

    # Scaled charge keeps the two parameters of the same order. The
    # log-likelihood is concave in them, so Newton steps with halving converge.
    centre = inside.mean()
    scale = (inside.max() - inside.min()) / 2
    x = (charges - centre) / scale
    theta = np.array([0.0, 1.0])
    total, gradient, curvature = likelihood(*theta, x, hits, injections)
    for _ in range(ITERATIONS):
        try:
            step = np.linalg.solve(curvature, gradient)
        except np.linalg.LinAlgError:
            raise ValueError("the fit's curvature is singular") from None
        # stop once the predicted gain nears the rounding of the sum
        decrement = float(gradient @ step)
        if decrement < 1e-12 * max(1.0, abs(total)):
            break
        size = 1.0
        for _ in range(HALVINGS):
            trial = likelihood(*(theta + size * step), x, hits, injections)
            if trial[0] >= total + 1e-4 * size * decrement:
                break
            size /= 2
        else:
            raise ValueError("the fit found no step that raises the likelihood")
        theta = theta + size * step
        total, gradient, curvature = trial
    else:
        raise ValueError(f"the fit did not converge in {ITERATIONS} iterations")

    alpha, beta = theta
    if beta <= 0:
        raise ValueError("the curve falls with charge (swapped edge)")
    mu = centre - alpha * scale / beta
    sigma = scale / beta
    if not charges.min() <= mu <= charges.max():
        raise ValueError(f"the 50 % point {mu:.4f} fC is outside the measured charges")
    return mu, sigma


def coarse_edge(charges, hits, injections):
    """50 % point of a curve whose steps are coarser than its width.

    It is interpolated between the last step below 50 % and the first at or
    above it.
    """
    order = np.argsort(charges, kind="stable")
    charges, fraction = charges[order], (hits / injections)[order]
    if fraction.max() < 0.5:
        raise ValueError("the curve never reaches 50 %")
    above = int(np.argmax(fraction >= 0.5))
    if above == 0:
        raise ValueError(f"the curve is at {100 * fraction[0]:.0f} % at its lowest "
                         f"charge, {charges[0]:.4g} fC, so its edge lies below the span")
    low, high = fraction[above - 1], fraction[above]
    share = (0.5 - low) / (high - low)
    return float(charges[above - 1] + share * (charges[above] - charges[above - 1]))


def coarse_analyse(path, depths, gain=GAIN_MV_FC, span=SPAN_FC):
    """Each threshold's coarse 50 % point, from the steps of its own span."""
    check_depths(depths)
    finite("gain", gain)
    finite("span", span)
    charges, injections, counts = read_scurve(path)
    edges = []
    for k, depth in enumerate(depths):
        inside = np.abs(charges - depth / gain) <= span + 1e-9
        if not inside.any():
            raise ValueError(f"{path}: threshold {k + 1}: no step within its span")
        try:
            edges.append(coarse_edge(charges[inside], counts[inside, k:].sum(axis=1),
                                     injections[inside]))
        except ValueError as error:
            raise ValueError(f"{path}: threshold {k + 1}: {error}") from None
    return edges


def line_fit(thresholds, depths):
    """Gain and offset of depth = gain x threshold + offset."""
    matrix = np.column_stack([thresholds, np.ones(len(thresholds))])
    (gain, offset), *_ = np.linalg.lstsq(matrix, np.asarray(depths, dtype=float), rcond=None)
    return float(gain), float(offset)


def analyse(path, depths):
    check_depths(depths)
    charges, injections, counts = read_scurve(path)
    results = {}
    thresholds = []
    for k in range(THRESHOLDS):
        # fraction at or above threshold k
        hits = counts[:, k:].sum(axis=1)
        try:
            mu, sigma = fit_edge(charges, hits, injections)
        except ValueError as error:
            raise ValueError(f"{path}: threshold {k + 1}: {error}") from None
        results[f"th{k + 1}_fc"] = mu
        results[f"noise{k + 1}_e"] = sigma * ELECTRONS_PER_FC
        thresholds.append(mu)
    results["noise_worst_e"] = max(results[f"noise{k}_e"] for k in range(1, THRESHOLDS + 1))
    results["gain_mv_fc"], results["offset_mv"] = line_fit(thresholds, depths)
    return {name: results[name] for name in RESULT_NAMES}


def results_text(results):
    return "".join(f"{name} = {results[name]:.6g}\n" for name in RESULT_NAMES)


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------
# The trim equalises. Each threshold is aimed at its mean over the die's
# channels, and absolute placement is left to the threshold reference.

def trim_targets(thresholds):
    """Each threshold's mean over the channels, from their untrimmed results."""
    table = np.asarray(thresholds, dtype=float)
    if table.ndim != 2 or table.shape[1] != THRESHOLDS or table.shape[0] < 2:
        raise ValueError(f"the targets need {THRESHOLDS} thresholds of two or more channels")
    if not np.all(np.isfinite(table)):
        raise ValueError("a threshold is not a finite number")
    return [float(value) for value in table.mean(axis=0)]


def trim_codes(untrimmed, probed, targets, probe=TRIM_PROBE, base=TRIM_NONE):
    """Codes that put each threshold on its target, and the codes at an end.

    untrimmed and probed hold each channel's thresholds at codes base and
    probe. Each code is computed from that channel's own slope, rounded, and
    held inside 0 to 31. A code at 0 or 31 is flagged as (channel, threshold,
    code before it was held).
    """
    if probe == base:
        raise ValueError("the probe code must differ from the base code")
    if len(untrimmed) != len(probed):
        raise ValueError("every channel needs thresholds at both codes")
    codes, ends = [], []
    for channel, (before, after) in enumerate(zip(untrimmed, probed)):
        row = []
        for k in range(THRESHOLDS):
            slope = (after[k] - before[k]) / (probe - base)
            if not math.isfinite(slope) or abs(slope) < 1e-6:
                raise ValueError(f"channel {channel}, threshold {k + 1}: the trim does "
                                 "not move the threshold")
            wanted = base + round((targets[k] - before[k]) / slope)
            code = min(max(wanted, 0), TRIM_CODES - 1)
            if code in (0, TRIM_CODES - 1):
                ends.append((channel, k + 1, wanted))
            row.append(code)
        codes.append(row)
    return codes, ends


def config_frame(codes, fast=0):
    """The register's frame for trim codes 1 to 4 and the mode bit."""
    if len(codes) != THRESHOLDS:
        raise ValueError(f"{THRESHOLDS} trim codes needed, not {len(codes)}")
    frame = int(bool(fast)) << (FRAME_BITS - 1)
    for k, code in enumerate(codes):
        if code != int(code) or not 0 <= code < TRIM_CODES:
            raise ValueError(f"trim code {code} is not a whole number from 0 to "
                             f"{TRIM_CODES - 1}")
        frame |= int(code) << (5 * k)
    return frame


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def kind(name):
    if re.fullmatch(rf"th[1-{THRESHOLDS}]_fc", name):
        return "threshold"
    if re.fullmatch(rf"noise([1-{THRESHOLDS}]|_worst)_e", name):
        return "noise"
    if name == "gain_mv_fc":
        return "gain"
    return None


def read_results(path):
    results = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = RESULT_LINE.match(line)
        where = f"{path}:{number}"
        if not match:
            raise ValueError(f"{where}: unreadable line: {line!r}")
        name, text = match.groups()
        if name not in RESULT_NAMES:
            raise ValueError(f"{where}: unknown result {name}")
        if name in results:
            raise ValueError(f"{where}: {name} given twice")
        try:
            results[name] = finite(name, float(text), positive=False)
        except ValueError:
            raise ValueError(f"{where}: {name} is not a number: {text}") from None
    missing = [name for name in RESULT_NAMES if name not in results]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return results


def check_expected(expected):
    if not expected:
        raise ValueError("no expected value to compare with")
    for name, value in expected.items():
        if kind(name) is None:
            raise ValueError(f"{name} cannot be compared; names are th1_fc to th4_fc, "
                             "noise1_e to noise4_e, noise_worst_e and gain_mv_fc")
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"expected {name} is not a number: {value!r}")
        finite(f"expected {name}", float(value))
    return {name: float(value) for name, value in expected.items()}


def read_expected(path):
    try:
        expected = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON: {error}") from None
    if not isinstance(expected, dict):
        raise ValueError(f"{path}: expected values must be one JSON object")
    return expected


def compare(results, expected, threshold_fc=THRESHOLD_TOLERANCE_FC,
            gain_pct=GAIN_TOLERANCE_PCT, noise_pct=NOISE_TOLERANCE_PCT):
    """One row per expected value: name, measured, expected, difference, limit, unit, within."""
    limits = {"threshold": (threshold_fc, "fC"), "gain": (gain_pct, "%"),
              "noise": (noise_pct, "%")}
    for label, (limit, _) in limits.items():
        finite(f"the {label} tolerance", limit)
    rows = []
    for name in RESULT_NAMES:
        if name not in expected:
            continue
        measured, wanted = results[name], expected[name]
        limit, unit = limits[kind(name)]
        difference = measured - wanted
        if unit == "%":
            difference = 100.0 * difference / wanted
        rows.append((name, measured, wanted, difference, limit, unit,
                     abs(difference) <= limit))
    return rows


def compare_text(rows):
    lines = [f"{'name':<14} {'measured':>10} {'expected':>10} {'difference':>13} "
             f"{'tolerance':>12}  verdict"]
    for name, measured, wanted, difference, limit, unit, within in rows:
        lines.append(f"{name:<14} {measured:>10.4f} {wanted:>10.4f} "
                     f"{difference:>+10.4f} {unit:<2} {limit:>9.4f} {unit:<2}  "
                     f"{'within' if within else 'OUTSIDE'}")
    outside = sum(not row[-1] for row in rows)
    lines.append(f"compare: {outside} of {len(rows)} outside tolerance")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def number_list(text):
    try:
        return [float(field) for field in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text}") from None


def expectation(text):
    name, equals, value = text.partition("=")
    if not equals:
        raise argparse.ArgumentTypeError(f"not NAME=VALUE: {text}")
    try:
        return name.strip(), float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {value}") from None


def add_depth_options(parser):
    parser.add_argument("--taps", type=number_list, default=list(TAPS), metavar="T1,T2,T3,T4",
                        help="string taps of thresholds 1 to 4 (default "
                             + ",".join(map(str, TAPS)) + ")")
    parser.add_argument("--vth-hi", type=float, default=VTH_HI_V,
                        help="upper string reference in V (default %(default)s)")
    parser.add_argument("--vth-lo", type=float, default=VTH_LO_V,
                        help="lower string reference in V (default %(default)s)")
    parser.add_argument("--depths", type=number_list, metavar="D1,D2,D3,D4",
                        help="threshold depths below the baseline in mV, instead of the taps")


def chosen_depths(arguments):
    if arguments.depths is not None:
        return check_depths(arguments.depths)
    return depths_mv(arguments.taps, arguments.vth_hi, arguments.vth_lo)


def add_injector_options(parser):
    parser.add_argument("--c-inj", type=float, default=C_INJ_FF,
                        help="injection capacitor in fF (default %(default)s)")
    parser.add_argument("--test-hi", type=float, default=TEST_HI_V,
                        help="test_hi in V (default %(default)s)")
    parser.add_argument("--output", help="CSV file to write (default standard output)")


def write_output(arguments, text):
    if arguments.output:
        Path(arguments.output).write_text(text)
    else:
        sys.stdout.write(text)


def add_scan_options(command, injections, step, span, span_help):
    add_depth_options(command)
    command.add_argument("--gain", type=float, default=GAIN_MV_FC,
                         help="nominal gain in mV/fC (default %(default)s)")
    command.add_argument("--injections", type=int, default=injections,
                         help="injections per step (default %(default)s)")
    command.add_argument("--step", type=float, default=step,
                         help="charge step in fC (default %(default)s)")
    command.add_argument("--span", type=float, default=span,
                         help=span_help + " (default %(default)s)")
    add_injector_options(command)


def add_noise_option(command):
    command.add_argument("--noise", type=float, default=NOISE_E,
                         help="smallest expected noise in e-, which bounds the step "
                              "(default %(default)s)")


def parser():
    top = argparse.ArgumentParser(prog="tester.py",
                                  description="Production test of one luzbin channel.")
    commands = top.add_subparsers(dest="command", required=True)

    planning = commands.add_parser("plan", help="write the injection steps as CSV")
    add_scan_options(planning, INJECTIONS, STEP_FC, SPAN_FC,
                     "span in fC either side of each threshold")
    add_noise_option(planning)

    coarse = commands.add_parser("coarse", help="write the coarse pass's steps as CSV")
    add_scan_options(coarse, COARSE_INJECTIONS, COARSE_STEP_FC, SPAN_FC,
                     "span in fC either side of each threshold")

    fine = commands.add_parser("fine", help="write the fine pass's steps from the coarse "
                                            "pass's counts")
    fine.add_argument("scurve", help="S-curve CSV file of the coarse pass")
    fine.add_argument("--coarse-span", type=float, default=SPAN_FC,
                      help="span of the coarse pass in fC (default %(default)s)")
    add_scan_options(fine, FINE_INJECTIONS, FINE_STEP_FC, FINE_SPAN_FC,
                     "span in fC either side of each coarse 50 %% point")
    add_noise_option(fine)

    analysing = commands.add_parser("analyse", help="fit the four S-curves")
    analysing.add_argument("scurve", help="S-curve CSV file")
    add_depth_options(analysing)

    comparing = commands.add_parser("compare", help="compare results with expected values")
    comparing.add_argument("results", help="output of the analyse command")
    comparing.add_argument("--expected", help="JSON object of expected values")
    comparing.add_argument("--expect", type=expectation, action="append", default=[],
                           metavar="NAME=VALUE",
                           help="one expected value, over the JSON file's")
    comparing.add_argument("--threshold-tolerance", type=float, default=THRESHOLD_TOLERANCE_FC,
                           help="on each threshold in fC (default %(default)s)")
    comparing.add_argument("--gain-tolerance", type=float, default=GAIN_TOLERANCE_PCT,
                           help="on the gain in %% (default %(default)s)")
    comparing.add_argument("--noise-tolerance", type=float, default=NOISE_TOLERANCE_PCT,
                           help="on each noise in %% (default %(default)s)")
    return top


def run(arguments):
    if arguments.command == "plan":
        depths = chosen_depths(arguments)
        rows = plan(depths, arguments.gain, arguments.injections, arguments.step,
                    arguments.span, arguments.noise, arguments.c_inj, arguments.test_hi)
        write_output(arguments, plan_text(rows, depths, arguments.gain, arguments.c_inj,
                                          arguments.test_hi))
        return 0

    if arguments.command == "coarse":
        depths = chosen_depths(arguments)
        rows = coarse_plan(depths, arguments.gain, arguments.injections, arguments.step,
                           arguments.span, arguments.c_inj, arguments.test_hi)
        write_output(arguments, plan_text(rows, depths, arguments.gain, arguments.c_inj,
                                          arguments.test_hi))
        return 0

    if arguments.command == "fine":
        edges = coarse_analyse(arguments.scurve, chosen_depths(arguments), arguments.gain,
                               arguments.coarse_span)
        rows = fine_plan(edges, arguments.injections, arguments.step, arguments.span,
                         arguments.noise, arguments.c_inj, arguments.test_hi)
        points = " ".join(f"{edge:.3f}" for edge in edges)
        write_output(arguments, rows_text(rows, f"C_inj {arguments.c_inj} fF, test_hi "
                                                f"{arguments.test_hi} V, coarse 50 % points "
                                                f"{points} fC"))
        return 0

    if arguments.command == "analyse":
        sys.stdout.write(results_text(analyse(arguments.scurve, chosen_depths(arguments))))
        return 0

    expected = read_expected(arguments.expected) if arguments.expected else {}
    expected.update(dict(arguments.expect))
    rows = compare(read_results(arguments.results), check_expected(expected),
                   arguments.threshold_tolerance, arguments.gain_tolerance,
                   arguments.noise_tolerance)
    sys.stdout.write(compare_text(rows))
    return 0 if all(row[-1] for row in rows) else 1


def main(argv):
    arguments = parser().parse_args(argv[1:])
    try:
        return run(arguments)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
