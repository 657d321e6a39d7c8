import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mcml import template  # noqa: E402
from mcml.spice import SpiceError, read_wave  # noqa: E402

MODEL = Path("verilog/mcml_dfr_1.v")
FLOPS = {"sharp": ("rb_sharp", "qa", "xsharp.m"), "slow": ("rb_slow", "qb", "xslow.m")}
RELEASES = 3                            # RESET_B rises in the deck's schedule, for each flip-flop
QUIET = 0.9                             # share of its level half a phase earlier that the clock pair still holds at a sample


class BenchError(ValueError):
    pass


# WAVEFORMS
def crossings(times, values, level=0.0):
    """Times at which a waveform crosses a level, linearly interpolated, with the direction (+1 up, -1 down)."""
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1] - level, values[k] - level
        if (before < 0 <= after) or (before >= 0 > after):
            share = before / (before - after)
            found.append((times[k - 1] + share * (times[k] - times[k - 1]), 1 if after >= 0 else -1))
    return found


def at(times, values, when):
    """A waveform's value at a time, linearly interpolated."""
    if not times[0] <= when <= times[-1]:
        raise BenchError(f"no sample at {when:.4g} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if times[middle] <= when else (low, middle)
    share = (when - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def difference(wave, name):
    return [p - n for p, n in zip(wave[f"v({name})"], wave[f"v({name}_n)"])]


# VERILOG MODEL
def one_line(text):
    return "; ".join(line.strip() for line in text.splitlines() if line.strip()) or "no message"


def model_levels(model, events, samples):
    """Q of the Verilog model at each sample time; events are (time, port, level) on D, D_N, CLK, CLK_N
    and RESET_B, with a level for every port at time 0."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog and vvp are needed to run the Verilog model")
    if not Path(model).is_file():
        raise BenchError(f"{model} is missing")
    ports = ["D", "D_N", "CLK", "CLK_N", "RESET_B"]
    steps = sorted([(when, 0, f"{port} = 1'b{level};") for when, port, level in events]
                   + [(when, 1, f"$display(\"SAMPLE %b\", Q);") for when in samples])
    lines, now = [], 0
    for when, _, statement in steps:
        femto = round(when * 1e15)
        if femto > now:
            lines.append(f"    #{femto - now};")
            now = femto
        lines.append(f"    {statement}")
    bench = "\n".join(["`timescale 1fs/1fs", "module bench;", f"  reg {', '.join(ports)};", "  wire Q, Q_N;",
                       "  mcml_dfr_1 dut (.D(D), .D_N(D_N), .CLK(CLK), .CLK_N(CLK_N), .RESET_B(RESET_B), .Q(Q), .Q_N(Q_N));",
                       "  initial begin", *lines, "    $finish;", "  end", "endmodule", ""])
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "bench.v").write_text(bench)
        build = subprocess.run(["iverilog", "-o", "bench.vvp", "bench.v", str(Path(model).resolve())], cwd=folder,
                               capture_output=True, text=True, timeout=120)
        if build.returncode != 0:
            raise BenchError(f"iverilog refused the model: {one_line(build.stderr)}")
        run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True, timeout=120)
    if run.returncode != 0:
        raise BenchError(f"vvp failed: {one_line(run.stderr)}")
    found = [line.split()[1] for line in run.stdout.splitlines() if line.startswith("SAMPLE ")]
    if len(found) != len(samples):
        raise BenchError(f"the model gave {len(found)} samples for {len(samples)} times")
    return found


# FIGURES
def figures(wave, model, window):
    """Mismatches against the model, the least hold differential after each release, and the rises of
    Q past mid-swing while RESET_B is low, for each flip-flop."""
    times = wave["time"]
    vdd = wave["v(vdd)"][0]
    clock = difference(wave, "clk")
    data = difference(wave, "d")
    edges = crossings(times, clock)
    rises = [when for when, way in edges if way > 0]
    if len(rises) < 2:
        raise BenchError("fewer than two clock rises")
    period = (rises[-1] - rises[0]) / (len(rises) - 1)

    # SAMPLE TIMES
    # Each sample is the last point before a clock crossing at which the clock pair has not yet left its
    # level, because a buffered clock starts to open the next latch well ahead of the crossing.
    samples, previous = [], times[0]
    for when, _ in edges:
        middle = (previous + when) / 2
        settled = abs(at(times, clock, middle))
        quiet = [times[k] for k in range(len(times))
                 if middle <= times[k] <= when and abs(clock[k]) >= QUIET * settled]
        if quiet:
            samples.append(quiet[-1])
        previous = when
    samples.append(times[-1])

    def pair_events(values, name):
        events = [(0.0, name, "1" if values[0] > 0 else "0"), (0.0, f"{name}_N", "0" if values[0] > 0 else "1")]
        for when, way in crossings(times, values):
            events += [(when, name, "1" if way > 0 else "0"), (when, f"{name}_N", "0" if way > 0 else "1")]
        return events

    shared = pair_events(clock, "CLK") + pair_events(data, "D")
    found = {"checks": 0, "mismatches": 0}
    holds, rises_all = [], []
    for flop, (reset_name, q_name, m_name) in FLOPS.items():
        reset = wave[f"v({reset_name})"]
        q = difference(wave, q_name)
        m = difference(wave, m_name)
        steps = crossings(times, reset, vdd / 2)
        events = shared + [(0.0, "RESET_B", "1" if reset[0] > vdd / 2 else "0")]
        events += [(when, "RESET_B", "1" if way > 0 else "0") for when, way in steps]

        # AGAINST THE MODEL
        # A sample that is not a full window apart counts as a mismatch, since it decides nothing.
        wanted = model_levels(model, events, samples)
        wrong, opposite = 0, 0
        for when, level in zip(samples, wanted):
            value = at(times, q, when)
            got = "1" if value >= window else "0" if value <= -window else "?"
            wrong += got != level
            opposite += level in "01" and (value > 0) != (level == "1")
        found["checks"] += len(samples)
        found["mismatches"] += wrong
        found[f"mismatches_{flop}"] = wrong
        found["wrong_sign"] = found.get("wrong_sign", 0) + opposite

        # HOLD AT RELEASE
        # Over one period from each release, the master holds while CLK = 1 and the slave while CLK = 0.
        releases = [when for when, way in steps if way > 0]
        if len(releases) != RELEASES:
            raise BenchError(f"{flop}: RESET_B rises {len(releases)} times, not {RELEASES}")
        least = None
        for start in releases:
            if start + period > times[-1]:
                raise BenchError(f"{flop}: the run ends less than a clock period after the release at {start:.4g} s")
            for k, when in enumerate(times):
                if start <= when <= start + period:
                    held = abs(m[k]) if clock[k] > 0 else abs(q[k])
                    least = held if least is None else min(least, held)
        found[f"hold_min_{flop}_v"] = least
        holds.append(least)

        # RESET HELD
        # After each assertion Q must fall below mid-swing and never rise past it again before the
        # release, or before the end of the run if RESET_B ends low; an interval in which it never falls
        # counts as a rise.
        if reset[0] > vdd / 2:
            raise BenchError(f"{flop}: RESET_B does not start low")
        starts = [times[0]] + [when for when, way in steps if way < 0]
        rises = 0
        for start, end in zip(starts, releases + [times[-1]]):
            span = [k for k, when in enumerate(times) if start <= when <= end]
            low = next((k for k in span if q[k] < 0), None)
            if low is None:
                rises += 1
                continue
            rises += sum(1 for k in span if k > low and q[k - 1] < 0 <= q[k])
        found[f"reset_rises_{flop}"] = rises
        rises_all.append(rises)
    found["hold_min_v"] = min(holds)
    found["reset_rises"] = sum(rises_all)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/dfr_reset.py")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"), help="the run's folder")
    parser.add_argument("--model", default=str(MODEL))
    args = parser.parse_args(argv)
    if not args.folder:
        sys.exit("dfr_reset: no run folder (SIGNOFF_DIR is not set)")
    names = ["v(vdd)", "v(clk)", "v(clk_n)", "v(d)", "v(d_n)"]
    for reset_name, q_name, m_name in FLOPS.values():
        names += [f"v({reset_name})", f"v({q_name})", f"v({q_name}_n)", f"v({m_name})", f"v({m_name}_n)"]
    operating = template.load().data["operating"]
    window = operating["window_low"] - operating["window_high"]
    try:
        wave = read_wave(Path(args.folder) / "wave.txt", names)
        found = figures(wave, args.model, window)
    except (SpiceError, BenchError, subprocess.TimeoutExpired) as error:
        sys.exit(f"dfr_reset: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
