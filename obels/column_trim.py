"""Column trim of the shared packet source."""

import argparse
import os
import statistics
import sys

from obels import trim

SOURCE_BENCH = "benches/source_read.sp"
SOURCE_LINE = ".param trim=16 trim_prev=16 nidle=5 npk=6 nread=4 period=10"
PIXEL_BENCH = "benches/lone_pixel_step.sp"
PIXEL_LINE = ".param trim=16 code=6554 codefirst={code} codeword={code} clk=100n"
COLUMN_BENCH = "benches/column_step.sp"
COLUMN_LINE = ".param trim=16 code=6554 codefirst={code} codeword={code} clk=100n nrow=5"
PIXELS = 16
FULL_PIXEL = 15
TEMPS = (-20, 27, 85)
STATIC_CLOCKS = 5

# idle clocks after a TRIM change: 30 us, at least seven of VGS1's time constants with the
# column's sixteen gates on it (bench column_vgs1_settle, row column_vgs1_settle at most 4.28 us)
SETTLE_CLOCKS = 300


def with_trim(line, code):
    """A bench's parameter line with its static trim code set."""
    return line.replace("trim=16 ", f"trim={code} ", 1)


def charge_names():
    return [f"q_{k}" for k in range(PIXELS)]


def spread_pct(charges):
    """Pixel-to-pixel sigma over the mean, in percent."""
    if len(charges) < 2:
        raise trim.TrimError("a spread needs at least two pixels")
    mean = statistics.fmean(charges)
    if mean <= 0:
        raise trim.TrimError(f"mean packet charge {mean} is not positive")
    return statistics.stdev(charges) / mean * 100


def steps_mv(charges, scale):
    """Each pixel's step from its charge and the full pixel's step over its charge."""
    return [q * scale for q in charges]


class ColumnTrim:
    """The trim search on the column of packet sources, its steps scaled by one full pixel."""

    def __init__(self, session):
        self.session = session
        self.previous = 16
        self.scale = None
        self.read = {}

    def charges(self, code, previous, temp):
        """Every pixel's packet charge in fC; a changed TRIM waits first with no pulses."""
        key = (code, previous, temp)
        if key not in self.read:
            self.read[key] = self._charges(code, previous, temp)
        return self.read[key]

    def _charges(self, code, previous, temp):
        idle = STATIC_CLOCKS if code == previous else SETTLE_CLOCKS
        line = SOURCE_LINE.replace("trim=16 trim_prev=16 nidle=5",
                                   f"trim={code} trim_prev={previous} nidle={idle}", 1)
        deck = self.session.deck(SOURCE_BENCH, {SOURCE_LINE: line}, temp)
        reads = self.session.run(f"sources_{code}_from_{previous}_at_{temp:g}", deck,
                                 "source_reads.txt", charge_names())
        return [reads[name] for name in charge_names()]

    def full_pixel(self, code, temp):
        """The full pixel's step through its S/H and the read line, with TRIM static."""
        deck = self.session.deck(PIXEL_BENCH, {PIXEL_LINE: with_trim(PIXEL_LINE, code)}, temp)
        reads = self.session.run(f"pixel_{code}_at_{temp:g}", deck, "lone_pixel_reads.txt",
                                 ("read_gain", "step_mv", "vout_step_mv"))
        return reads["step_mv"]

    def full_column(self, code):
        """Every whole pixel's step at 27 C through its S/H and the read line, TRIM static."""
        deck = self.session.deck(COLUMN_BENCH, {COLUMN_LINE: with_trim(COLUMN_LINE, code)},
                                 trim.TRIM_TEMP)
        names = [f"step_{k}" for k in range(PIXELS)]
        reads = self.session.run(f"column_{code}", deck, "column_steps.txt", names)
        return [reads[name] for name in names]

    def calibrate(self, code, temp):
        """mV a fC: the full pixel's step over the same pixel's charge in the source column."""
        step = self.full_pixel(code, temp)
        charge = self.charges(code, code, temp)[FULL_PIXEL]
        if charge <= 0:
            raise trim.TrimError(f"pixel {FULL_PIXEL} took no charge at code {code}")
        return step / charge, step

    def read_step(self, code):
        """The column's mean step at 27 C; TRIM moves from the last code read, then settles."""
        charges = self.charges(code, self.previous, trim.TRIM_TEMP)
        self.previous = code
        step = statistics.fmean(charges) * self.scale
        print(f"code {code:2d}: {step:.4f} mV", flush=True)
        return step

    def search(self):
        """Scale at code 16, then the search for the column mean nearest 50 mV."""
        self.scale, _ = self.calibrate(16, trim.TRIM_TEMP)
        print(f"scale_mv_per_fc = {self.scale:.6f}", flush=True)
        return trim.search(self.read_step)

    def settle_check(self, code, temp):
        """The column mean of one code at temp, static and after TRIM moves from the far end code."""
        far = 0 if code > trim.TOP // 2 else trim.TOP
        moved = statistics.fmean(self.charges(code, far, temp)) * self.scale
        static = statistics.fmean(self.charges(code, code, temp)) * self.scale
        return moved, static


def run_trim():
    """Command bench: the 27 C search, then every pixel's step at -20, 27 and 85 C."""
    from obels.sim import Session, SimError

    try:
        column = ColumnTrim(Session())
        result = column.search()
        lsb_mv = trim.lsb(result)
        if os.environ.get("OBELS_SETTLE_CHECK") == "1":
            temp = float(os.environ.get("SIGNOFF_TEMP", trim.TRIM_TEMP))
            moved, static = column.settle_check(result.code, temp)
            settle = abs(moved - static) / lsb_mv
            print(f"settle_check_lsb = {settle:.4f}", flush=True)
            if settle > trim.SETTLE_LIMIT_LSB:
                raise trim.TrimError(f"two reads of code {result.code} differ by {settle:.3f} LSB")
        lines = [f"code = {result.code}"]
        every = []
        for temp in TEMPS:
            scale, full = column.calibrate(result.code, temp)
            steps = steps_mv(column.charges(result.code, result.code, temp), scale)
            every += steps
            tag = f"{temp:g}".replace("-", "m")
            print(f"full_pixel_step_mv_{tag} = {full:.4f}")
            print(f"column_mean_mv_{tag} = {statistics.fmean(steps):.4f}")
            print(f"column_spread_pct_{tag} = {spread_pct(steps):.4f}")
            lines += [f"mean_mv_{tag} = {statistics.fmean(steps):.4f}"]
            lines += [f"step_mv_{tag}_{k} = {step:.4f}" for k, step in enumerate(steps)]
        if os.environ.get("OBELS_FULL_COLUMN") == "1":
            whole = column.full_column(result.code)
            print(f"whole_column_mean_mv = {statistics.fmean(whole):.4f}")
            print(f"whole_column_low_mv = {min(whole):.4f}")
            print(f"whole_column_high_mv = {max(whole):.4f}")
            lines += [f"whole_mean_mv = {statistics.fmean(whole):.4f}"]
            lines += [f"whole_step_mv_{k} = {step:.4f}" for k, step in enumerate(whole)]
    except trim.OutOfRange as error:
        return trim.report_out_of_range(error)
    except (trim.TrimError, SimError) as error:
        print(f"column_trim: {error}", file=sys.stderr)
        return 1
    (column.session.folder / "trim_result.txt").write_text("\n".join(lines) + "\n")
    trim.print_code(result.code, result.step_mv)
    print(f"trim_lsb_mv = {lsb_mv:.4f}")
    print(f"step_low_mv = {min(every):.4f}")
    print(f"step_high_mv = {max(every):.4f}")
    return 0


def run_spread():
    """Command bench: one mismatch sample's search at 27 C and its pixels' spread at that code."""
    from obels.sim import Session, SimError

    try:
        column = ColumnTrim(Session())
        result = column.search()
        charges = column.charges(result.code, result.code, trim.TRIM_TEMP)
        spread = spread_pct(charges)
    except trim.OutOfRange as error:
        return trim.report_out_of_range(error)
    except (trim.TrimError, SimError) as error:
        print(f"column_spread: {error}", file=sys.stderr)
        return 1
    trim.print_code(result.code, result.step_mv)
    print(f"spread_pct = {spread:.4f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m obels.column_trim",
                                     description=__doc__.split("\n")[0])
    parser.add_argument("--spread", action="store_true",
                        help="print one mismatch sample's pixel spread after its own trim")
    args = parser.parse_args(argv)
    return run_spread() if args.spread else run_trim()


if __name__ == "__main__":
    sys.exit(main())
