"""Production trim of the packet step.

At 27 C the sample-and-hold gain is taken first, from a VREF step of -0.2 V with RST closed.
Then the 5-bit code is searched MSB first: each bit is kept if the per-packet step (S/H step /
S/H gain / 16 over four groups of four dark packets) is still below 50 mV. The step at code+1
is read too, and the code nearer 50 mV is kept. A search that ends at code 0 or 31 is out of
range and fails.
"""

import argparse
import csv
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from obels import packet

TARGET_MV = 50.0
BITS = 5
TOP = (1 << BITS) - 1
GAIN_BENCH = "benches/sh_gain.sp"
TRIM_TEMP = 27
SETTLE_LIMIT_LSB = 0.1


class TrimError(RuntimeError):
    """The search could not give a code within the trim range."""


class OutOfRange(TrimError):
    def __init__(self, code, step_mv):
        super().__init__(f"search ended at the end code {code} with a step of {step_mv:.3f} mV")
        self.code = code
        self.step_mv = step_mv


class NonMonotonic(TrimError):
    pass


@dataclass
class Result:
    code: int
    step_mv: float
    reads: dict = field(default_factory=dict)


def search(read_step):
    """Binary search for the code whose step is nearest 50 mV; read_step(code) gives mV.

    Every step read must rise with the code; a fall among the codes read fails the search.
    """
    reads = {}

    def read(code):
        if code not in reads:
            reads[code] = float(read_step(code))
        return reads[code]

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if read(trial) < TARGET_MV:
            code = trial

    if code < TOP:
        below, above = read(code), read(code + 1)
        if abs(above - TARGET_MV) < abs(below - TARGET_MV):
            code += 1

    step = read(code)
    ordered = sorted(reads.items())
    for (low, low_step), (high, high_step) in zip(ordered, ordered[1:]):
        if high_step <= low_step:
            raise NonMonotonic(
                f"step falls from {low_step:.3f} mV at code {low} to {high_step:.3f} mV at {high}")
    if code in (0, TOP):
        raise OutOfRange(code, step)
    return Result(code, step, reads)


def lsb(result):
    """Step change of one code at the result, from the neighbouring codes that were read."""
    neighbours = [c for c in (result.code - 1, result.code + 1) if c in result.reads]
    if not neighbours:
        raise TrimError(f"no neighbouring code of {result.code} was read")
    return sum(abs(result.reads[c] - result.step_mv) for c in neighbours) / len(neighbours)


def load_table(path):
    """A written step table: CSV rows of code and step_mv, every code 0 to 31 once."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"no step table at {path}")
    table = {}
    with open(path, newline="") as handle:
        rows = csv.reader(line for line in handle if line.strip() and not line.startswith("#"))
        header = next(rows, None)
        if header != ["code", "step_mv"]:
            raise TrimError(f"{path}: the header must be 'code,step_mv', not {header}")
        for row in rows:
            if len(row) != 2:
                raise TrimError(f"{path}: row {row} has {len(row)} fields")
            try:
                code, step = int(row[0]), float(row[1])
            except ValueError:
                raise TrimError(f"{path}: row {row} is not a code and a step") from None
            if not 0 <= code <= TOP or code in table:
                raise TrimError(f"{path}: code {code} is out of range or repeated")
            table[code] = step
    if len(table) != TOP + 1:
        raise TrimError(f"{path}: {TOP + 1 - len(table)} codes are missing")
    return table


class ChannelTrim:
    """The trim search on the channel's transistors, one ngspice run per read."""

    def __init__(self, session):
        self.session = session
        self.previous = 16
        self.gain = None

    def sh_gain(self):
        deck = self.session.deck(GAIN_BENCH, temp=TRIM_TEMP)
        reads = self.session.run(
            "sh_gain", deck, "sh_reads.txt", ("vin0", "vin2", "sh0", "sh2"))
        span = reads["vin0"] - reads["vin2"]
        if span < 0.1:
            raise TrimError(f"VOUT moved {span:.4f} V for a VREF step of 0.2 V")
        self.gain = (reads["sh0"] - reads["sh2"]) / span
        if not 0.5 < self.gain < 1.5:
            raise TrimError(f"sample-and-hold gain {self.gain:.4f} is out of its range")
        return self.gain

    def packet_reads(self, code, previous, temp):
        # a static code needs no settling time; a changed one waits with CODE at 0, which takes
        # the simulator far fewer steps than a wait with pulses
        idle = 0 if code == previous else packet.SETTLE_CLOCKS
        return packet.read(self.session, f"read_{code}_from_{previous}_at_{temp:g}",
                           trim=code, previous=previous, temp=temp, idle=idle)

    def read_step(self, code):
        """S/H-read step at 27 C; TRIM moves from the last code read, then settles."""
        reads = self.packet_reads(code, self.previous, TRIM_TEMP)
        self.previous = code
        step = packet.step_from_reads(reads, self.gain, channel="s")
        print(f"code {code:2d}: {step:.4f} mV", flush=True)
        return step

    def settle_check(self, code, temp):
        """Steps of one code at temp, static and after TRIM moves from the farther end code.

        Either end code is an MSB change away from any code the search can keep.
        """
        far = 0 if code > TOP // 2 else TOP
        moved = self.packet_reads(code, far, temp)
        static = self.packet_reads(code, code, temp)
        return (packet.step_from_reads(moved, self.gain, channel="s"),
                packet.step_from_reads(static, self.gain, channel="s"))


def print_code(code, step_mv):
    print(f"trim_code = {code}")
    print(f"trim_step_mv = {step_mv:.4f}")


def report_out_of_range(error):
    print_code(error.code, error.step_mv)
    print(f"trim: {error}", file=sys.stderr)
    return 1


def run_bench():
    """Command bench: trim at 27 C, then the VOUT step at the corner's temperature."""
    from obels.sim import Session, SimError

    try:
        session = Session()
        trim = ChannelTrim(session)
        gain = trim.sh_gain()
        print(f"sh_gain_trim = {gain:.6f}", flush=True)
        result = search(trim.read_step)
        lsb_mv = lsb(result)
        temp = float(os.environ.get("SIGNOFF_TEMP", TRIM_TEMP))
        if os.environ.get("OBELS_SETTLE_CHECK") == "1":
            moved, static = trim.settle_check(result.code, temp)
            settle = abs(moved - static) / lsb_mv
            print(f"settle_check_lsb = {settle:.4f}", flush=True)
            if settle > SETTLE_LIMIT_LSB:
                raise TrimError(f"two reads of code {result.code} differ by {settle:.3f} LSB")
        reads = trim.packet_reads(result.code, result.code, temp)
        step = packet.step_from_reads(reads)
    except OutOfRange as error:
        return report_out_of_range(error)
    except (TrimError, SimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    record = session.folder / "trim_result.txt"
    record.write_text(f"code = {result.code}\nstep_mv = {result.step_mv:.4f}\n")
    print_code(result.code, result.step_mv)
    print(f"trim_lsb_mv = {lsb_mv:.4f}")
    print(f"step_mv = {step:.4f}")
    return 0


def run_table(path):
    """The same search on a written step table (code,step_mv)."""
    try:
        table = load_table(path)
        result = search(lambda code: table[code])
    except OutOfRange as error:
        return report_out_of_range(error)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print_code(result.code, result.step_mv)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m obels.trim", description=__doc__.split("\n")[0])
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--bench", action="store_true", help="run as signoff's command bench")
    mode.add_argument("--table", metavar="CSV", help="search a written step table")
    args = parser.parse_args(argv)
    return run_bench() if args.bench else run_table(args.table)


if __name__ == "__main__":
    sys.exit(main())
