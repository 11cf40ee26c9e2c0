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

TARGET_MHZ = 2440.0
CHANNEL_LOW_MHZ = 2400.0
CHANNEL_HIGH_MHZ = 2480.0
VC_MIN = 0.1
VC_SEARCH = 0.35  # the tuning curves flatten above about 0.7 V, so this sits near mid-band in frequency
VC_MAX = 1.2
VC_STEP = 0.025  # half of the Kvco difference
SUPPLY_MIN = 1.62
SUPPLY_MAX = 1.98
SUPPLY_STEP = 0.05
CODE_BITS = 4
CODE_MAX = 2 ** CODE_BITS - 1
VC_TOLERANCE_MHZ = 2.0
VC_RUNS = 4
RAIL_V = 1.35
RUN_TIMEOUT_S = 900

ROOT = pathlib.Path(__file__).resolve().parent.parent


class ChannelError(Exception):
    pass


class OutOfReach(ChannelError):
    """No code near the searched one tunes to the target; the coverage figures are still formed."""

    def __init__(self, message, coverage):
        super().__init__(message)
        self.coverage = coverage


@dataclasses.dataclass
class Measurement:
    freq_mhz: float
    swing_p_v: float
    swing_n_v: float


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


# WAVEFORM MEASUREMENTS

def rising_crossings(times, values, threshold):
    crossings = []
    for k in range(1, len(times)):
        v0, v1 = values[k - 1], values[k]
        if v0 < threshold <= v1:
            t0, t1 = times[k - 1], times[k]
            crossings.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return crossings


def measure_window(times, values, threshold, start, periods):
    """First `periods` whole periods after `start`, from rising crossings."""
    crossings = [t for t in rising_crossings(times, values, threshold) if t >= start]
    if len(crossings) < periods + 1:
        raise ChannelError(f"{len(crossings)} rising crossings after {start:.4g} s, {periods + 1} needed")
    first, last = crossings[0], crossings[periods]
    return periods / (last - first), first, last


def peak_to_peak(times, values, start, stop):
    window = [v for t, v in zip(times, values) if start <= t <= stop]
    if not window:
        raise ChannelError("no samples in the swing window")
    return max(window) - min(window)


def parse_wrdata(text, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise ChannelError("empty waveform file")
    header = [name.lower() for name in lines[0]]
    wanted = ["time"] + [name.lower() for name in names]
    if header != wanted:
        raise ChannelError(f"waveform columns {header}, expected {wanted}")
    columns = [[] for _ in wanted]
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(wanted):
            raise ChannelError(f"waveform line {number} has {len(row)} fields")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise ChannelError(f"waveform line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise ChannelError(f"waveform line {number} is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 3:
        raise ChannelError("waveform has too few samples")
    if any(b <= a for a, b in zip(columns[0], columns[0][1:])):
        raise ChannelError("waveform time is not increasing")
    return dict(zip(wanted, columns))


LOG_ERROR = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted", re.I)


def check_log(text):
    for line in text.splitlines():
        if LOG_ERROR.search(line):
            raise ChannelError(f"ngspice reported: {line.strip()}")


def measure_waveform(text, vdd, start, periods):
    waves = parse_wrdata(text, ["v(lo_p)", "v(lo_n)"])
    times = waves["time"]
    freq_hz, first, last = measure_window(times, waves["v(lo_p)"], vdd / 2, start, periods)
    return Measurement(
        freq_mhz=freq_hz / 1e6,
        swing_p_v=peak_to_peak(times, waves["v(lo_p)"], first, last),
        swing_n_v=peak_to_peak(times, waves["v(lo_n)"], first, last),
    )


# TUNING ARITHMETIC

def search_step(code, bit, freq_mhz, target_mhz=TARGET_MHZ):
    """Keep the trial bit while the frequency is at or above the target, because a higher code is slower."""
    trial = code | (1 << bit)
    return trial if freq_mhz >= target_mhz else code


def nearer_code(code, freq_mhz, other_code, other_freq_mhz, target_mhz=TARGET_MHZ):
    if abs(other_freq_mhz - target_mhz) < abs(freq_mhz - target_mhz):
        return other_code
    return code


def secant_step(vc_low, f_low, vc_high, f_high, target_mhz=TARGET_MHZ):
    if f_high == f_low:
        return (vc_low + vc_high) / 2
    return vc_low + (target_mhz - f_low) * (vc_high - vc_low) / (f_high - f_low)


def kvco(f_minus_mhz, f_plus_mhz, step_v=VC_STEP):
    return (f_plus_mhz - f_minus_mhz) / (2 * step_v)


def push_supplies(vdd):
    """Supplies for pushing, stepped inward at the ends so both stay within the specified range."""
    if not SUPPLY_MIN - 1e-6 <= vdd <= SUPPLY_MAX + 1e-6:
        raise ChannelError(f"supply {vdd} V is outside {SUPPLY_MIN} to {SUPPLY_MAX} V")
    return max(round(vdd - SUPPLY_STEP, 4), SUPPLY_MIN), min(round(vdd + SUPPLY_STEP, 4), SUPPLY_MAX)


def pushing(f_low_mhz, f_high_mhz, vdd_low, vdd_high):
    return abs(f_high_mhz - f_low_mhz) / (vdd_high - vdd_low)


def code_margin(f_vc_min_mhz, f_vc_max_mhz):
    return min(f_vc_max_mhz - CHANNEL_HIGH_MHZ, CHANNEL_LOW_MHZ - f_vc_min_mhz)


def cover_margin(coverage):
    """Best code and its margin; coverage maps code to (f at VC_MIN, f at VC_MAX)."""
    if not coverage:
        raise ChannelError("no codes for the coverage margin")
    best = max(sorted(coverage), key=lambda code: code_margin(*coverage[code]))
    return best, code_margin(*coverage[best])


def swing_pct(swing_p_v, swing_n_v, vdd):
    return 100 * min(swing_p_v, swing_n_v) / vdd


# TUNING SEQUENCE

def band_search(measure, vdd, target_mhz=TARGET_MHZ):
    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        code = search_step(code, bit, measure(trial, VC_SEARCH, vdd).freq_mhz, target_mhz)

    # a plain search can stop one band short of the channel
    if code < CODE_MAX:
        code = nearer_code(code, measure(code, VC_SEARCH, vdd).freq_mhz,
                           code + 1, measure(code + 1, VC_SEARCH, vdd).freq_mhz, target_mhz)
    return code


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


def tune(simulate, vdd, target_mhz=TARGET_MHZ, settled=None):
    """The channel figures at one corner; simulate(code, vc, vdd) returns a Measurement.

    Pushing compares two supplies, so its runs go through `settled`, which must let the
    regulator reach its running point first. It defaults to `simulate`.
    """
    measure = Memo(simulate)
    measure_settled = Memo(settled or simulate)
    searched = band_search(measure, vdd, target_mhz)

    # coverage of the searched code and its neighbours
    coverage = {}
    for code in range(max(searched - 1, 0), min(searched + 1, CODE_MAX) + 1):
        coverage[code] = (measure(code, VC_MIN, vdd).freq_mhz, measure(code, VC_MAX, vdd).freq_mhz)
    cover_code, margin = cover_margin(coverage)

    # control voltage for the channel
    try:
        code = tuning_code(coverage, searched, target_mhz)
    except ChannelError as error:
        raise OutOfReach(f"{error}, best coverage margin {margin:.1f} MHz at code {cover_code}", coverage) from None
    vc = solve_vc(measure, code, vdd, measure.known(code, vdd), target_mhz)
    centre = measure(code, vc, vdd)

    # gain, pushing and swing at the channel
    gain = kvco(measure(code, vc - VC_STEP, vdd).freq_mhz, measure(code, vc + VC_STEP, vdd).freq_mhz)
    vdd_low, vdd_high = push_supplies(vdd)
    push = pushing(measure_settled(code, vc, vdd_low).freq_mhz, measure_settled(code, vc, vdd_high).freq_mhz,
                   vdd_low, vdd_high)

    return Result(
        code=code,
        vc_v=vc,
        freq_mhz=centre.freq_mhz,
        kvco_mhz_per_v=gain,
        pushing_mhz_per_v=push,
        swing_pct=swing_pct(centre.swing_p_v, centre.swing_n_v, vdd),
        cover_margin_mhz=margin,
        cover_code=cover_code,
        coverage=coverage,
    )


# SIMULATION

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set numdgt=10
"""

DECK = """* cobring channel run {number}: code {code}, vc {vc} V, vdd {vdd} V
.include {header}
.include {netlist}
.include {cells}/cobring_core.spice
.include {cells}/cobring_lo.spice

* SUPPLY AND INPUTS
.param supply={vdd}
vsupply vdd_source 0 {{supply}}
rsupply vdd_source vdd 0.5
vref_source vref_source 0 0.9
rref vref_source vref 1k
vvc vc_source 0 {vc}
rvc vc_source vc 1k
cvc vc 0 20p
* en and the band bits are static for the whole run
ven en_source 0 {{supply}}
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

* RUNNING STATE
* the sides start in antiphase, and the pass gate at the band plan's running Vsg for the corner
.include {points}
.param vsg_ic=0.572
.ic v(xdut.xldo.gate)={{supply - vsg_ic}} v(xdut.vrail)={rail} v(xdut.xldo.fb)=0.9 v(xdut.run)={{supply}}
+ v(xdut.xcore.a1)=0 v(xdut.xcore.b1)={rail} v(xdut.xcore.a2)={rail} v(xdut.xcore.b2)=0
+ v(xdut.a3)=0.2 v(xdut.b3)=1.1

.tran {step:.4g} {stop:.4g} 0 {step:.4g}
.save v(vsgs) v(lo_p) v(lo_n)
.control
op
let vsg = v(vsgs)
alterparam vsg_ic=$&vsg
reset
set wr_singlescale
set wr_vecnames
run
wrdata {data} v(lo_p) v(lo_n)
.endc
.end
"""


class Simulator:
    def __init__(self, directory, header, netlist, cells, points, ngspice, settle, push_settle, periods, steps, log):
        self.directory = directory
        self.header = header
        self.netlist = netlist
        self.cells = cells
        self.ngspice = ngspice
        self.points = points
        self.settle = settle
        self.push_settle = push_settle
        self.periods = periods
        self.steps = steps
        self.log = log
        self.runs = 0
        self.cpu_s = 0.0
        self.last_freq_mhz = TARGET_MHZ
        (directory / ".spiceinit").write_text(SPICEINIT)

    def deck(self, number, code, vc, vdd, period, settle):
        bands = "\n".join(
            f"vband{bit}_source band{bit}_source 0 {{supply*{(code >> bit) & 1}}}\n"
            f"rband{bit} band{bit}_source band{bit} 100"
            for bit in reversed(range(CODE_BITS)))
        return DECK.format(
            number=number, code=code, vc=vc, vdd=vdd, header=self.header, netlist=self.netlist,
            cells=self.cells, bands=bands, rail=RAIL_V, step=period / self.steps,
            stop=(settle + self.periods + 2) * period, data=f"channel_{number:02d}.txt", points=self.points)

    def run_once(self, code, vc, vdd, period, settle):
        self.runs += 1
        number = self.runs
        deck = self.directory / f"channel_{number:02d}.sp"
        log = self.directory / f"channel_{number:02d}.log"
        data = self.directory / f"channel_{number:02d}.txt"
        deck.write_text(self.deck(number, code, vc, vdd, period, settle))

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

        if completed.returncode != 0:
            raise ChannelError(f"run {number}: ngspice exit status {completed.returncode}")
        check_log(log.read_text(errors="replace"))
        if not data.exists():
            raise ChannelError(f"run {number}: no waveform file")
        return number, data.read_text(errors="replace"), cpu

    def settled(self, code, vc, vdd):
        return self(code, vc, vdd, settle=self.push_settle)

    def __call__(self, code, vc, vdd, settle=None):
        settle = settle or self.settle

        # size the run from the last frequency seen, and once more from this run's own if it fell short
        period = 1.2e-6 / self.last_freq_mhz
        for attempt in range(2):
            number, text, cpu = self.run_once(code, vc, vdd, period, settle)
            try:
                result = measure_waveform(text, vdd, settle * period, self.periods)
                break
            except ChannelError as error:
                waves = parse_wrdata(text, ["v(lo_p)", "v(lo_n)"])
                crossings = rising_crossings(waves["time"], waves["v(lo_p)"], vdd / 2)
                self.log(f"run {number:2d} code {code:2d} vc {vc:.4f} vdd {vdd:.3f} short: {error}")
                if attempt or len(crossings) < 3:
                    raise ChannelError(f"run {number}: {error}") from None
                period = 1.1 * (crossings[-1] - crossings[1]) / (len(crossings) - 2)
        self.last_freq_mhz = result.freq_mhz
        self.log(f"run {number:2d} code {code:2d} vc {vc:.4f} vdd {vdd:.3f} settle {settle:3d} "
                 f"f {result.freq_mhz:9.2f} MHz swing {result.swing_p_v:.3f} {result.swing_n_v:.3f} V "
                 f"cpu {cpu:6.1f} s")
        return result


def coverage_figures(coverage):
    cover_code, margin = cover_margin(coverage)
    lines = [("cover_margin_mhz", f"{margin:.1f}"), ("cover_code", f"{cover_code}")]
    for code, (f_low, f_high) in sorted(coverage.items()):
        lines.append((f"code{code}_f_vc_min_mhz", f"{f_low:.1f}"))
        lines.append((f"code{code}_f_vc_max_mhz", f"{f_high:.1f}"))
    return lines


def figures(result):
    return [
        ("code", f"{result.code}"),
        ("vc_v", f"{result.vc_v:.4f}"),
        ("freq_mhz", f"{result.freq_mhz:.2f}"),
        ("kvco_mhz_per_v", f"{result.kvco_mhz_per_v:.1f}"),
        ("pushing_mhz_per_v", f"{result.pushing_mhz_per_v:.2f}"),
        ("swing_pct", f"{result.swing_pct:.2f}"),
    ] + coverage_figures(result.coverage)


def report(lines):
    return "".join(f"{name} = {value}\n" for name, value in lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Band code, control voltage, gain, pushing and coverage at 2440 MHz.")
    parser.add_argument("--cells", default="cells", help="folder with cobring_core.spice and cobring_lo.spice")
    parser.add_argument("--points", default="benches/band_points.spice", help="band points and running Vsg by corner")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--settle-periods", type=int, default=60,
                        help="periods before a run measures, for vcg and the buffer bias to settle")
    parser.add_argument("--push-settle-periods", type=int, default=100,
                        help="periods before the pushing runs measure, so that the regulator has settled")
    parser.add_argument("--measure-periods", type=int, default=10)
    parser.add_argument("--steps-per-period", type=int, default=100)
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
    points = (ROOT / options.points).resolve()
    for path in (header, netlist, cells / "cobring_core.spice", cells / "cobring_lo.spice", points):
        if not path.is_file():
            print(f"channel: missing {path}", file=sys.stderr)
            return 2

    log_path = directory / "channel.log"
    with open(log_path, "w") as log_file:
        def log(line):
            log_file.write(line + "\n")
            log_file.flush()

        log(f"corner {corner} vdd {vdd} target {TARGET_MHZ} MHz cells {cells}")
        simulator = Simulator(directory, header, netlist, cells, points, options.ngspice, options.settle_periods,
                              options.push_settle_periods, options.measure_periods, options.steps_per_period, log)
        failure = None
        try:
            lines = figures(tune(simulator, vdd, settled=simulator.settled))
        except OutOfReach as error:
            # print the coverage figures, and still fail because the channel figures are missing
            lines = coverage_figures(error.coverage)
            failure = str(error)
        except ChannelError as error:
            log(f"failed: {error}")
            print(f"channel: {error}", file=sys.stderr)
            return 1
        lines += [("simulations", f"{simulator.runs}"), ("cpu_s", f"{simulator.cpu_s:.0f}")]
        text = report(lines)
        log(text.rstrip())
        if failure:
            log(f"failed: {failure}")

    sys.stdout.write(text)
    if failure:
        print(f"channel: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
