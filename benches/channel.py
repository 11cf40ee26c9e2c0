#!/usr/bin/env python3
import argparse
import dataclasses
import math
import os
import pathlib
import re
import resource
import shlex
import subprocess
import sys

from tuning import (CODE_BITS, CODE_MAX, TARGET_MHZ, VC_MAX, VC_MIN, VC_SEARCH, TuningError, code_margin,
                    cover_margin, neighbour_coverage)
from tuning import band_search as search_bands

VC_STEP = 0.025  # half of the Kvco difference
SUPPLY_MIN = 1.62
SUPPLY_MAX = 1.98
SUPPLY_STEP = 0.05
VC_TOLERANCE_MHZ = 2.0
VC_RUNS = 4
RAIL_V = 1.35
DIVIDER = 0.6  # vcg over vc in the core
RUN_TIMEOUT_S = 900

# SETTLING LIMITS
FREQ_SETTLE_MHZ = 1.0
RAIL_SETTLE_MV = 1.0
PUSH_SETTLE_MHZ = 0.05  # the pushing limit is 1.5 MHz over the 50 mV step

ROOT = pathlib.Path(__file__).resolve().parent.parent


class ChannelError(TuningError):
    pass


class OutOfReach(ChannelError):
    """No code near the searched one tunes to the target; the coverage figures are still formed."""

    def __init__(self, message, coverage):
        super().__init__(message)
        self.coverage = coverage


class NotSettled(ChannelError):
    """A measured run whose windows still disagree; it carries the figure and its residues."""

    def __init__(self, message, freq_mhz, freq_residue_mhz, rail_residue_mv):
        super().__init__(message)
        self.freq_mhz = freq_mhz
        self.freq_residue_mhz = freq_residue_mhz
        self.rail_residue_mv = rail_residue_mv


class NoOscillation(ChannelError):
    pass


@dataclasses.dataclass
class Measurement:
    freq_mhz: float
    swing_p_v: float = 0.0
    swing_n_v: float = 0.0
    freq_residue_mhz: float = 0.0
    rail_residue_mv: float = 0.0


@dataclasses.dataclass
class Push:
    before_mhz: float
    after_mhz: float
    vdd_before: float
    vdd_after: float
    residue_mhz: float = 0.0  # the larger of the two windows' frequency change
    rail_residue_mv: float = 0.0


@dataclasses.dataclass
class Result:
    code: int
    vc_v: float
    freq_mhz: float
    kvco_mhz_per_v: float
    pushing_mhz_per_v: float
    swing_pct: float
    cover_margin_mhz: float
    cover_code: int
    coverage: dict  # code -> (f at VC_MIN, f at VC_MAX)
    residues: dict  # figure -> (frequency residue in MHz, rail residue in mV)


# RUN OUTPUT

RESULT_LINE = re.compile(r"^result (\w+) = (\S+)\s*$")


def parse_results(text):
    """The `result NAME = VALUE` lines that a point deck echoes."""
    values = {}
    for line in text.splitlines():
        match = RESULT_LINE.match(line.strip())
        if not match:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise ChannelError(f"result {name} is not a number: {field}") from None
        if not math.isfinite(value):
            raise ChannelError(f"result {name} is not finite")
        values[name] = value
    return values


def require(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise ChannelError(f"run printed no {', '.join(missing)}")
    return [values[name] for name in names]


LOG_ERROR = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted", re.I)


# A measure that finds no edge is expected in the settling passes, whose deck presets and checks it.
MEASURE_MISS = re.compile(r"^\s*error: measure\s+\w+\s+when\(WHEN\)\s*:\s*out of interval", re.I)


def check_log(text):
    for line in text.splitlines():
        if LOG_ERROR.search(line) and not MEASURE_MISS.search(line):
            raise ChannelError(f"ngspice reported: {line.strip()}")


def check_settled(freq_residue_mhz, rail_residue_mv, freq_limit_mhz=FREQ_SETTLE_MHZ, rail_limit_mv=RAIL_SETTLE_MV):
    """Both windows of a measured run must agree in frequency and mean rail."""
    if abs(freq_residue_mhz) > freq_limit_mhz or abs(rail_residue_mv) > rail_limit_mv:
        raise ChannelError(f"not settled: frequency moved {freq_residue_mhz:.3f} MHz (limit {freq_limit_mhz:g}) and "
                           f"rail {rail_residue_mv:.3f} mV (limit {rail_limit_mv:g}) between the windows")


def push_result(values, vdd_before, vdd_after):
    """Pushing from a run that steps the supply and steps it back, each part settled."""
    parts = [("before", "before_mhz", "before_residue_mhz", "before_rail_residue_mv"),
             ("after", "after_mhz", "after_residue_mhz", "after_rail_residue_mv"),
             ("back", "freq_mhz", "freq_residue_mhz", "rail_residue_mv")]
    measurements = []
    for part, *names in parts:
        freq, freq_residue, rail_residue = require(values, names)
        try:
            check_settled(freq_residue, rail_residue, PUSH_SETTLE_MHZ)
        except ChannelError as error:
            raise NotSettled(f"{part} the supply step, {error}", freq, freq_residue, rail_residue) from None
        measurements.append(Measurement(freq, freq_residue_mhz=freq_residue, rail_residue_mv=rail_residue))
    (settled,) = require(values, ["settled"])
    if settled != 1:
        raise ChannelError("the deck reports an unsettled run")
    before, after, back = measurements
    freq, rail = worst_residues(measurements)
    return Push((before.freq_mhz + back.freq_mhz) / 2, after.freq_mhz, vdd_before, vdd_after, freq, rail)


# TUNING ARITHMETIC

def secant_step(vc_low, f_low, vc_high, f_high, target_mhz=TARGET_MHZ):
    if f_high == f_low:
        return (vc_low + vc_high) / 2
    return vc_low + (target_mhz - f_low) * (vc_high - vc_low) / (f_high - f_low)


def kvco(f_minus_mhz, f_plus_mhz, step_v=VC_STEP):
    return (f_plus_mhz - f_minus_mhz) / (2 * step_v)


def push_supply(vdd):
    """Supply for the pushing step, 50 mV up, or down where that would leave the specified range."""
    if not SUPPLY_MIN - 1e-6 <= vdd <= SUPPLY_MAX + 1e-6:
        raise ChannelError(f"supply {vdd} V is outside {SUPPLY_MIN} to {SUPPLY_MAX} V")
    if vdd + SUPPLY_STEP <= SUPPLY_MAX + 1e-6:
        return round(vdd + SUPPLY_STEP, 4)
    return round(vdd - SUPPLY_STEP, 4)


def pushing(f_before_mhz, f_after_mhz, vdd_before, vdd_after):
    return abs((f_after_mhz - f_before_mhz) / (vdd_after - vdd_before))


def swing_pct(swing_p_v, swing_n_v, vdd):
    return 100 * min(swing_p_v, swing_n_v) / vdd


def worst_residues(measurements):
    """Largest frequency and rail residues, by magnitude with their signs, over some runs."""
    freq = max((m.freq_residue_mhz for m in measurements), key=abs)
    rail = max((m.rail_residue_mv for m in measurements), key=abs)
    return freq, rail


# TUNING SEQUENCE

def band_search(measure, vdd, target_mhz=TARGET_MHZ):
    return search_bands(lambda code, vc: measure(code, vc, vdd).freq_mhz, target_mhz)


def reaches(coverage, code, target_mhz=TARGET_MHZ):
    f_low, f_high = coverage[code]
    return min(f_low, f_high) <= target_mhz <= max(f_low, f_high)


def tuning_code(coverage, code, target_mhz=TARGET_MHZ):
    """Of the codes that reach the target, the one whose range best covers the channel."""
    reachable = [candidate for candidate in sorted(coverage) if reaches(coverage, candidate, target_mhz)]
    if not reachable:
        raise ChannelError(f"no code near {code} reaches {target_mhz:g} MHz between {VC_MIN} and {VC_MAX} V")
    return max(reachable, key=lambda candidate: code_margin(*coverage[candidate]))


def solve_vc(measure, code, vdd, known, target_mhz=TARGET_MHZ):
    """Regula falsi with the Illinois weighting, inside a bracket from the runs already made at this code."""
    points = sorted(known.items())
    bracket = None
    for (vc_a, f_a), (vc_b, f_b) in zip(points, points[1:]):
        if (f_a - target_mhz) * (f_b - target_mhz) <= 0:
            bracket = vc_a, f_a - target_mhz, vc_b, f_b - target_mhz
            break
    if bracket is None:
        raise ChannelError(f"code {code} has no bracket around {target_mhz:g} MHz")

    vc_a, error_a, vc_b, error_b = bracket
    best_vc, best_f = min(known.items(), key=lambda item: abs(item[1] - target_mhz))
    last_side = None
    for _ in range(VC_RUNS):
        if abs(best_f - target_mhz) <= VC_TOLERANCE_MHZ:
            break
        vc = secant_step(vc_a, error_a, vc_b, error_b, 0.0)
        vc = round(min(max(vc, vc_a), vc_b), 4)
        f = measure(code, vc, vdd).freq_mhz
        if abs(f - target_mhz) < abs(best_f - target_mhz):
            best_vc, best_f = vc, f

        # halve the far end's error when the same end moves twice, so the bracket keeps closing
        side = "a" if (f - target_mhz) * error_a > 0 else "b"
        if side == "a":
            vc_a, error_a = vc, f - target_mhz
            if last_side == "a":
                error_b /= 2
        else:
            vc_b, error_b = vc, f - target_mhz
            if last_side == "b":
                error_a /= 2
        last_side = side
    return best_vc


class Memo:
    """Runs each (code, vc, vdd) point once."""

    def __init__(self, simulate):
        self.simulate = simulate
        self.results = {}

    @staticmethod
    def key(code, vc, vdd):
        return code, round(vc, 4), round(vdd, 4)

    def __call__(self, code, vc, vdd):
        if not 0 <= code <= CODE_MAX:
            raise ChannelError(f"band code {code} out of range")
        key = self.key(code, vc, vdd)
        if key not in self.results:
            self.results[key] = self.simulate(*key)
        return self.results[key]

    def known(self, code, vdd):
        """Frequency against control voltage from the runs made so far at one code and supply."""
        return {vc_run: result.freq_mhz for (code_run, vc_run, vdd_run), result in self.results.items()
                if code_run == code and vdd_run == round(vdd, 4)}


def settled_push(settled):
    """Pushing from two separate settled runs, for simulators without a stepped supply."""
    def push(code, vc, vdd_before, vdd_after):
        before, after = settled(code, vc, vdd_before), settled(code, vc, vdd_after)
        freq, rail = worst_residues([before, after])
        return Push(before.freq_mhz, after.freq_mhz, vdd_before, vdd_after, freq, rail)
    return push


def tune(coarse, vdd, target_mhz=TARGET_MHZ, settled=None, push=None):
    """The channel figures at one corner.

    coarse(code, vc, vdd) and settled(code, vc, vdd) return a Measurement. The search and the vc
    solve use the coarse runs; every figure comes from settled runs, and pushing from
    push(code, vc, vdd_before, vdd_after), which returns a Push.
    """
    search = Memo(coarse)
    measure = Memo(settled or coarse)
    push = push or settled_push(measure)
    searched = band_search(search, vdd, target_mhz)

    # coverage of the searched code and its neighbours
    coverage = neighbour_coverage(lambda code, vc: measure(code, vc, vdd).freq_mhz, searched)
    cover_code, margin = cover_margin(coverage)

    # control voltage for the channel
    try:
        code = tuning_code(coverage, searched, target_mhz)
    except ChannelError as error:
        raise OutOfReach(f"{error}, best coverage margin {margin:.1f} MHz at code {cover_code}", coverage) from None
    known = search.known(code, vdd) | measure.known(code, vdd)
    vc = solve_vc(search, code, vdd, known, target_mhz)
    centre = measure(code, vc, vdd)

    # one secant step from the nearest other settled run where the settled run misses what the
    # coarse runs found
    if abs(centre.freq_mhz - target_mhz) > VC_TOLERANCE_MHZ:
        others = {other: freq for other, freq in measure.known(code, vdd).items() if other != round(vc, 4)}
        nearest = min(others, key=lambda other: abs(other - vc))
        slope = (centre.freq_mhz - others[nearest]) / (vc - nearest)
        if slope > 0:
            vc = round(min(max(vc + (target_mhz - centre.freq_mhz) / slope, VC_MIN), VC_MAX), 4)
            centre = measure(code, vc, vdd)

    # gain, pushing and swing at the channel
    minus, plus = measure(code, vc - VC_STEP, vdd), measure(code, vc + VC_STEP, vdd)
    gain = kvco(minus.freq_mhz, plus.freq_mhz)
    stepped = push(code, vc, vdd, push_supply(vdd))

    cover_runs = [measure(code, vc_end, vdd) for code in coverage for vc_end in (VC_MIN, VC_MAX)]
    return Result(
        code=code,
        vc_v=vc,
        freq_mhz=centre.freq_mhz,
        kvco_mhz_per_v=gain,
        pushing_mhz_per_v=pushing(stepped.before_mhz, stepped.after_mhz, stepped.vdd_before, stepped.vdd_after),
        swing_pct=swing_pct(centre.swing_p_v, centre.swing_n_v, vdd),
        cover_margin_mhz=margin,
        cover_code=cover_code,
        coverage=coverage,
        residues={
            "centre": (centre.freq_residue_mhz, centre.rail_residue_mv),
            "cover": worst_residues(cover_runs),
            "kvco": worst_residues([minus, plus]),
            "pushing": (stepped.residue_mhz, stepped.rail_residue_mv),
        },
    )


# SIMULATION

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set numdgt=10
"""

DECK = """* cobring channel run {number}: code {code}, vc {vc} V, vdd {vdd} V, {kind}
.include {header}
.include {netlist}
.include {cells}/cobring_lo.spice

* SUPPLY AND INPUTS
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vref_source vref_source 0 0.9
rref vref_source vref 1k
vvc vc_source 0 {vc}
rvc vc_source vc 1k
cvc vc 0 20p
ven en_source 0 {vdd}
ren en_source en 100
{bands}

* DUT AND MIXER LOAD
xdut vdd 0 en vref vc band3 band2 band1 band0 lo_p lo_n cobring_lo
vmix mix_source 0 0.6
rmix mix_source mix 50
xload_p1 mix lo_p mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_p2 mix lo_p mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_n1 mix lo_n mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_n2 mix lo_n mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* START STATE
* The operating point holds the ring's nodes and draws another current, so the pass gate, the
* rail, the tuning node and the buffer gates start where the settling passes put them.
* The divider's tap is left to the operating point: its units' mismatch moves it off rail / 1.5,
* and the feed-forward capacitor then takes tens of ns to let a forced start go.
.param vsg_ic={vsg} vcg_ic={vcg} ga_ic={ga} gb_ic={gb} rail_ic={rail}
.ic v(xdut.xldo.gate)={{{vdd} - vsg_ic}} v(xdut.vrail)={{rail_ic}} v(xdut.run)={vdd}
+ v(xdut.xcore.a1)=0 v(xdut.xcore.b1)={{rail_ic}} v(xdut.xcore.a2)={{rail_ic}} v(xdut.xcore.b2)=0
+ v(xdut.a3)=0.2 v(xdut.b3)=1.1
+ v(xdut.xcore.vcg)={{vcg_ic}} v(xdut.xbuf.ga)={{ga_ic}} v(xdut.xbuf.gb)={{gb_ic}}

.save v(lo_p) v(lo_n) v(xdut.vrail) v(xdut.a3) v(xdut.xldo.gate) v(xdut.xcore.vcg) v(xdut.xbuf.ga) v(xdut.xbuf.gb)

.control
setplot const
let vdd_before = {vdd}
let vdd_after = {vdd_after}
let measure = {measure}
let vsg = {vsg}
let vcg = {vcg}
let ga = {ga}
let gb = {gb}
let rail = {rail}
let long_stop = {long_stop}
let pass_max = {pass_max}
let pass_step = {pass_step}
let pass_stop = {pass_stop}
let step = {step}
let skip = {skip}
let periods = {periods}
let extend_max = {extend_max}
let freq_limit = {freq_limit}
let push_limit = {push_limit}
let rail_limit = {rail_limit}
{control}
.endc
.end
"""

# The passes hold the rail at its start with a secant on the pass gate's Vsg, and the tuning node
# and the buffer gates get a secant on their own drift. The first run of a bench follows its
# passes with one long coarse pass, which lets the regulator find its own rail, because its
# offset puts the rail a few mV from 1.35 V and the loop needs tens of ns to get there.
CONTROL = """
let mid = 0.675
let rail_tolerance = 0.3m
let drift_tolerance = 0.05m  $ V/ns of the tuning node
let buffer_tolerance = 1m    $ V/ns of the buffer gates
let simulations = 0
let f_coarse = -1
let passes = 0
let converged = 0
let error_a = 0
let vsg_a = 0
let drift_a = 0
let vcg_a = 0
let drift_ga_a = 0
let ga_a = 0
let drift_gb_a = 0
let gb_a = 0
let t1 = -1
let t2 = -1
let tb = -1
let tc = -1
let half = 0
let edge_b = 0
let edge_c = 0
let r1 = 0
let r2 = 0
let g1 = 0
let g2 = 0
let c1 = 0
let c2 = 0
let a1 = 0
let a2 = 0
let b1 = 0
let b2 = 0
let span = 1
let dev = 0
let drift = 0
let drift_ga = 0
let drift_gb = 0
let vsg_b = 0
let vcg_b = 0
let ga_b = 0
let gb_b = 0
let late = 0
let round = 0
let rounds = 1
let th = vdd_before / 2
let periods_run = 0
let stop_at = 0
let tmax = 0
let extended = 0
let settled = 0
let first = 0
let middle = 0
let ta = -1
let f1 = -1
let f2 = -1
let freq_residue = 0
let rail_residue = 0
let swing_p = 0
let swing_n = 0
let high_p = 0
let low_p = 0
let high_n = 0
let low_n = 0
let f_before = -1
let before_residue = 0
let before_rail_residue = 0
let before_rail = 0
let f_after = -1
let after_residue = 0
let after_rail_residue = 0
let after_rail = 0
let w1 = -1
let w2 = -1
let agree = 0
let needed = 1
let last_freq_residue = 0
let last_rail_residue = 0
let limit = freq_limit
let stage = 0
let stages = 1
let t_step = 0

* SETTLING PASSES
if long_stop > 0
  let rounds = 2
end
while round < rounds
let passes = 0
let converged = 0
while passes < pass_max
  alterparam vsg_ic = $&vsg
  alterparam vcg_ic = $&vcg
  alterparam ga_ic = $&ga
  alterparam gb_ic = $&gb
  alterparam rail_ic = $&rail
  reset
  tran $&pass_step $&pass_stop 0 $&pass_step
  let simulations = simulations + 1
  let passes = passes + 1

  * whole ring periods from 2 ns on, in two equal windows
  let t1 = -1
  let t2 = -1
  let tb = -1
  let tc = -1
  meas tran t1 when v(xdut.a3)=$&mid rise=1 td=2n > /dev/null
  meas tran t2 when v(xdut.a3)=$&mid rise=2 td=2n > /dev/null
  if t1 < 0 | t2 <= t1
    echo "channel: the ring does not run"
    echo "result running = 0"
    quit 0
  end
  let half = floor((pass_stop - t1 - 0.2n) / (2 * (t2 - t1)))
  if half < 1
    echo "channel: the ring runs too slowly for a settling pass"
    echo "result running = 0"
    quit 0
  end
  let edge_b = half + 1
  let edge_c = 2 * half + 1
  meas tran tb when v(xdut.a3)=$&mid rise=$&edge_b td=2n > /dev/null
  meas tran tc when v(xdut.a3)=$&mid rise=$&edge_c td=2n > /dev/null

  * A ring that slows within the pass gets shorter windows, down to one period each.
  while tc <= tb & half > 1
    let half = half - 1
    let edge_b = half + 1
    let edge_c = 2 * half + 1
    let tb = -1
    let tc = -1
    meas tran tb when v(xdut.a3)=$&mid rise=$&edge_b td=2n > /dev/null
    meas tran tc when v(xdut.a3)=$&mid rise=$&edge_c td=2n > /dev/null
  end
  let f_coarse = 1e-6 * 2 * half / (tc - t1)

  * A ring slowed by a sagging rail still gives the means for the next start, over two
  * halves of the pass that are not whole periods. Such a pass never counts as settled.
  let slowed = 0
  if tb <= t1 | tc <= tb
    let slowed = 1
    let tb = (t1 + pass_stop) / 2
    let tc = pass_stop - 0.1n
    let f_coarse = 1e-6 / (t2 - t1)
    echo "channel: the ring slowed within pass $&passes"
  end
  let r1 = -1k
  let g1 = -1k
  let g2 = -1k
  let c1 = -1k
  let c2 = -1k
  let a1 = -1k
  let a2 = -1k
  let b1 = -1k
  let b2 = -1k
  meas tran r1 avg v(xdut.vrail) from=$&t1 to=$&tc > /dev/null
  meas tran g1 avg v(xdut.xldo.gate) from=$&t1 to=$&tb > /dev/null
  meas tran g2 avg v(xdut.xldo.gate) from=$&tb to=$&tc > /dev/null
  meas tran c1 avg v(xdut.xcore.vcg) from=$&t1 to=$&tb > /dev/null
  meas tran c2 avg v(xdut.xcore.vcg) from=$&tb to=$&tc > /dev/null
  meas tran a1 avg v(xdut.xbuf.ga) from=$&t1 to=$&tb > /dev/null
  meas tran a2 avg v(xdut.xbuf.ga) from=$&tb to=$&tc > /dev/null
  meas tran b1 avg v(xdut.xbuf.gb) from=$&t1 to=$&tb > /dev/null
  meas tran b2 avg v(xdut.xbuf.gb) from=$&tb to=$&tc > /dev/null
  if r1 < -1 | g1 < -1 | g2 < -1 | c1 < -1 | c2 < -1 | a1 < -1 | a2 < -1 | b1 < -1 | b2 < -1
    echo "channel: a settling pass lost a measure"
    quit 1
  end
  let span = 1e9 * (tc - t1) / 2
  let dev = r1 - rail
  let drift = (c2 - c1) / span
  let drift_ga = (a2 - a1) / span
  let drift_gb = (b2 - b1) / span
  echo "channel: pass $&passes vsg $&vsg rail $&rail vcg $&vcg ga $&ga gb $&gb: rail error $&dev V, drift of vcg $&drift, ga $&drift_ga, gb $&drift_gb V/ns, $&f_coarse MHz"
  if slowed = 0 & abs(dev) < rail_tolerance & abs(drift) < drift_tolerance & abs(drift_ga) < buffer_tolerance & abs(drift_gb) < buffer_tolerance
    let converged = 1
    break
  end
  if passes >= pass_max
    break
  end

  * next start
  let vsg_b = vsg
  let vcg_b = vcg
  let ga_b = ga
  let gb_b = gb
  if passes = 1
    let vsg = vsg - dev
    let vcg = vcg + 20 * drift
    let ga = ga + 4 * drift_ga
    let gb = gb + 4 * drift_gb
  else
    if abs(dev - error_a) > 1u
      let vsg = vsg_b - dev * (vsg_b - vsg_a) / (dev - error_a)
    end
    if abs(drift - drift_a) > 0.1u
      let vcg = vcg_b - drift * (vcg_b - vcg_a) / (drift - drift_a)
    end
    * a buffer gate's drift over a pass is not always monotonic in its start, and a secant
    * slope of the wrong sign steps back and forth, so such a step follows the drift instead
    let ga = ga_b + 4 * drift_ga
    if abs(drift_ga - drift_ga_a) > 1u & abs(ga_b - ga_a) > 1u
      if (drift_ga - drift_ga_a) / (ga_b - ga_a) < 0
        let ga = ga_b - drift_ga * (ga_b - ga_a) / (drift_ga - drift_ga_a)
      end
    end
    let gb = gb_b + 4 * drift_gb
    if abs(drift_gb - drift_gb_a) > 1u & abs(gb_b - gb_a) > 1u
      if (drift_gb - drift_gb_a) / (gb_b - gb_a) < 0
        let gb = gb_b - drift_gb * (gb_b - gb_a) / (drift_gb - drift_gb_a)
      end
    end
  end
  let vsg_a = vsg_b
  let error_a = dev
  let vcg_a = vcg_b
  let drift_a = drift
  let ga_a = ga_b
  let gb_a = gb_b
  let drift_ga_a = drift_ga
  let drift_gb_a = drift_gb

  * a secant across two nearly equal drifts can throw a node far off, so no node moves more than 0.1 V
  if abs(vcg - vcg_b) > 0.1
    let vcg = vcg_b + 0.1 * (vcg - vcg_b) / abs(vcg - vcg_b)
  end
  if abs(ga - ga_b) > 0.1
    let ga = ga_b + 0.1 * (ga - ga_b) / abs(ga - ga_b)
  end
  if abs(gb - gb_b) > 0.1
    let gb = gb_b + 0.1 * (gb - gb_b) / abs(gb - gb_b)
  end
  if ga < 0
    let ga = 0
  end
  if ga > vdd_before
    let ga = vdd_before
  end
  if gb < 0
    let gb = 0
  end
  if gb > vdd_before
    let gb = vdd_before
  end
  if vsg < 0.2
    let vsg = 0.2
  end
  if vsg > 1.2
    let vsg = 1.2
  end
  if vcg < 0
    let vcg = 0
  end
  if vcg > 1.2
    let vcg = 1.2
  end
end
* long pass, then the passes again at its rail
if round = 0 & rounds = 2
  alterparam vsg_ic = $&vsg
  alterparam vcg_ic = $&vcg
  alterparam ga_ic = $&ga
  alterparam gb_ic = $&gb
  alterparam rail_ic = $&rail
  reset
  tran $&pass_step $&long_stop 0 $&pass_step
  let simulations = simulations + 1
  let late = long_stop - 2n
  let r2 = -1
  let g2 = -1
  let c2 = -1
  let a2 = -1
  let b2 = -1
  meas tran r2 avg v(xdut.vrail) from=$&late to=$&long_stop > /dev/null
  meas tran g2 avg v(xdut.xldo.gate) from=$&late to=$&long_stop > /dev/null
  meas tran c2 avg v(xdut.xcore.vcg) from=$&late to=$&long_stop > /dev/null
  meas tran a2 avg v(xdut.xbuf.ga) from=$&late to=$&long_stop > /dev/null
  meas tran b2 avg v(xdut.xbuf.gb) from=$&late to=$&long_stop > /dev/null
  if r2 < 0 | g2 < 0 | c2 < 0 | a2 < 0 | b2 < 0
    echo "channel: the long pass lost a measure"
    quit 1
  end
  let r1 = -1
  let late = long_stop - 6n
  let tc = long_stop - 4n
  meas tran r1 avg v(xdut.vrail) from=$&late to=$&tc > /dev/null
  let dev = 1e3 * (r2 - r1)
  echo "channel: long pass ends with rail $&r2 V, moving $&dev mV in 4 ns"
  let vsg = vdd_before - g2
  let rail = r2
end
let round = round + 1
end
echo "result running = 1"
echo "result f_coarse = $&f_coarse"
echo "result converged = $&converged"
echo "result passes = $&passes"

* MEASURED RUN
* Two windows of rising edges of lo_p after the skip, extended one window at a time while
* frequency or rail still moves between them. A pushing run then steps the supply, and steps it
* back, and does the same after each step. The mean of the first and last frequency cancels a
* slow drift that the windows cannot see. The regulator rings after each step, and two windows
* can agree at a turn of that ringing, so a pushing run needs two agreeing checks in a row.
if vdd_after > 0
  let stages = 3
  let limit = push_limit
  let needed = 2
end
if measure = 1
  alterparam vsg_ic = $&vsg
  alterparam vcg_ic = $&vcg
  alterparam ga_ic = $&ga
  alterparam gb_ic = $&gb
  alterparam rail_ic = $&rail
  reset
  let periods_run = skip + 2 * periods
  let stop_at = (periods_run + 2) / (f_coarse * 1e6) + 2n
  let tmax = stages * (skip + (2 + extend_max) * periods + 4) / (f_coarse * 1e6) + 4n
  stop when time > $&stop_at
  tran $&step $&tmax 0 $&step
  let simulations = simulations + 1
  while stage < stages
    let extended = 0
    let settled = 0
    let agree = 0
    let last_freq_residue = 0
    let last_rail_residue = 0
    while extended <= extend_max
      let first = periods_run - 2 * periods
      let middle = periods_run - periods
      let ta = -1
      let tb = -1
      let tc = -1
      meas tran ta when v(lo_p)=$&th rise=$&first td=$&t_step > /dev/null
      meas tran tb when v(lo_p)=$&th rise=$&middle td=$&t_step > /dev/null
      meas tran tc when v(lo_p)=$&th rise=$&periods_run td=$&t_step > /dev/null
      let w1 = -1
      let w2 = -1
      if ta > t_step & tb > ta & tc > tb
        * meas keeps about six digits, which is 0.1 ps at 100 ns, so the windows are measured as
        * durations and not as differences of edge times
        meas tran w1 trig v(lo_p) val=$&th rise=$&first td=$&t_step targ v(lo_p) val=$&th rise=$&middle td=$&t_step > /dev/null
        meas tran w2 trig v(lo_p) val=$&th rise=$&middle td=$&t_step targ v(lo_p) val=$&th rise=$&periods_run td=$&t_step > /dev/null
      end
      if ta > t_step & tb > ta & tc > tb & w1 > 0 & w2 > 0
        let f1 = 1e-6 * periods / w1
        let f2 = 1e-6 * periods / w2
        let r1 = -1
        let r2 = -1
        meas tran r1 avg v(xdut.vrail) from=$&ta to=$&tb > /dev/null
        meas tran r2 avg v(xdut.vrail) from=$&tb to=$&tc > /dev/null
        if r1 < 0 | r2 < 0
          echo "channel: lost the rail in the measured windows"
          quit 1
        end
        let freq_residue = f2 - f1
        let rail_residue = 1e3 * (r2 - r1)
        if abs(freq_residue) <= limit & abs(rail_residue) <= rail_limit
          let agree = agree + 1
          if agree >= needed
            if abs(last_freq_residue) > abs(freq_residue)
              let freq_residue = last_freq_residue
            end
            if abs(last_rail_residue) > abs(rail_residue)
              let rail_residue = last_rail_residue
            end
            let settled = 1
            break
          end
          let last_freq_residue = freq_residue
          let last_rail_residue = rail_residue
        else
          let agree = 0
          let last_freq_residue = 0
          let last_rail_residue = 0
        end
        echo "channel: not settled after $&periods_run periods (frequency $&freq_residue MHz, rail $&rail_residue mV)"
      else
        echo "channel: lo_p has fewer than $&periods_run rising edges"
      end
      let extended = extended + 1
      if extended > extend_max
        break
      end
      let periods_run = periods_run + periods
      let stop_at = stop_at + periods * 1e-6 / f_coarse
      delete all
      stop when time > $&stop_at
      resume
    end
    if stage = 0 & stages = 3
      let f_before = f2
      let before_residue = freq_residue
      let before_rail_residue = rail_residue
      let before_rail = r2
    end
    if stage = 1
      let f_after = f2
      let after_residue = freq_residue
      let after_rail_residue = rail_residue
      let after_rail = r2
    end
    if settled = 1 & stage < stages - 1
      * the supply steps after the settled windows, and the logic inputs follow it
      let t_step = tc
      if stage = 0
{step_alters}        let th = vdd_after / 2
      else
{back_alters}        let th = vdd_before / 2
      end
      let periods_run = skip + 2 * periods
      let stop_at = tc + (periods_run + 2) / (f_coarse * 1e6)
      delete all
      stop when time > $&stop_at
      resume
    end
    if settled = 0
      let stage = stages
    end
    let stage = stage + 1
  end
  delete all

  * swing over the last window
  let high_p = -1k
  let low_p = -1k
  let high_n = -1k
  let low_n = -1k
  meas tran high_p max v(lo_p) from=$&tb to=$&tc > /dev/null
  meas tran low_p min v(lo_p) from=$&tb to=$&tc > /dev/null
  meas tran high_n max v(lo_n) from=$&tb to=$&tc > /dev/null
  meas tran low_n min v(lo_n) from=$&tb to=$&tc > /dev/null
  if high_p < -1 | low_p < -1 | high_n < -1 | low_n < -1
    echo "channel: lost the swing of lo_p or lo_n"
    quit 1
  end
  let swing_p = high_p - low_p
  let swing_n = high_n - low_n
  echo "result settled = $&settled"
  echo "result freq_mhz = $&f2"
  echo "result freq_residue_mhz = $&freq_residue"
  echo "result rail_residue_mv = $&rail_residue"
  echo "result swing_p_v = $&swing_p"
  echo "result swing_n_v = $&swing_n"
  echo "result periods_run = $&periods_run"
  if stages = 3
    echo "result before_mhz = $&f_before"
    echo "result before_residue_mhz = $&before_residue"
    echo "result before_rail_residue_mv = $&before_rail_residue"
    echo "result before_rail_v = $&before_rail"
    echo "result after_mhz = $&f_after"
    echo "result after_residue_mhz = $&after_residue"
    echo "result after_rail_residue_mv = $&after_rail_residue"
    echo "result after_rail_v = $&after_rail"
  end
end

* STATE FOR THE NEXT RUN
* A settled run at one supply hands on its last window's rail and gate. The other nodes keep
* their starts from the passes, because the ring's first edges kick them away from their means.
if measure = 1 & settled = 1 & stages = 1
  let g2 = -1
  meas tran g2 avg v(xdut.xldo.gate) from=$&tb to=$&tc > /dev/null
  if g2 > 0
    let vsg = vdd_before - g2
    let rail = r2
  end
end
echo "result vsg = $&vsg"
echo "result vcg = $&vcg"
echo "result ga = $&ga"
echo "result gb = $&gb"
echo "result rail = $&rail"
echo "result simulations = $&simulations"
"""


@dataclasses.dataclass
class State:
    """Where the next run starts: pass-gate Vsg, tuning node, buffer gates and rail."""
    vsg: float = 0.6
    vcg: float = 0.21
    ga: float = 0.6
    gb: float = 1.17
    rail: float = RAIL_V
    vc: float = VC_SEARCH


@dataclasses.dataclass
class Timing:
    pass_max: int = 8
    pass_step_s: float = 4e-12
    pass_stop_s: float = 6.5e-9
    steps_per_period: int = 100
    skip: int = 16
    periods: int = 12
    push_periods: int = 32
    extend_max: int = 8
    push_extend_max: int = 16
    long_stop_s: float = 40e-9


class Simulator:
    def __init__(self, directory, header, netlist, cells, ngspice, timing, log):
        self.directory = directory
        self.header = header
        self.netlist = netlist
        self.cells = cells
        self.ngspice = ngspice
        self.timing = timing
        self.log = log
        self.state = State()
        self.runs = 0
        self.simulations = 0
        self.cpu_s = 0.0
        self.last_freq_mhz = TARGET_MHZ
        self.long_first = True
        (directory / ".spiceinit").write_text(SPICEINIT)

    def deck(self, number, code, vc, vdd, kind, vdd_after=0.0):
        timing = self.timing
        state = self.state
        vcg = max(state.vcg + DIVIDER * (vc - state.vc), 0.0)
        bands = "\n".join(
            f"vband{bit}_source band{bit}_source 0 {vdd * ((code >> bit) & 1):.4g}\n"
            f"rband{bit} band{bit}_source band{bit} 100"
            for bit in reversed(range(CODE_BITS)))
        alters = "".join(f"        alter ven dc = {vdd_after:.4g}\n" if bit < 0 else
                         f"        alter vband{bit}_source dc = {vdd_after:.4g}\n"
                         for bit in [-1] + [bit for bit in range(CODE_BITS) if (code >> bit) & 1])
        alters = f"        alter vsupply dc = {vdd_after:.4g}\n" + alters
        back = alters.replace(f"dc = {vdd_after:.4g}", f"dc = {vdd:.4g}")
        periods = timing.push_periods if vdd_after else timing.periods
        return DECK.format(
            number=number, code=code, vc=f"{vc:.4f}", vdd=f"{vdd:.4g}", kind=kind, header=self.header,
            netlist=self.netlist, cells=self.cells, bands=bands, vdd_after=f"{vdd_after:.4g}",
            measure=0 if kind == "coarse" else 1, vsg=f"{state.vsg:.6f}", vcg=f"{vcg:.6f}", ga=f"{state.ga:.6f}",
            gb=f"{state.gb:.6f}", rail=f"{state.rail:.6f}", long_stop=f"{timing.long_stop_s if self.long_first else 0:.4g}", pass_max=timing.pass_max,
            pass_step=f"{timing.pass_step_s:.4g}", pass_stop=f"{timing.pass_stop_s:.4g}",
            step=f"{1e-6 / self.last_freq_mhz / timing.steps_per_period:.4g}", skip=timing.skip, periods=periods,
            extend_max=timing.push_extend_max if vdd_after else timing.extend_max,
            freq_limit=f"{FREQ_SETTLE_MHZ:g}", push_limit=f"{PUSH_SETTLE_MHZ:g}", rail_limit=f"{RAIL_SETTLE_MV:g}",
            control=CONTROL.format(step_alters=alters, back_alters=back))

    def run_once(self, code, vc, vdd, kind, vdd_after=0.0):
        self.runs += 1
        number = self.runs
        deck = self.directory / f"channel_{number:02d}.sp"
        log = self.directory / f"channel_{number:02d}.log"
        deck.write_text(self.deck(number, code, vc, vdd, kind, vdd_after))

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            with open(log, "w") as output:
                completed = subprocess.run(shlex.split(self.ngspice) + ["-b", deck.name], cwd=self.directory,
                                           stdout=output, stderr=subprocess.STDOUT, timeout=RUN_TIMEOUT_S)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise ChannelError(f"run {number}: {error}") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        self.cpu_s += cpu

        text = log.read_text(errors="replace")
        if completed.returncode != 0:
            raise ChannelError(f"run {number}: ngspice exit status {completed.returncode}")
        check_log(text)
        values = parse_results(text)
        (running,) = require(values, ["running"])
        if running != 1:
            raise NoOscillation(f"run {number}: the ring does not run at code {code}, vc {vc:.4f} V, vdd {vdd:.3f} V")
        vsg, vcg, ga, gb, rail, simulations = require(values, ["vsg", "vcg", "ga", "gb", "rail", "simulations"])
        self.state = State(vsg, vcg, ga, gb, rail, vc)
        self.long_first = False
        self.simulations += int(simulations)
        return number, values, cpu

    def coarse(self, code, vc, vdd):
        number, values, cpu = self.run_once(code, vc, vdd, "coarse")
        freq, passes, converged = require(values, ["f_coarse", "passes", "converged"])
        self.last_freq_mhz = freq
        self.log(f"run {number:2d} code {code:2d} vc {vc:.4f} vdd {vdd:.3f} coarse f {freq:9.2f} MHz "
                 f"passes {passes:.0f} converged {converged:.0f} cpu {cpu:6.1f} s")
        return Measurement(freq)

    def measured(self, number, values, limit_mhz):
        freq, freq_residue, rail_residue, swing_p, swing_n, settled = require(
            values, ["freq_mhz", "freq_residue_mhz", "rail_residue_mv", "swing_p_v", "swing_n_v", "settled"])
        try:
            check_settled(freq_residue, rail_residue, limit_mhz)
        except ChannelError as error:
            raise NotSettled(f"run {number}: {error}", freq, freq_residue, rail_residue) from None
        if settled != 1:
            raise ChannelError(f"run {number}: the deck reports an unsettled run")
        return Measurement(freq, swing_p, swing_n, freq_residue, rail_residue)

    def settled(self, code, vc, vdd):
        number, values, cpu = self.run_once(code, vc, vdd, "settled")
        try:
            result = self.measured(number, values, FREQ_SETTLE_MHZ)
        finally:
            self.log(f"run {number:2d} code {code:2d} vc {vc:.4f} vdd {vdd:.3f} settled "
                     f"f {values.get('freq_mhz', -1):9.2f} MHz residues {values.get('freq_residue_mhz', 0):+.3f} MHz "
                     f"{values.get('rail_residue_mv', 0):+.3f} mV periods {values.get('periods_run', 0):.0f} "
                     f"swing {values.get('swing_p_v', 0):.3f} {values.get('swing_n_v', 0):.3f} V cpu {cpu:6.1f} s")
        self.last_freq_mhz = result.freq_mhz
        return result

    def push(self, code, vc, vdd_before, vdd_after):
        number, values, cpu = self.run_once(code, vc, vdd_before, "pushing", vdd_after)
        self.log(f"run {number:2d} code {code:2d} vc {vc:.4f} vdd {vdd_before:.3f} to {vdd_after:.3f} and back "
                 f"f {values.get('before_mhz', -1):9.3f} {values.get('after_mhz', -1):9.3f} "
                 f"{values.get('freq_mhz', -1):9.3f} MHz residues {values.get('before_residue_mhz', 0):+.4f} "
                 f"{values.get('after_residue_mhz', 0):+.4f} {values.get('freq_residue_mhz', 0):+.4f} MHz "
                 f"rail {values.get('before_rail_v', 0):.5f} {values.get('after_rail_v', 0):.5f} V "
                 f"periods {values.get('periods_run', 0):.0f} cpu {cpu:6.1f} s")
        try:
            return push_result(values, vdd_before, vdd_after)
        except NotSettled as error:
            raise NotSettled(f"run {number}: {error}", error.freq_mhz, error.freq_residue_mhz,
                             error.rail_residue_mv) from None


def coverage_figures(coverage):
    cover_code, margin = cover_margin(coverage)
    lines = [("cover_margin_mhz", f"{margin:.1f}"), ("cover_code", f"{cover_code}")]
    for code, (f_low, f_high) in sorted(coverage.items()):
        lines.append((f"code{code}_f_vc_min_mhz", f"{f_low:.1f}"))
        lines.append((f"code{code}_f_vc_max_mhz", f"{f_high:.1f}"))
    return lines


def residue_figures(residues):
    lines = []
    for figure, (freq, rail) in residues.items():
        lines.append((f"{figure}_freq_residue_mhz", f"{freq:.4f}"))
        lines.append((f"{figure}_rail_residue_mv", f"{rail:.4f}"))
    return lines


def figures(result):
    return [
        ("code", f"{result.code}"),
        ("vc_v", f"{result.vc_v:.4f}"),
        ("freq_mhz", f"{result.freq_mhz:.2f}"),
        ("kvco_mhz_per_v", f"{result.kvco_mhz_per_v:.1f}"),
        ("pushing_mhz_per_v", f"{result.pushing_mhz_per_v:.2f}"),
        ("swing_pct", f"{result.swing_pct:.2f}"),
    ] + coverage_figures(result.coverage) + residue_figures(result.residues)


def report(lines):
    return "".join(f"{name} = {value}\n" for name, value in lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Band code, control voltage, gain, pushing and coverage at 2440 MHz.")
    parser.add_argument("--cells", default="cells", help="folder with cobring_lo.spice")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--pass-max", type=int, default=Timing.pass_max, help="settling passes before a run")
    parser.add_argument("--measure-periods", type=int, default=Timing.periods, help="periods in each window")
    parser.add_argument("--steps-per-period", type=int, default=Timing.steps_per_period)
    options = parser.parse_args(argv)

    try:
        directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    except (KeyError, ValueError) as error:
        print(f"channel: signoff environment incomplete ({error})", file=sys.stderr)
        return 2
    cells = (ROOT / options.cells).resolve()
    for path in (header, netlist, cells / "cobring_lo.spice"):
        if not path.is_file():
            print(f"channel: missing {path}", file=sys.stderr)
            return 2
    timing = Timing(pass_max=options.pass_max, periods=options.measure_periods,
                    steps_per_period=options.steps_per_period)

    log_path = directory / "channel.log"
    with open(log_path, "w") as log_file:
        def log(line):
            log_file.write(line + "\n")
            log_file.flush()

        log(f"corner {corner} vdd {vdd} target {TARGET_MHZ} MHz cells {cells}")
        simulator = Simulator(directory, header, netlist, cells, options.ngspice, timing, log)
        failure = None
        stopped = False
        try:
            lines = figures(tune(simulator.coarse, vdd, settled=simulator.settled, push=simulator.push))
        except OutOfReach as error:
            # a measured failure: the coverage figure fails its row, and the rows that need the
            # LO at 2440 MHz get no figure at this corner
            lines = coverage_figures(error.coverage)
            failure = str(error)
            stopped = True
        except NoOscillation as error:
            # a measured failure: the swing figure fails its row, and the run itself is sound
            lines = [("swing_pct", "0.00")]
            failure = str(error)
            stopped = True
        except NotSettled as error:
            lines = [("unsettled_freq_mhz", f"{error.freq_mhz:.3f}"),
                     ("unsettled_freq_residue_mhz", f"{error.freq_residue_mhz:.4f}"),
                     ("unsettled_rail_residue_mv", f"{error.rail_residue_mv:.4f}")]
            failure = str(error)
        except TuningError as error:
            log(f"failed: {error}")
            print(f"channel: {error}", file=sys.stderr)
            return 1
        lines += [("simulations", f"{simulator.simulations}"), ("runs", f"{simulator.runs}"),
                  ("cpu_s", f"{simulator.cpu_s:.0f}")]
        text = report(lines)
        log(text.rstrip())
        if failure:
            log(f"failed: {failure}")

    sys.stdout.write(text)
    if failure:
        print(f"channel: {failure}", file=sys.stderr)
        return 0 if stopped else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
