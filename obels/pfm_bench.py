"""PFM accumulator benches in Icarus Verilog, their failed checks summed.

Each bench is compiled with the accumulator and run in $SIGNOFF_DIR (the current folder when
unset). Every bench must end with one line "failures = N"; a bench that does not, or a
simulator that fails, fails the run.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "pfm_accumulator.sv"
BENCHES = {
    "pfm_accumulator_tb": ROOT / "rtl" / "tb" / "pfm_accumulator_tb.sv",
    "pfm_reset_tb": ROOT / "rtl" / "tb" / "pfm_reset_tb.sv",
}
TIMEOUT_S = 600
_FAILURES = re.compile(r"failures = (\d+)")


class BenchError(RuntimeError):
    """A bench did not compile, did not run to its end, or printed no readable count."""


def total_failures(text):
    """Sum of the "failures = N" lines of a simulator's output."""
    counts = []
    for line in text.splitlines():
        if not line.lstrip().startswith("failures"):
            continue
        match = _FAILURES.fullmatch(line.strip())
        if not match:
            raise BenchError(f"garbled line: {line!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise BenchError("no 'failures = N' line")
    return sum(counts)


def _call(args, folder):
    try:
        done = subprocess.run(args, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{args[0]}: {error}") from error
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        sys.stdout.write(done.stdout)
        raise BenchError(f"{args[0]} exited with {done.returncode}")
    return done.stdout


def run(name, bench, folder):
    """Compile and run one bench; its output."""
    vvp = f"{name}.vvp"
    _call(["iverilog", "-g2012", "-o", vvp, "-s", name, str(RTL), str(bench)], folder)
    return _call(["vvp", "-n", vvp], folder)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
    total = 0
    try:
        for name, bench in BENCHES.items():
            output = run(name, bench, folder)
            sys.stdout.write(output)
            total += total_failures(output)
    except BenchError as error:
        print(f"pfm_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
