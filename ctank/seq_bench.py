"""Self-checking bench of vco_seq around the oscillator's Verilog-A model.

Each seeded case runs the model and the sequencer (Icarus through d_cosim) in one ngspice
deck and is judged from its record. Prints failures, the number of failed checks.
"""
import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, spice
from .waveform import WaveformError, read_wrdata

NS = 1e-9
PERIOD = 31.25 * NS
EDGE = 200e-12
STOP_GRACE = 2 * NS
SETTLE_TOLERANCE = 0.1
COLUMNS = ("v(pd)", "v(clk)", "v(ready)", "v(env)")

# ngspice lowers the case of the whole .model line, sim_args included, so d_cosim is given this
# link in the run folder and never the path of the compiled sequencer
VVP_LINK = "vco_seq.vvp"
NOT_OPENED = re.compile(r"unable to open|cannot open|can't open|could not open|failed to open|no such file",
                        re.IGNORECASE)
PORT_COUNTS = re.compile(r"mismatched XSPICE/co-simulator (\w+) counts: (\d+)/(\d+)")

# loop parameters of the model that set its amplitude settling, scaled by the case's factor
FASTER = ("p1", "slewrate", "dslew")
SLOWER = ("tauf",)
SPEEDS = (0.4, 3.0)
# a loop this slow settles in about three times the slowest corner's wake-up, past what N covers
BEYOND_SPEED = 0.3


class BenchError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    kind: str
    speed: float
    code: int
    vtune: float
    pd: list = field(default_factory=list)       # (time, level) corners of PD, 0 or 1
    clock_stops: list = field(default_factory=list)  # (start, stop) with CLK held
    stop_level: int = 0
    clock_phase: float = 0.0
    stop: float = 0.0


# cases

def _release_near_edge(rng, phase):
    edge = phase + PERIOD * rng.integers(2, 4)
    return edge + rng.uniform(-0.3, 0.3) * NS


def make_cases(count, seed, n, beyond=False):
    """Seeded cases: every kind at least once, then random kinds. With beyond, one case of
    each kind with the loop at BEYOND_SPEED."""
    rng = np.random.default_rng(seed)
    kinds = ["release", "short_pulse", "near_edge", "clock_stop", "pulse_counting"]
    wake = (n + 4) * PERIOD

    # loop speeds spread evenly in log over SPEEDS, in a seeded order, so both ends are run
    speeds = rng.permutation(np.geomspace(*SPEEDS, count))
    if beyond:
        count = len(kinds)
        speeds = np.full(count, BEYOND_SPEED)
    cases = []
    for index in range(count):
        kind = kinds[index] if index < len(kinds) else kinds[rng.integers(len(kinds))]
        speed = float(speeds[index])
        prefix = "beyond" if beyond else "case"
        case = Case(f"{prefix}{index:02d}", kind, speed, int(rng.integers(8)),
                    float(rng.uniform(0.2, 1.0)), clock_phase=float(rng.uniform(0, PERIOD)))
        release = float(rng.uniform(40, 80)) * NS
        if kind == "near_edge":
            release = _release_near_edge(rng, case.clock_phase)
        case.pd = [(0.0, 1), (release, 0)]
        end = release + wake + 80 * NS

        if kind == "short_pulse":
            start = release + wake + 40 * NS
            width = float(rng.uniform(2, 25)) * NS
            case.pd += [(start, 1), (start + width, 0)]
            end = start + width + wake + 80 * NS
        elif kind == "pulse_counting":
            start = release + float(rng.uniform(3, n)) * PERIOD
            width = float(rng.uniform(2, 25)) * NS
            case.pd += [(start, 1), (start + width, 0)]
            end = start + width + wake + 80 * NS
        elif kind == "clock_stop":
            start = release + float(rng.uniform(1, n)) * PERIOD
            length = float(rng.uniform(100, 300)) * NS
            case.clock_stops = [(start, start + length)]
            case.stop_level = int(rng.integers(2))
            end = release + length + wake + 80 * NS

        # PD again at the end, to see READY fall
        case.pd.append((end, 1))
        case.stop = end + 30 * NS
        cases.append(case)
    return cases


# stimulus

def pd_pwl(case, vdd):
    points = [(0.0, case.pd[0][1] * vdd)]
    for time, level in case.pd[1:]:
        before = points[-1][1]
        points += [(time, before), (time + EDGE, level * vdd)]
    return points


def clock_pwl(case, vdd):
    """CLK with real edges, held at stop_level during each stop."""
    points = [(0.0, 0.0)]
    time = case.clock_phase
    level = 0
    while time < case.stop:
        held = any(start <= time < stop for start, stop in case.clock_stops)
        target = case.stop_level if held else 1 - level
        if target != level:
            points += [(time, level * vdd), (time + EDGE, target * vdd)]
            level = target
        time += PERIOD / 2
    points.append((case.stop, level * vdd))
    return points


def _pwl_text(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def kick_pwl(case):
    """A 0.9 V step through 2 fF at each PD release, alternating in sign."""
    points = [(0.0, 0.0)]
    level = 0.0
    for time, value in case.pd[1:]:
        if value == 0:
            step = 0.9 if level == 0 else -0.9
            kick = time + 2 * NS
            points += [(kick, level), (kick + EDGE, level + step)]
            level += step
    return points


def deck(case, model_card, osdi, vvp, vdd, record):
    if vvp != vvp.lower() or "/" in vvp or "\\" in vvp:
        raise BenchError(f"d_cosim needs a lower-case name in the run folder, not {vvp!r}")
    bits = [(case.code >> bit) & 1 for bit in range(3)]
    return f"""* seq bench {case.name}: {case.kind}, loop speed x{case.speed:.3f}
.model vco_fit vco_model {model_card}
n1 outp outn vdd 0 vtune b0 b1 b2 pd iref vref env vco_fit
cl1 outp 0 50f
cl2 outn 0 50f

vdd vdd 0 {vdd}
vref vref 0 0.9
iref 0 iref 10u
vtune vtune 0 {case.vtune}
vb0 b0 0 {bits[0] * vdd}
vb1 b1 0 {bits[1] * vdd}
vb2 b2 0 {bits[2] * vdd}
vpd pd 0 pwl({_pwl_text(pd_pwl(case, vdd))})
* the logic's copy of PD rises at 1 ns, as the register that drives it resets after the supply
* is valid, because a level that is high from the operating point gives the flops no reset edge
vpdl pdl 0 pwl({_pwl_text([(0.0, 0.0), (1 * NS, 0.0), (1 * NS + EDGE, vdd)] + pd_pwl(case, vdd)[1:])})
vclk clk 0 pwl({_pwl_text(clock_pwl(case, vdd))})
vkp kp 0 pwl({_pwl_text(kick_pwl(case))})
vkn kn 0 pwl({_pwl_text([(t, -v) for t, v in kick_pwl(case)])})
ck1 kp outp 2f
ck2 kn outn 2f

* one threshold on each bridge: a level between two thresholds reads as unknown
aseqin [pdl clk] [pd_d clk_d] seqin
.model seqin adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=50p fall_delay=50p
aseq [pd_d clk_d] [ready_d] seq
.model seq d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=50p
aseqout [ready_d] [ready] seqout
.model seqout dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(clk) v(ready) v(env)
tran 10p {case.stop:.6g}
* the event-driven bridges repeat time points, which the record must not
linearize v(pd) v(clk) v(ready) v(env)
wrdata {record} v(pd) v(clk) v(ready) v(env)
.endc
.end
"""


# checks

def _segments(time, pd, half):
    """(release, next assertion or end) for each stretch of PD low."""
    low = pd < half
    changes = np.flatnonzero(np.diff(low.astype(int)))
    segments = []
    start = 0.0 if low[0] else None
    for index in changes:
        edge = float(time[index + 1])
        if low[index + 1]:
            start = edge
        elif start is not None:
            segments.append((start, edge))
            start = None
    if start is not None:
        segments.append((start, float(time[-1])))
    return segments


def check(time, pd, clk, ready, env, vdd, n, exact_count=True):
    """Failed checks of one record, as text."""
    time = np.asarray(time, dtype=float)
    for name, trace in (("pd", pd), ("clk", clk), ("ready", ready), ("env", env)):
        trace = np.asarray(trace, dtype=float)
        if trace.shape != time.shape or not np.isfinite(trace).all():
            raise BenchError(f"trace {name} is not a finite record on the time axis")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise BenchError("time does not increase")
    half = vdd / 2
    failures = []

    # READY low while PD is high, after the clear's grace
    high = pd >= half
    rises_pd = measure.rising_crossings(time, pd, half)
    grace = np.zeros_like(high)
    for edge in rises_pd:
        grace |= (time >= edge) & (time < edge + STOP_GRACE)
    if np.any(high & ~grace & (ready >= half)):
        failures.append("READY high while PD is high")

    # settled amplitude: the model's envelope at the end of the longest stretch of PD low
    segments = _segments(time, pd, half)
    if not segments:
        raise BenchError("PD is never low")
    longest = max(segments, key=lambda span: span[1] - span[0])
    final = env[(time >= longest[1] - 20 * NS) & (time < longest[1])]
    if not len(final):
        raise BenchError("no record before the end of the longest release")
    settled = float(np.mean(final))
    if settled <= 0:
        raise BenchError("the envelope never rises")

    clock_rises = measure.rising_crossings(time, clk, half)
    for release, end in segments:
        inside = (time > release) & (time < end)
        rises = measure.rising_crossings(time[inside], ready[inside], half)
        edges = clock_rises[(clock_rises > release) & (clock_rises < end)]
        falls = measure.rising_crossings(time[inside], -ready[inside], -half)
        if len(rises) > 1 or len(falls):
            failures.append(f"READY glitches after the release at {release / NS:.2f} ns")
        if not len(rises):
            if len(edges) >= n + 4:
                failures.append(f"READY never rises after {len(edges)} clocks from {release / NS:.2f} ns")
            continue
        rise = rises[0]

        # the amplitude is within the band from READY to the next power-down
        after = (time >= rise) & (time < end)
        if np.any(np.abs(env[after] - settled) > SETTLE_TOLERANCE * settled):
            failures.append(f"READY at {rise / NS:.2f} ns before the amplitude settles")

        # the clock count
        counted = int(np.sum(edges <= rise + 1 * NS))
        allowed = (n + 3,) if exact_count else (n + 3, n + 4)
        if counted not in allowed:
            failures.append(f"READY after {counted} clocks from {release / NS:.2f} ns, not {allowed}")

    # READY falls with PD
    for edge in rises_pd:
        before = ready[np.searchsorted(time, edge) - 1] if np.searchsorted(time, edge) > 0 else 0
        if before >= half:
            late = (time >= edge + STOP_GRACE) & (time < edge + STOP_GRACE + 1 * NS)
            if np.any(ready[late] >= half):
                failures.append(f"READY still high {STOP_GRACE / NS:.0f} ns after PD at {edge / NS:.2f} ns")
    return failures


def settle_time(time, pd, env, vdd):
    """From the last release to the envelope within 10 % for good, for the record's spread.
    The last stretch of PD low always lasts a whole wake-up, where an earlier one can end in a
    pulse before the amplitude has settled."""
    segments = _segments(time, pd, vdd / 2)
    release, end = segments[-1]
    inside = (time >= release) & (time < end)
    span = (time[inside], env[inside])
    final_start = end - 20 * NS
    return (measure.settling_time(*span, release, final_start, SETTLE_TOLERANCE) - release) / NS


# running

def model_card(parameters, speed):
    values = dict(parameters)
    for name in FASTER:
        values[name] = values[name] * speed
    for name in SLOWER:
        values[name] = values[name] / speed
    return " ".join(f"{name}={value:.6g}" for name, value in sorted(values.items()))


def read_defaults(path, names):
    """Default values of the named parameters in the Verilog-A source."""
    text = Path(path).read_text()
    values = {}
    for name in names:
        found = re.findall(rf"^\s*parameter\s+real\s+{name}\s*=\s*([^\s;]+)", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{path}: parameter {name} defined {len(found)} times")
        values[name] = float(found[0])
    return values


def link_sequencer(folder, vvp):
    """Links the compiled sequencer into the run folder as VVP_LINK, once it is readable and
    starts as a compiled Icarus design, so that no case starts an Icarus that quits at once."""
    target = Path(vvp).resolve()
    try:
        with open(target, "rb") as handle:
            head = handle.read(256).split(b"\n")
    except OSError as error:
        raise BenchError(f"{target}: {error.strerror}") from None
    if len(head) < 2 or not head[0].startswith(b"#!") or not head[1].startswith(b":ivl_version"):
        raise BenchError(f"{target} is not a compiled Icarus design")
    link = Path(folder) / VVP_LINK
    if link.is_symlink() or link.exists():
        if link.resolve() == target:
            return VVP_LINK
        link.unlink()
    link.symlink_to(target)
    return VVP_LINK


def unopened(log):
    """The first line of ngspice's or Icarus's output that tells of a file not opened, or of a
    co-simulator whose port counts differ from the instance's, or None."""
    for line in log.splitlines():
        counts = PORT_COUNTS.search(line)
        if NOT_OPENED.search(line) or counts and counts[2] != counts[3]:
            return line.strip()
    return None


def run_watched(text, folder, name):
    """ngspice on one case, stopped at the first line that unopened() finds.

    When Icarus quits at the start, ngspice's Icarus shim can deadlock at its next step and wait
    with no CPU time for ever, so the output is read while it runs and the run is ended there."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    log_path = Path(folder) / f"{name}.log"
    stopped = None
    try:
        with open(log_path, "w") as log, subprocess.Popen(
                ["stdbuf", "-oL", "-eL", "ngspice", "-b", path.name], cwd=folder, text=True,
                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, errors="replace") as process:
            for line in process.stdout:
                log.write(line)
                if stopped is None and unopened(line):
                    stopped = line.strip()
                    process.kill()
            process.wait()
    except OSError as error:
        raise BenchError(f"{name}: ngspice could not be started: {error}") from None
    if stopped is not None:
        raise BenchError(f"{name}: {stopped!r}, so the run was stopped; see {log_path}")
    output = log_path.read_text()
    if process.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {process.returncode}; see {log_path}")
    found = spice.failure(output)
    if found is not None:
        raise BenchError(f"{name}: {found!r} in {log_path}")
    return output


def run_case(case, folder, args, parameters):
    record = f"{case.name}.txt"
    text = deck(case, model_card(parameters, case.speed), args.osdi, args.vvp_link, args.vdd, record)
    try:
        run_watched(text, folder, case.name)
        wave = read_wrdata(folder / record, COLUMNS)
    except WaveformError as error:
        raise BenchError(f"{case.name}: {error}") from None
    traces = [wave.time] + [wave[column] for column in COLUMNS]
    failures = check(*traces[:3], traces[3], traces[4], args.vdd, args.n,
                     exact_count=case.kind != "near_edge")
    return failures, settle_time(wave.time, wave["v(pd)"], wave["v(env)"], args.vdd)


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m ctank.seq_bench", allow_abbrev=False)
    parser.add_argument("--cases", type=int, default=10)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--n", type=int, default=8, help="vco_seq's count N")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--model", default="model/vco.va")
    parser.add_argument("--osdi", default="build/model/vco.osdi")
    parser.add_argument("--vvp", default="build/rtl/vco_seq.vvp")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or "")
    if not str(folder) or not folder.is_dir():
        print("seq_bench: no run folder: set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 2
    for name in ("osdi", "vvp", "model"):
        path = Path(getattr(args, name)).resolve()
        if not path.is_file():
            print(f"seq_bench: missing {path}", file=sys.stderr)
            return 2
        setattr(args, name, str(path))

    try:
        args.vvp_link = link_sequencer(folder, args.vvp)
        parameters = read_defaults(args.model, FASTER + SLOWER)
        failures = 0
        settles = []
        for case in make_cases(args.cases, args.seed, args.n):
            found, settled = run_case(case, folder, args, parameters)
            settles.append(settled)
            _report(case, settled, found)
            failures += len(found)

        # listed misses: a loop slower than N covers, reported and not judged
        misses = 0
        for case in make_cases(args.cases, args.seed, args.n, beyond=True):
            found, settled = run_case(case, folder, args, parameters)
            _report(case, settled, found)
            misses += len(found)
    except (BenchError, measure.MeasureError) as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1
    print(f"settle_min_ns = {min(settles):.4g}")
    print(f"settle_max_ns = {max(settles):.4g}")
    print(f"beyond_misses = {misses}")
    print(f"failures = {failures}")
    return 0


def _report(case, settled, found):
    print(f"* {case.name} {case.kind} x{case.speed:.2f}: settles in {settled:.1f} ns, "
          + ("; ".join(found) if found else "passed"))


if __name__ == "__main__":
    sys.exit(main())
