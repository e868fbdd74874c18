"""Running the project's benches from Python, inside a command bench of signoff.

A command bench gets the corner's model header and the leaf cells' netlist from signoff
($SIGNOFF_HEADER, $SIGNOFF_NETLIST). The decks written here include both, then the bench
text from benches/ with its own includes inlined, so that the channel top and its d_cosim
model are found from the run folder.
"""

import os
import re
import subprocess
from pathlib import Path

from obels.reads import ReadError, load

ROOT = Path(__file__).resolve().parent.parent
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class SimError(RuntimeError):
    """A simulation did not run to its end, or left no readable result."""


def expand(text, root=ROOT):
    """Put the project root and the kit root in place of $ROOT and $PDK_ROOT."""
    pdk_root = os.environ.get("PDK_ROOT")
    if "$PDK_ROOT" in text and not pdk_root:
        raise SimError("PDK_ROOT is not set")
    text = text.replace("$ROOT", str(root))
    if pdk_root:
        text = text.replace("$PDK_ROOT", pdk_root)
    return text


def inline(path, root=ROOT):
    """A project file's text with its project includes inlined; kit includes stay."""
    path = Path(path)
    if not path.is_absolute():
        path = root / path
    if not path.is_file():
        raise SimError(f"no such file: {path}")
    lines = []
    for line in expand(path.read_text(), root).splitlines():
        match = _INCLUDE.match(line)
        if match and not Path(match.group(1)).is_absolute():
            lines.append(inline(match.group(1), root))
        else:
            lines.append(line)
    return "\n".join(lines)


class Session:
    """Decks run in one folder at one corner, with signoff's header and netlist."""

    def __init__(self, folder=None, header=None, netlist=None, root=ROOT):
        env = os.environ
        self.root = Path(root)
        self.folder = Path(folder or env.get("SIGNOFF_DIR") or ".").resolve()
        self.header = header or env.get("SIGNOFF_HEADER")
        self.netlist = netlist or env.get("SIGNOFF_NETLIST")
        if not self.header or not self.netlist:
            raise SimError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's files")
        for name in (self.header, self.netlist):
            if not Path(name).is_file():
                raise SimError(f"no such file: {name}")
        self.folder.mkdir(parents=True, exist_ok=True)
        self._write_spiceinit()
        self.runs = 0

    def _write_spiceinit(self):
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise SimError("PDK_ROOT is not set")
        osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        for name in OSDI:
            if not (osdi / name).is_file():
                raise SimError(f"missing OSDI model {osdi / name}")
            lines.append(f"osdi {osdi / name}")
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def deck(self, bench, replace=None, temp=None):
        """A bench's text with the corner header and cells, and some lines replaced."""
        body = inline(bench, self.root)
        for old, new in (replace or {}).items():
            if body.count(old) != 1:
                raise SimError(f"{bench}: expected exactly one line {old!r}")
            body = body.replace(old, new)
        head = [f"* {Path(bench).stem} from the trim search", f".include {self.header}"]
        if temp is not None:
            head.append(f".temp {temp}")
        head.append(f".include {self.netlist}")
        return "\n".join(head) + "\n" + body + "\n"

    def run(self, name, text, reads, required=()):
        """Run one deck and return its reads file as {name: value}."""
        self.runs += 1
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        result = self.folder / reads
        deck.write_text(text)
        if result.exists():
            result.unlink()
        print(f"run {self.runs}: {name}", flush=True)
        with open(log, "w") as handle:
            status = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle,
                stderr=subprocess.STDOUT, check=False,
            ).returncode
        if status != 0:
            raise SimError(f"{name}: ngspice exited {status}, see {log}")
        try:
            return load(result, required)
        except ReadError as error:
            raise SimError(f"{name}: {error}, see {log}") from None
