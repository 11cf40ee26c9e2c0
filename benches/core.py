#!/usr/bin/env python3
import argparse
import math
import os
import pathlib
import re
import shlex
import subprocess
import sys

from tuning import CODE_BITS, TARGET_MHZ, TuningError, band_search, cover_margin, neighbour_coverage

RAIL_V = 1.35
SETTLE_MHZ = 1.0             # largest change between the two measured windows
LEAST_SWING = 0.5            # share of the rail that counts as running
ATTEMPTS = 4
RUN_TIMEOUT_S = 900

ROOT = pathlib.Path(__file__).resolve().parent.parent


class CoreError(TuningError):
    pass


# WAVEFORM MEASUREMENTS

def rising_crossings(times, values, threshold):
    crossings = []
    for k in range(1, len(times)):
        v0, v1 = values[k - 1], values[k]
        if v0 < threshold <= v1:
            t0, t1 = times[k - 1], times[k]
            crossings.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return crossings


def window_frequencies(times, values, threshold, skip, periods):
    """Frequencies of two equal windows of rising edges after the first `skip` edges, in Hz."""
    crossings = rising_crossings(times, values, threshold)
    needed = skip + 2 * periods + 1
    if len(crossings) < needed:
        raise CoreError(f"{len(crossings)} rising crossings, {needed} needed")
    first, middle, last = crossings[skip], crossings[skip + periods], crossings[skip + 2 * periods]
    return periods / (middle - first), periods / (last - middle)


def settled_frequency(first_hz, second_hz, tolerance_mhz=SETTLE_MHZ):
    if abs(second_hz - first_hz) > tolerance_mhz * 1e6:
        raise CoreError(f"not settled: {first_hz / 1e6:.2f} then {second_hz / 1e6:.2f} MHz")
    return second_hz


def running(times, values, rail=RAIL_V):
    """True when the last half of the run still swings over LEAST_SWING of the rail and crosses mid-rail."""
    start = (times[0] + times[-1]) / 2
    tail = [v for t, v in zip(times, values) if t >= start]
    if len(tail) < 2 or max(tail) - min(tail) < LEAST_SWING * rail:
        return False
    return bool(rising_crossings([t for t in times if t >= start], tail, rail / 2))


def parse_wrdata(text, name="v(a3)"):
    """Time and one signal from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise CoreError("empty waveform file")
    header = [field.lower() for field in lines[0]]
    if header != ["time", name]:
        raise CoreError(f"waveform columns {header}, expected time and {name}")
    times, values = [], []
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != 2:
            raise CoreError(f"waveform line {number} has {len(row)} fields")
        try:
            t, v = float(row[0]), float(row[1])
        except ValueError:
            raise CoreError(f"waveform line {number} is not numeric") from None
        if not (math.isfinite(t) and math.isfinite(v)):
            raise CoreError(f"waveform line {number} is not finite")
        times.append(t)
        values.append(v)
    if len(times) < 3:
        raise CoreError("waveform has too few samples")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise CoreError("waveform time is not increasing")
    return times, values


# SIMULATION

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set numdgt=10
"""

# CORE AND ITS LOAD
# The ring core with the buffer and the mixer gates that it drives, shared with the model bench.
CORE_LOAD = """xcore vrail 0 vc band3 band2 band1 band0 run a3 b3 cobring_core
xbuf vdd 0 vdd a3 b3 lo_p lo_n cobring_buffer
vmix mix_source 0 0.6
rmix mix_source mix 50
xload_p1 mix lo_p mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_p2 mix lo_p mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_n1 mix lo_n mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_n2 mix lo_n mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
"""

DECK = """* cobring core run {number}: code {code}, vc {vc} V
.include {header}
.include {netlist}
.include {buffer}

* SOURCES
vrail vrail 0 {rail}
vsup vdd 0 {vdd}
vvc vc_source 0 {vc}
rvc vc_source vc 1k
cvc vc 0 20p
vrun run_source 0 {vdd}
rrun run_source run 100
{bands}
* CORE AND BUFFER LOAD
""" + CORE_LOAD + """
* START STATE
.ic v(xcore.a1)=0 v(xcore.b1)={rail} v(xcore.a2)={rail} v(xcore.b2)=0 v(a3)=0.2 v(b3)=1.1
+ v(vc)={vc} v(xcore.vcg)={vcg} v(xbuf.ga)={half} v(xbuf.gb)={half}

.tran {step:.4g} {stop:.4g} 0 {step:.4g}
.save v(a3)
.control
set wr_singlescale
set wr_vecnames
run
wrdata {data} v(a3)
.endc
.end
"""

LOG_ERROR = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted", re.I)


class Simulator:
    def __init__(self, directory, header, netlist, buffer, vdd, ngspice, skip, periods, steps, log,
                 timeout=RUN_TIMEOUT_S, start_mhz=TARGET_MHZ):
        self.directory = directory
        self.header, self.netlist, self.buffer = header, netlist, buffer
        self.vdd = vdd
        self.ngspice = ngspice
        self.skip, self.periods, self.steps = skip, periods, steps
        self.log = log
        self.timeout = timeout
        self.runs = 0
        self.last_mhz = start_mhz
        self.results = {}
        (directory / ".spiceinit").write_text(SPICEINIT)

    def deck(self, number, code, vc, period, stop):
        bands = "".join(
            f"vband{bit} band{bit}_source 0 {self.vdd * ((code >> bit) & 1):.4g}\n"
            f"rband{bit} band{bit}_source band{bit} 100\n"
            for bit in reversed(range(CODE_BITS)))
        return DECK.format(number=number, code=code, vc=vc, header=self.header, netlist=self.netlist,
                           buffer=self.buffer, rail=RAIL_V, vdd=self.vdd, bands=bands, vcg=0.6 * vc,
                           half=self.vdd / 2, step=period / self.steps, stop=stop,
                           data=f"core_{number:02d}.txt")

    def run_once(self, code, vc, period, stop):
        self.runs += 1
        number = self.runs
        deck = self.directory / f"core_{number:02d}.sp"
        log = self.directory / f"core_{number:02d}.log"
        data = self.directory / f"core_{number:02d}.txt"
        deck.write_text(self.deck(number, code, vc, period, stop))
        try:
            with open(log, "w") as output:
                completed = subprocess.run(shlex.split(self.ngspice) + ["-b", deck.name], cwd=self.directory,
                                           stdout=output, stderr=subprocess.STDOUT, timeout=self.timeout)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise CoreError(f"run {number}: {error}") from None
        if completed.returncode != 0:
            raise CoreError(f"run {number}: ngspice exit status {completed.returncode}")
        for line in log.read_text(errors="replace").splitlines():
            if LOG_ERROR.search(line):
                raise CoreError(f"run {number}: ngspice reported: {line.strip()}")
        if not data.exists():
            raise CoreError(f"run {number}: no waveform file")
        return number, data.read_text(errors="replace")

    def __call__(self, code, vc):
        key = (code, round(vc, 4))
        if key in self.results:
            return self.results[key]

        # Size the run from the last frequency seen. A run that falls short is resized from its own
        # period, and one whose windows still disagree is rerun with three times the settling time.
        period = 1e-6 / self.last_mhz
        skip = self.skip
        for attempt in range(ATTEMPTS):
            edges = skip + 2 * self.periods + 1
            stop = 1.3 * (edges + 1) * period
            number, text = self.run_once(code, vc, period, stop)
            times, values = parse_wrdata(text)
            if not running(times, values):
                self.log(f"run {number:2d} code {code:2d} vc {vc:.3f} not oscillating")
                self.results[key] = 0.0
                return 0.0
            crossings = rising_crossings(times, values, RAIL_V / 2)
            if len(crossings) < edges:
                self.log(f"run {number:2d} code {code:2d} vc {vc:.3f} short: {len(crossings)} of {edges} edges")
                period = (crossings[-1] - crossings[1]) / (len(crossings) - 2) if len(crossings) >= 4 else 4 * period
                continue
            first, second = window_frequencies(times, values, RAIL_V / 2, skip, self.periods)
            if abs(second - first) <= SETTLE_MHZ * 1e6:
                break
            self.log(f"run {number:2d} code {code:2d} vc {vc:.3f} moving: {first / 1e6:.2f} then {second / 1e6:.2f} MHz")
            skip *= 3
        else:
            raise CoreError(f"code {code} vc {vc}: no settled frequency in {ATTEMPTS} runs")
        freq_mhz = settled_frequency(first, second) / 1e6
        self.log(f"run {number:2d} code {code:2d} vc {vc:.3f} f {freq_mhz:8.1f} MHz "
                 f"(windows {first / 1e6:.2f}, {second / 1e6:.2f})")
        self.last_mhz = freq_mhz
        self.results[key] = freq_mhz
        return freq_mhz


def figures(searched, coverage):
    cover_code, margin = cover_margin(coverage)
    lines = [("cover_margin_mhz", f"{margin:.1f}"), ("cover_code", f"{cover_code}"), ("searched_code", f"{searched}")]
    for code, (f_low, f_high) in sorted(coverage.items()):
        lines.append((f"code{code}_f_vc_min_mhz", f"{f_low:.1f}"))
        lines.append((f"code{code}_f_vc_max_mhz", f"{f_high:.1f}"))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Coverage margin of the best band code of the ring core.")
    parser.add_argument("--buffer", default="cells/cobring_buffer.spice")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--skip-periods", type=int, default=20)
    parser.add_argument("--measure-periods", type=int, default=8)
    parser.add_argument("--steps-per-period", type=int, default=100)
    parser.add_argument("--run-timeout", type=float, default=RUN_TIMEOUT_S,
                        help="seconds one ngspice run may take (the resistance view needs far more)")
    parser.add_argument("--start-mhz", type=float, default=TARGET_MHZ,
                        help="frequency that sizes the first run; a low guess makes it longer, never short")
    parser.add_argument("--point", nargs=2, type=float, metavar=("CODE", "VC"),
                        help="measure one point and print its frequency")
    options = parser.parse_args(argv)

    try:
        directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"core: signoff environment incomplete ({error})", file=sys.stderr)
        return 2
    buffer = (ROOT / options.buffer).resolve()
    for path in (header, netlist, buffer):
        if not path.is_file():
            print(f"core: missing {path}", file=sys.stderr)
            return 2

    with open(directory / "core.log", "w") as log_file:
        def log(line):
            log_file.write(line + "\n")
            log_file.flush()

        simulator = Simulator(directory, header, netlist, buffer, vdd, options.ngspice, options.skip_periods,
                              options.measure_periods, options.steps_per_period, log, options.run_timeout,
                              options.start_mhz)
        try:
            if options.point:
                lines = [("point_mhz", f"{simulator(int(options.point[0]), options.point[1]):.1f}")]
            else:
                searched = band_search(simulator)
                lines = figures(searched, neighbour_coverage(simulator, searched))
        except TuningError as error:
            log(f"failed: {error}")
            print(f"core: {error}", file=sys.stderr)
            return 1
        lines.append(("simulations", f"{simulator.runs}"))
        text = "".join(f"{name} = {value}\n" for name, value in lines)
        log(text.rstrip())
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
