#!/usr/bin/env python3
import argparse
import math
import os
import pathlib
import re
import shlex
import subprocess
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from core import CORE_LOAD
from tuning import (CHANNEL_HIGH_MHZ, CHANNEL_LOW_MHZ, CODE_MAX, TARGET_MHZ, VC_MAX, VC_MIN, VC_SEARCH, TuningError,
                    band_search)

RAIL_V = 1.35
DIVIDER = 0.6                # vcg over vc in the core
VC_KNOTS = (0.10, 0.35, 0.70, 1.20)
STAGES = 3
ERROR_LIMIT_PCT = 2.0

# FIT POINTS
# Codes 0 and 15 at every knot give the fine table with bit 3 clear and set, the single bits at the
# search voltage give the bank, and five codes between tie the bits together away from the ends.
FIT_POINTS = ([(0, vc) for vc in VC_KNOTS] + [(15, vc) for vc in VC_KNOTS]
              + [(1, 0.35), (2, 0.35), (4, 0.35), (8, 0.35), (7, 0.35)]
              + [(5, 0.10), (10, 1.20), (6, 1.20), (3, 0.10), (12, 0.35)])
RATIO_GRID = [0.05 * i for i in range(31)]  # segment ratio, 0 to 1.5

SETTLE_MHZ = 1.0
DRIFT_LIMIT_V_PER_S = 0.2e-3 / 1e-9  # tuning node; 0.2 mV/ns over 12 ns leaves about 2 MHz at 500 MHz/V
RUN_TIMEOUT_S = 1800
ROOT = pathlib.Path(__file__).resolve().parent.parent


class ModelError(TuningError):
    pass


# MODEL EQUATIONS
# These mirror model/cobring_vco.sv, which the bench also runs in Icarus.

PARAMETER_NAMES = (["t_node_ps", "t_switch_ps"] + [f"t_bit{k}_ps" for k in range(4)]
                   + [f"t_fine{i}_ps" for i in range(len(VC_KNOTS) - 1)] + ["segment_ratio"])
LINEAR_NAMES = PARAMETER_NAMES[2:-1]


def knot_weights(vc):
    """Weights of the knots below 1.2 V for linear interpolation, held beyond the end knots."""
    weights = [0.0] * (len(VC_KNOTS) - 1)
    if vc <= VC_KNOTS[0]:
        weights[0] = 1.0
        return weights
    for i in range(1, len(VC_KNOTS)):
        if vc <= VC_KNOTS[i]:
            share = (vc - VC_KNOTS[i - 1]) / (VC_KNOTS[i] - VC_KNOTS[i - 1])
            weights[i - 1] = 1.0 - share
            if i < len(VC_KNOTS) - 1:
                weights[i] = share
            return weights
    return weights


def switched_terms(code, vc, segment_ratio):
    """Coefficients of the bits and the fine table in the switched delay S."""
    bits = [float((code >> k) & 1) for k in range(4)]
    return bits + [(1.0 + segment_ratio * bits[3]) * w for w in knot_weights(vc)]


def stage_delay_ps(parameters, code, vc):
    t_node, t_switch = parameters["t_node_ps"], parameters["t_switch_ps"]
    terms = switched_terms(code, vc, parameters["segment_ratio"])
    switched = sum(c * parameters[name] for c, name in zip(terms, LINEAR_NAMES))
    total = t_node + switched
    discriminant = total * total - 4.0 * t_switch * switched
    if discriminant < 0:
        raise ModelError(f"no stage delay at code {code}, vc {vc:.3f} V")
    return 0.5 * (total + math.sqrt(discriminant))


def model_mhz(parameters, code, vc):
    return 1e6 / (2 * STAGES * stage_delay_ps(parameters, code, vc))


def fit(points):
    """Least squares on a grid of switch time constant and segment ratio; keeps the smallest rms error.

    For a measured stage delay t the equation t = t_node + (1 - t_switch / t) S is linear in every
    parameter but those two. The worst error over the fit points is returned beside the parameters.
    """
    if len(points) < len(PARAMETER_NAMES) + 2:
        raise ModelError(f"{len(points)} points for {len(PARAMETER_NAMES)} parameters")
    delays = numpy.array([1e6 / (2 * STAGES * mhz) for _, _, mhz in points])
    shortest = float(delays.min())
    best = None
    switch_grid = list(numpy.linspace(0.0, 0.98 * shortest, 99))
    for refine in range(2):
        for segment_ratio in RATIO_GRID:
            for t_switch in switch_grid:
                rows = [[1.0] + [(1.0 - t_switch / t) * c for c in switched_terms(code, vc, segment_ratio)]
                        for (code, vc, _), t in zip(points, delays)]
                solution, *_ = numpy.linalg.lstsq(numpy.array(rows), delays, rcond=None)
                parameters = dict(zip(["t_node_ps"] + LINEAR_NAMES, map(float, solution)))
                parameters["t_switch_ps"] = float(t_switch)
                parameters["segment_ratio"] = float(segment_ratio)
                try:
                    errors = [100.0 * (model_mhz(parameters, code, vc) - mhz) / mhz for code, vc, mhz in points]
                except ModelError:
                    continue
                rms = math.sqrt(sum(e * e for e in errors) / len(errors))
                if best is None or rms < best[1]:
                    best = (parameters, rms, max(errors, key=abs))
        if best is None:
            raise ModelError("no switch time constant gives a stage delay at every fit point")
        step = switch_grid[1] - switch_grid[0]
        centre = best[0]["t_switch_ps"]
        switch_grid = [t for t in numpy.linspace(centre - step, centre + step, 21) if 0.0 <= t < shortest]
    parameters, _, worst = best
    if parameters["t_node_ps"] <= 0:
        raise ModelError("the fit gives a node delay that is not positive")
    return parameters, worst


def write_fit(path, corner, parameters, duty_p, duty_n, skew_deg, t_start_ns, note):
    lines = [f"# cobring_vco parameters, {note}", f"corner {corner}"]
    lines += [f"{name} {parameters[name]:.6f}" for name in PARAMETER_NAMES]
    lines += [f"duty_p {duty_p:.6f}", f"duty_n {duty_n:.6f}", f"skew_deg {skew_deg:.4f}", f"t_start_ns {t_start_ns:.1f}"]
    path.write_text("\n".join(lines) + "\n")


def read_fit(path):
    """Parameters of a fit file as written by write_fit."""
    values = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ModelError(f"{path}: line {number} is not a name and a value")
        name, value = fields
        if name in values:
            raise ModelError(f"{path}: {name} given twice")
        if name == "corner":
            values[name] = value
            continue
        try:
            values[name] = float(value)
        except ValueError:
            raise ModelError(f"{path}: line {number} has no number") from None
    missing = [name for name in PARAMETER_NAMES + ["duty_p", "duty_n", "skew_deg", "t_start_ns", "corner"]
               if name not in values]
    if missing:
        raise ModelError(f"{path}: lacks {', '.join(missing)}")
    return values


# CHECK POINTS
# The whole LO is compared where the chip will run it: at the code that the model's own search
# picks for 2440 MHz and at the next slower code, each at the vc that the model gives for 2440 MHz.
# That vc is kept off the knots, so no check point is a fit point.

def model_search(parameters, target_mhz=TARGET_MHZ):
    return band_search(lambda code, vc: model_mhz(parameters, code, vc), target_mhz)


def solve_vc(parameters, code, target_mhz=TARGET_MHZ):
    low, high = VC_MIN, VC_MAX
    if model_mhz(parameters, code, low) >= target_mhz:
        return low
    if model_mhz(parameters, code, high) <= target_mhz:
        return high
    for _ in range(40):
        middle = 0.5 * (low + high)
        if model_mhz(parameters, code, middle) < target_mhz:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def off_knot(vc, clearance=0.03):
    vc = min(max(vc, VC_MIN + clearance), VC_MAX - clearance)
    for knot in VC_KNOTS:
        if abs(vc - knot) < clearance:
            vc = knot + clearance if vc >= knot else knot - clearance
    return round(vc, 4)


def check_points(parameters):
    """The code that the model's search picks and the next slower code, each at its 2440 MHz vc."""
    searched = model_search(parameters)
    other = searched + 1 if searched < CODE_MAX else searched - 1
    return searched, [(code, off_knot(solve_vc(parameters, code))) for code in (searched, other)]


def coverage_margin(f_vc_min_mhz, f_vc_max_mhz):
    return min(f_vc_max_mhz - CHANNEL_HIGH_MHZ, CHANNEL_LOW_MHZ - f_vc_min_mhz)


def comparison(predictions, transistors):
    """Errors of each parameter set against the whole LO, point by point, and each set's worst.

    predictions maps a set's name to its frequencies (MHz) at the points where the whole LO ran.
    """
    if not transistors or any(len(freqs) != len(transistors) for freqs in predictions.values()):
        raise ModelError("the model and the whole LO do not give one frequency at each point")
    errors = {name: [freq_error_pct(f, f_lo) for f, f_lo in zip(freqs, transistors)]
              for name, freqs in predictions.items()}
    return errors, {name: worst_error(values) for name, values in errors.items()}


def largest_error(worst):
    """The row's figure: the largest magnitude among the sets' worst errors."""
    if not worst:
        raise ModelError("no parameter set compared")
    return max(abs(error) for error in worst.values())


def freq_error_pct(model_mhz_value, transistor_mhz):
    if transistor_mhz <= 0:
        raise ModelError("no transistor frequency to compare")
    return 100.0 * (model_mhz_value - transistor_mhz) / transistor_mhz


def worst_error(errors):
    """The error of largest magnitude, with its sign."""
    if not errors:
        raise ModelError("no errors to compare")
    return max(errors, key=abs)


# SHIPPED PARAMETER SETS
# A chip simulation runs the model on the set that make model-sets wrote for its corner, so that set
# is held to the whole LO at the check points and at the ends of the band, codes 0 and 15 at both
# ends of vc. Those whole-LO runs are not fit points: the fit uses the core alone.

COMMITTED = "tests/cases/model_{corner}.fit"
EDGE_POINTS = ((0, VC_MIN), (0, VC_MAX), (CODE_MAX, VC_MAX), (CODE_MAX, VC_MIN))


def committed_set(pattern, corner):
    """The committed parameter set of the corner; it must exist and name that corner."""
    path = ROOT / pattern.format(corner=corner)
    if not path.is_file():
        raise ModelError(f"no committed parameter set {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    named = read_fit(path)["corner"]
    if named != corner:
        raise ModelError(f"{path.name} is fitted at {named}, not at {corner}")
    return path


def sweep_points():
    """Every code at both ends of vc, walked so that each run starts near the last one's state."""
    points = []
    for code in range(CODE_MAX + 1):
        ends = (VC_MIN, VC_MAX) if code % 2 == 0 else (VC_MAX, VC_MIN)
        points += [(code, vc) for vc in ends]
    return points


# CORE-ALONE DECK
# Every fit point runs in one ngspice process. The open bank plates settle with a time constant of
# about 8 ns, so the frequency is read in the last 16 ns of each run, in two windows of eight periods
# that must agree within 1 MHz, and a point still moving runs again with 24 ns more settling time.
# The ring's first edges kick the tuning node about 20 mV off 0.6 vc, and the divider lets it come
# back with a time constant of 12 to 20 ns, which the frequency
# windows alone do not see. Its drift between the windows must also be small. A point whose node
# still drifts starts again from where the drift points, and the next point starts as far from
# 0.6 vc as the last settled one did.

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set numdgt=10
"""

DECK = """* cobring model fit: ring core alone on a {rail} V rail, with its buffer and mixer load
.include {header}
.include {netlist}
.include {buffer}
.param vcp=0.35 vcgp=0.21 b3=0 b2=0 b1=0 b0=0

* SOURCES
vrail vrail 0 {rail}
vsup vdd 0 {vdd}
vvc vc_source 0 {{vcp}}
rvc vc_source vc 1k
cvc vc 0 20p
vrun run_source 0 {vdd}
rrun run_source run 100
vband3 band3_source 0 {{b3 * {vdd}}}
vband2 band2_source 0 {{b2 * {vdd}}}
vband1 band1_source 0 {{b1 * {vdd}}}
vband0 band0_source 0 {{b0 * {vdd}}}
rband3 band3_source band3 100
rband2 band2_source band2 100
rband1 band1_source band1 100
rband0 band0_source band0 100

* CORE AND BUFFER LOAD
""" + CORE_LOAD + """
* START STATE
.ic v(xcore.a1)=0 v(xcore.b1)={rail} v(xcore.a2)={rail} v(xcore.b2)=0 v(a3)=0.2 v(b3)=1.1
+ v(vc)={{vcp}} v(xcore.vcg)={{vcgp}} v(xbuf.ga)={half} v(xbuf.gb)={half}
.save v(lo_p) v(lo_n) v(xcore.vcg)

.control
let th = {half}
let window = {periods}
let kick = {kick}
let tau = {tau}
let drift_limit = {drift_limit}
{points}.endc
.end
"""

POINT = """
* point {number}: code {code}, vc {vc} V
alterparam vcp={vc}
alterparam b3={b3}
alterparam b2={b2}
alterparam b1={b1}
alterparam b0={b0}
let vcg_start = {divider} * {vc} + kick
let start_a = 0
let drift_a = 0
let stop = {stop}
let settled = 0
let tries = 0
while settled = 0
  alterparam vcgp = $&vcg_start
  reset
  tran {step} $&stop 0 {step}
  let tries = tries + 1
  let start = stop - {window}
  let t1 = -1
  let t2 = -1
  let t3 = -1
  let e2 = window + 1
  let e3 = 2 * window + 1
  meas tran t1 when v(lo_p)=$&th rise=1 td=$&start > /dev/null
  meas tran t2 when v(lo_p)=$&th rise=$&e2 td=$&start > /dev/null
  meas tran t3 when v(lo_p)=$&th rise=$&e3 td=$&start > /dev/null
  if t1 < 0 | t2 <= t1 | t3 <= t2
    echo "point {number} code {code} vc {vc} running 0"
    let settled = 2
  else
    let fa = window / (t2 - t1)
    let fb = window / (t3 - t2)
    let c1 = -1
    let c2 = -1
    meas tran c1 avg v(xcore.vcg) from=$&t1 to=$&t2 > /dev/null
    meas tran c2 avg v(xcore.vcg) from=$&t2 to=$&t3 > /dev/null
    let drift = (c2 - c1) / (0.5 * (t3 - t1))
    let settled = 1
    if abs(fa - fb) > {settle_hz} | abs(drift) > drift_limit
      let settled = 0
      if tries >= {tries_max}
        let settled = 3
      end
      if abs(drift) > drift_limit
        * the first correction takes the node's asymptote for one time constant, and later ones a
        * secant on the drift against the start, limited to 50 mV a step
        let start_b = vcg_start
        if tries = 1 | abs(drift - drift_a) < 1
          let vcg_start = c2 + drift * tau
        else
          let vcg_start = start_b - drift * (start_b - start_a) / (drift - drift_a)
        end
        if abs(vcg_start - start_b) > 0.05
          let vcg_start = start_b + 0.05 * (vcg_start - start_b) / abs(vcg_start - start_b)
        end
        let start_a = start_b
        let drift_a = drift
      else
        let stop = stop + {extend}
      end
    end
  end
end
if settled = 1
  let kick = vcg_start - {divider} * {vc}
end
if settled = 1 | settled = 3
  let hp = 0
  let hn = 0
  let sk = 0
  let k = 0
  while k < window
    let ed = e2 + k
    let rp = -1
    let fp = -1
    let rn = -1
    let fn = -1
    meas tran rp when v(lo_p)=$&th rise=$&ed td=$&start > /dev/null
    meas tran fp when v(lo_p)=$&th fall=1 td=$&rp > /dev/null
    meas tran rn when v(lo_n)=$&th rise=1 td=$&rp > /dev/null
    meas tran fn when v(lo_n)=$&th fall=1 td=$&rn > /dev/null
    if rp < 0 | fp < rp | rn < rp | fn < rn
      let k = window + 1
    else
      let hp = hp + (fp - rp)
      let hn = hn + (fn - rn)
      let sk = sk + ((rn + fn) - (rp + fp)) / 2 - (t3 - t2) / window / 2
      let k = k + 1
    end
  end
  if k > window
    echo "point {number} code {code} vc {vc} running 0"
  else
    let period = (t3 - t2) / window
    let dp = hp / window / period
    let dn = hn / window / period
    let sdeg = 360 * sk / window / period
    let drift_mv_ns = drift * 1e-6
    echo "point {number} code {code} vc {vc} running 1 settled $&settled f1_hz $&fa f2_hz $&fb duty_p $&dp duty_n $&dn skew_deg $&sdeg vcg_v $&c2 drift_mv_per_ns $&drift_mv_ns vcg_start_v $&vcg_start runs $&tries"
  end
end
"""

POINT_LINE = re.compile(r"^point (\d+) code (\d+) vc (\S+) running ([01])(.*)$")
LOG_ERROR = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted", re.I)


def core_deck(header, netlist, buffer, vdd, points, periods=8, step_s=5e-12, stop_s=26e-9, extend_s=24e-9,
              tries_max=6, kick_v=0.02, tau_s=12e-9):
    blocks = []
    for number, (code, vc) in enumerate(points, start=1):
        blocks.append(POINT.format(number=number, code=code, vc=f"{vc:.4f}", b3=(code >> 3) & 1, b2=(code >> 2) & 1,
                                   b1=(code >> 1) & 1, b0=code & 1, stop=f"{stop_s:.4g}", step=f"{step_s:.4g}",
                                   window=f"{16e-9:.4g}", settle_hz=f"{SETTLE_MHZ * 1e6:.4g}",
                                   tries_max=tries_max, extend=f"{extend_s:.4g}", divider=DIVIDER))
    return DECK.format(rail=RAIL_V, header=header, netlist=netlist, buffer=buffer, vdd=f"{vdd:.4g}",
                       half=f"{vdd / 2:.4g}", periods=periods, kick=f"{kick_v:.4g}", tau=f"{tau_s:.4g}",
                       drift_limit=f"{DRIFT_LIMIT_V_PER_S:.4g}", points="".join(blocks))


def parse_points(text, points):
    """Frequency, duty and skew of every point from the deck's log; a point not running gives None."""
    found = {}
    for line in text.splitlines():
        match = POINT_LINE.match(line.strip())
        if not match:
            continue
        number, code, vc, running, rest = match.groups()
        number = int(number)
        if number in found:
            raise ModelError(f"point {number} reported twice")
        if running == "0":
            found[number] = None
            continue
        fields = rest.split()
        if len(fields) % 2:
            raise ModelError(f"point {number}: garbled line")
        values = {}
        for name, value in zip(fields[::2], fields[1::2]):
            try:
                values[name] = float(value)
            except ValueError:
                raise ModelError(f"point {number}: {name} is not a number") from None
        needed = ["settled", "f1_hz", "f2_hz", "duty_p", "duty_n", "skew_deg", "vcg_v", "drift_mv_per_ns"]
        if any(name not in values or not math.isfinite(values[name]) for name in needed):
            raise ModelError(f"point {number}: lacks one of {', '.join(needed)}")
        if (int(code), round(float(vc), 4)) != (points[number - 1][0], round(points[number - 1][1], 4)):
            raise ModelError(f"point {number} is not the point asked for")
        found[number] = values
    missing = [n for n in range(1, len(points) + 1) if n not in found]
    if missing:
        raise ModelError(f"no result for points {missing}")
    return [found[n] for n in range(1, len(points) + 1)]


def run_ngspice(ngspice, directory, name, deck):
    path = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    path.write_text(deck)
    try:
        with open(log, "w") as output:
            completed = subprocess.run(shlex.split(ngspice) + ["-b", path.name], cwd=directory, stdout=output,
                                       stderr=subprocess.STDOUT, timeout=RUN_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"{name}: {error}") from None
    text = log.read_text(errors="replace")
    if completed.returncode != 0:
        raise ModelError(f"{name}: ngspice exit status {completed.returncode}")
    for line in text.splitlines():
        if LOG_ERROR.search(line):
            raise ModelError(f"{name}: ngspice reported: {line.strip()}")
    return text


# MODEL IN ICARUS

def run_model(directory, fit_path, points, iverilog="iverilog", vvp="vvp"):
    listing = directory / "model_points.txt"
    listing.write_text("".join(f"{code} {vc:.4f}\n" for code, vc in points))
    program = directory / "model_probe.vvp"
    command = [iverilog, "-g2012", "-o", str(program), f'-Pmodel_probe.FIT="{fit_path}"',
               f'-Pmodel_probe.POINTS="{listing}"', str(ROOT / "benches/model_probe.sv"),
               str(ROOT / "model/cobring_vco.sv")]
    for step in (command, [vvp, "-n", str(program)]):
        try:
            completed = subprocess.run(step, cwd=directory, capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise ModelError(f"icarus: {error}") from None
        if completed.returncode != 0 or "FATAL" in completed.stdout or "error" in completed.stderr.lower():
            raise ModelError(f"icarus: {(completed.stdout + completed.stderr).strip()[-400:]}")
    return parse_probe(completed.stdout, points)


PROBE_LINE = re.compile(r"^point (\d+) (\S+) freq_hz (\S+) duty_p (\S+) duty_n (\S+) skew_deg (\S+) model_hz (\S+)$")


def parse_probe(text, points):
    results = []
    for line in text.splitlines():
        match = PROBE_LINE.match(line.strip())
        if match:
            code, vc, *numbers = match.groups()
            try:
                freq, duty_p, duty_n, skew, model_hz = map(float, numbers)
            except ValueError:
                raise ModelError(f"garbled model line: {line}") from None
            results.append(((int(code), round(float(vc), 4)), freq, duty_p, duty_n, skew))
    asked = [(code, round(vc, 4)) for code, vc in points]
    if [point for point, *_ in results] != asked:
        raise ModelError(f"the model gave {len(results)} of {len(points)} points")
    return [dict(freq_mhz=freq / 1e6, duty_p=dp, duty_n=dn, skew_deg=sk) for _, freq, dp, dn, sk in results]


# WHOLE LO

def whole_lo(directory, header, netlist, ngspice, vdd, points, log):
    from channel import Simulator, Timing
    simulator = Simulator(directory, header, netlist, (ROOT / "cells").resolve(), ngspice, Timing(), log)
    return [simulator.settled(code, vc, vdd).freq_mhz for code, vc in points], simulator


def sweep(directory, header, netlist, ngspice, vdd, committed, log):
    """The committed set against the whole LO at every code at both ends of vc; returns figure lines."""
    points = sweep_points()
    kept = run_model(directory, committed, points)
    transistors, simulator = whole_lo(directory, header, netlist, ngspice, vdd, points, log)
    errors, worst = comparison({"committed": [r["freq_mhz"] for r in kept]}, transistors)
    lines = [("sweep_error_pct", f"{abs(worst['committed']):.3f}"), ("sweep_worst_pct", f"{worst['committed']:.3f}")]
    for (code, vc), result, f_lo, error in zip(points, kept, transistors, errors["committed"]):
        log(f"sweep code {code:2d} vc {vc:.2f}: whole LO {f_lo:.2f} MHz, committed set {result['freq_mhz']:.2f} MHz "
            f"({error:+.3f}%)")
        tag = f"c{code}_{'low' if vc == VC_MIN else 'high'}"
        lines += [(f"{tag}_lo_mhz", f"{f_lo:.2f}"), (f"{tag}_committed_error_pct", f"{error:.3f}")]
    lines.append(("lo_runs", f"{simulator.runs}"))
    return lines


def probe(fit_path, code, vc, directory):
    """The model's frequency, duty and skew at one point, in Icarus, with no simulation of transistors."""
    directory.mkdir(parents=True, exist_ok=True)
    (result,) = run_model(directory, pathlib.Path(fit_path).resolve(), [(code, vc)])
    return [("freq_mhz", f"{result['freq_mhz']:.2f}"), ("duty_p_pct", f"{100 * result['duty_p']:.2f}"),
            ("duty_n_pct", f"{100 * result['duty_n']:.2f}"), ("skew_deg", f"{result['skew_deg']:.3f}")]


def records(fit_path, directory, vc_step=0.05):
    """Every code over the whole control range, in Icarus; returns the lines of a CSV table."""
    directory.mkdir(parents=True, exist_ok=True)
    steps = int(round((VC_MAX - VC_MIN) / vc_step))
    points = [(code, round(VC_MIN + k * vc_step, 4)) for code in range(CODE_MAX + 1) for k in range(steps + 1)]
    results = run_model(directory, pathlib.Path(fit_path).resolve(), points)
    lines = ["code,vc_v,freq_mhz,duty_p_pct,duty_n_pct,skew_deg"]
    lines += [f"{code},{vc:.2f},{r['freq_mhz']:.2f},{100 * r['duty_p']:.2f},{100 * r['duty_n']:.2f},{r['skew_deg']:.3f}"
              for (code, vc), r in zip(points, results)]
    return lines


def fit_and_check(directory, header, netlist, buffer, ngspice, vdd, corner, committed, t_start_ns, log):
    """Fit at the corner on the core alone, then both the fit and the committed set against the whole LO."""
    lines = []
    # core alone at the fit points
    text = run_ngspice(ngspice, directory, "fit", core_deck(header, netlist, buffer, vdd, FIT_POINTS))
    measured = parse_points(text, FIT_POINTS)
    stopped = [point for point, values in zip(FIT_POINTS, measured) if values is None]
    if stopped:
        raise ModelError(f"the core does not run at {stopped}")
    unsettled = [(point, values["f2_hz"] - values["f1_hz"]) for point, values in zip(FIT_POINTS, measured)
                 if values["settled"] != 1]
    if unsettled:
        raise ModelError(f"not settled at {unsettled}")
    for (code, vc), values in zip(FIT_POINTS, measured):
        log(f"fit point code {code:2d} vc {vc:.2f} f {values['f2_hz'] / 1e6:8.2f} MHz "
            f"(windows {values['f1_hz'] / 1e6:.2f}, {values['f2_hz'] / 1e6:.2f}) duty {values['duty_p']:.4f} "
            f"{values['duty_n']:.4f} skew {values['skew_deg']:+.3f} deg")
    points = [(code, vc, values["f2_hz"] / 1e6) for (code, vc), values in zip(FIT_POINTS, measured)]
    parameters, fit_worst = fit(points)
    duty_p = sum(v["duty_p"] for v in measured) / len(measured)
    duty_n = sum(v["duty_n"] for v in measured) / len(measured)
    skew = sum(v["skew_deg"] for v in measured) / len(measured)
    fit_path = directory / "cobring_vco.fit"
    write_fit(fit_path, corner, parameters, duty_p, duty_n, skew, t_start_ns,
              f"fitted at corner {corner} to the extracted core alone on a {RAIL_V} V rail")
    log("fit " + " ".join(f"{name} {parameters[name]:.4f}" for name in PARAMETER_NAMES))
    lines += [("fit_worst_pct", f"{fit_worst:.3f}"), ("t_node_ps", f"{parameters['t_node_ps']:.3f}"),
              ("t_switch_ps", f"{parameters['t_switch_ps']:.3f}")]

    # check points and the band's ends, in Icarus on the fresh fit and on the committed set,
    # and on the whole LO
    searched, checks = check_points(parameters)
    compared = checks + list(EDGE_POINTS)
    labels = [f"check{n}" for n in range(1, len(checks) + 1)] + [f"edge{n}" for n in range(1, len(EDGE_POINTS) + 1)]
    model = run_model(directory, fit_path, compared)
    kept = run_model(directory, committed, compared)
    transistors, simulator = whole_lo(directory, header, netlist, ngspice, vdd, compared, log)
    errors, worst = comparison({"fresh": [r["freq_mhz"] for r in model],
                                "committed": [r["freq_mhz"] for r in kept]}, transistors)
    for index, (label, (code, vc), f_lo) in enumerate(zip(labels, compared, transistors)):
        log(f"{label} code {code} vc {vc:.4f}: whole LO {f_lo:.2f} MHz, fresh fit {model[index]['freq_mhz']:.2f} MHz "
            f"({errors['fresh'][index]:+.3f}%), committed set {kept[index]['freq_mhz']:.2f} MHz "
            f"({errors['committed'][index]:+.3f}%)")
        lines += [(f"{label}_code", f"{code}"), (f"{label}_vc_v", f"{vc:.4f}"), (f"{label}_lo_mhz", f"{f_lo:.2f}"),
                  (f"{label}_fresh_mhz", f"{model[index]['freq_mhz']:.2f}"),
                  (f"{label}_fresh_error_pct", f"{errors['fresh'][index]:.3f}"),
                  (f"{label}_committed_mhz", f"{kept[index]['freq_mhz']:.2f}"),
                  (f"{label}_committed_error_pct", f"{errors['committed'][index]:.3f}")]
    lines[:0] = [("freq_error_pct", f"{largest_error(worst):.3f}"),
                 ("fresh_error_pct", f"{worst['fresh']:.3f}"), ("committed_error_pct", f"{worst['committed']:.3f}")]

    # band search of the logic on this fit, and the cover of the code that it keeps
    import band
    try:
        found = band.search(fit_path, TARGET_MHZ, directory / "band")
    except band.BandError as error:
        raise ModelError(f"band search: {error}") from None
    lines += [("search_code", f"{found['code']}"), ("search_done", f"{int(found['done'])}"),
              ("search_out_of_band", f"{int(found['out_of_band'])}"), ("search_dead", f"{int(found['dead'])}")]
    if found["done"]:
        low, high = run_model(directory, fit_path, [(found["code"], VC_MIN), (found["code"], VC_MAX)])
        lines += [("search_f_vc_min_mhz", f"{low['freq_mhz']:.1f}"), ("search_f_vc_max_mhz", f"{high['freq_mhz']:.1f}"),
                  ("search_cover_margin_mhz", f"{coverage_margin(low['freq_mhz'], high['freq_mhz']):.1f}")]
    lines += [("model_duty_p_pct", f"{100 * model[0]['duty_p']:.2f}"),
              ("model_duty_n_pct", f"{100 * model[0]['duty_n']:.2f}"),
              ("model_skew_deg", f"{model[0]['skew_deg']:.3f}"),
              ("duty_p_pct", f"{100 * duty_p:.2f}"), ("duty_n_pct", f"{100 * duty_n:.2f}"),
              ("skew_deg", f"{skew:.3f}"), ("model_search_code", f"{searched}"),
              ("lo_runs", f"{simulator.runs}")]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit of the oscillator model at the corner, checked against the whole LO.")
    parser.add_argument("--buffer", default="cells/cobring_buffer.spice")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--t-start-ns", type=float, default=100.0, help="enable to running, in the model")
    parser.add_argument("--committed", default=COMMITTED, help="the committed parameter set, {corner} standing for the corner")
    parser.add_argument("--sweep", action="store_true",
                        help="no fit: the committed set against the whole LO at every code at both ends of vc")
    parser.add_argument("--probe", nargs=3, metavar=("FIT", "CODE", "VC"), help="the model alone at one point")
    parser.add_argument("--records", nargs=2, metavar=("FIT", "CSV"), help="the model alone at every code and vc")
    parser.add_argument("--collect", nargs=2, metavar=("RUNS", "FOLDER"),
                        help="copy each corner's fit from a signoff sim output folder into FOLDER/model_CORNER.fit")
    parser.add_argument("--corners", default="", help="with --collect, the corners that must each have a fit")
    options = parser.parse_args(argv)

    if options.collect:
        runs, folder = map(pathlib.Path, options.collect)
        fits = sorted(runs.glob("spec/model/*/cobring_vco.fit"))
        lacking = [corner for corner in options.corners.split(",") if corner and
                   not (runs / "spec" / "model" / corner / "cobring_vco.fit").is_file()]
        if not fits or lacking:
            print(f"model: no fit under {runs} for {', '.join(lacking) or 'any corner'}", file=sys.stderr)
            return 1
        for path in fits:
            try:
                corner = read_fit(path)["corner"]
            except ModelError as error:
                print(f"model: {error}", file=sys.stderr)
                return 1
            target = folder / f"model_{corner}.fit"
            target.write_text("# generated: copied by make model-sets from the model bench's run at this corner\n"
                              + path.read_text())
            print(f"model: wrote {target}")
        return 0

    if options.probe or options.records:
        try:
            if options.probe:
                fit_path, code, vc = options.probe
                lines = probe(fit_path, int(code), float(vc), ROOT / "build" / "model_probe")
                sys.stdout.write("".join(f"{name} = {value}\n" for name, value in lines))
            else:
                fit_path, table = options.records
                pathlib.Path(table).write_text("\n".join(records(fit_path, ROOT / "build" / "model_records")) + "\n")
                print(f"model: wrote {table}")
        except (TuningError, ValueError) as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    except (KeyError, ValueError) as error:
        print(f"model: signoff environment incomplete ({error})", file=sys.stderr)
        return 2
    buffer = (ROOT / options.buffer).resolve()
    for path in (header, netlist, buffer):
        if not path.is_file():
            print(f"model: missing {path}", file=sys.stderr)
            return 2
    (directory / ".spiceinit").write_text(SPICEINIT)

    with open(directory / "model.log", "w") as log_file:
        def log(line):
            log_file.write(line + "\n")
            log_file.flush()

        try:
            committed = committed_set(options.committed, corner)
            if options.sweep:
                lines = sweep(directory, header, netlist, options.ngspice, vdd, committed, log)
            else:
                lines = fit_and_check(directory, header, netlist, buffer, options.ngspice, vdd, corner, committed,
                                      options.t_start_ns, log)
        except TuningError as error:
            log(f"failed: {error}")
            print(f"model: {error}", file=sys.stderr)
            return 1
        text = "".join(f"{name} = {value}\n" for name, value in lines)
        log(text.rstrip())
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
