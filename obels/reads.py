"""Reading the `name = value` files that the benches write."""

import math
import re
from pathlib import Path

_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ReadError(ValueError):
    """A bench's output could not be read as the figures it should hold."""


def parse(text, required=()):
    """Return {name: float} from `name = value` lines; fail on anything else."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = _LINE.match(line)
        if not match:
            raise ReadError(f"line {number} is not 'name = value': {line!r}")
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise ReadError(f"line {number}: {name} is not a number: {raw!r}") from None
        if not math.isfinite(value):
            raise ReadError(f"line {number}: {name} is not finite: {raw!r}")
        values[name.lower()] = value
    missing = [name for name in required if name not in values]
    if missing:
        raise ReadError("missing reads: " + ", ".join(missing))
    return values


def load(path, required=()):
    """Parse a reads file; a missing file fails."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"no reads file at {path}")
    return parse(path.read_text(), required)
