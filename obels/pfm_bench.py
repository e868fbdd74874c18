"""PFM accumulator and column logic benches in Icarus Verilog."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "pfm_accumulator.sv"
COLUMN = [RTL, ROOT / "rtl" / "pixel_logic.sv", ROOT / "rtl" / "column_logic.sv"]
TB = ROOT / "rtl" / "tb"
BENCHES = {
    "pfm_accumulator_tb": [RTL, TB / "pfm_accumulator_tb.sv"],
    "pfm_reset_tb": [RTL, TB / "pfm_reset_tb.sv"],
}
COLUMN_BENCHES = {
    "column_logic_tb": COLUMN + [TB / "column_logic_tb.sv"],
    "column_reset_tb": COLUMN + [TB / "column_reset_tb.sv"],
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


def compile_args(name, sources):
    """The iverilog command of one bench."""
    return ["iverilog", "-g2012", "-o", f"{name}.vvp", "-s", name, *map(str, sources)]


def run(name, sources, folder):
    """Compile and run one bench; its output."""
    _call(compile_args(name, sources), folder)
    return _call(["vvp", "-n", f"{name}.vvp"], folder)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--column"]):
        print("usage: python3 -m obels.pfm_bench [--column]", file=sys.stderr)
        return 2
    benches = COLUMN_BENCHES if argv else BENCHES
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
    total = 0
    try:
        for name, sources in benches.items():
            output = run(name, sources, folder)
            sys.stdout.write(output)
            total += total_failures(output)
    except BenchError as error:
        print(f"pfm_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
