"""Merge parallel fingers of an extracted netlist.

Magic lists every drawn finger as a device of its own. Fingers with the same model, length,
gate, body and channel nodes (in either orientation) are one device of the schematic's `ng`
form: they become one device with the summed width, junction areas and perimeters, and `ng`
set to the number of fingers. `m` is never used, since copies made with `m` share one
mismatch draw. A dummy, whose four terminals are one net, is dropped as LVS drops it, and so
is a dummy resistor, whose ends and body are one net. Every other line, the parasitic
capacitors, MIM capacitors and resistors among them, is kept as it is.

The junctions of wells tied to signal nets, which the drawing writes beside its GDS and Magic
does not extract, go before the `.ends` of a second copy. Sign-off takes only a netlist that
matches the schematic, so that copy serves the runs that count the junctions.
"""

import re
import sys
from pathlib import Path

_DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\S+)((?:\s+\S+=\S+)*)\s*$")
_CAPACITOR = re.compile(r"^X\S+\s+\S+\s+\S+\s+cap_\S+(?:\s+\S+=\S+)*\s*$")
_RESISTOR = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(?:rppd|rhigh|rsil)(?:\s+\S+=\S+)*\s*$")
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
_SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(ValueError):
    """The netlist holds a device line that cannot be read."""


def number(text):
    """A SPICE number with an optional scale suffix (0.5u, 1.68e-6, 0.17p)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise MergeError(f"not a number: {text!r}")
    return float(match.group(1)) * _SUFFIX[match.group(2)]


def parse_device(line):
    """(name, drain, gate, source, body, model, {parameter: text}) of a MOS line, or None."""
    if not line.startswith("X"):
        return None
    match = _DEVICE.match(line)
    if not match:
        raise MergeError(f"unreadable device line: {line!r}")
    name, drain, gate, source, body, model, rest = match.groups()
    params = dict(item.split("=", 1) for item in rest.split())
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{name} has no {key}: {line!r}")
    return name, drain, gate, source, body, model, params


def merge(lines):
    """The netlist's lines with every group of parallel fingers as one device."""
    groups = {}
    order = []
    out = []
    kept = 0
    for line in lines:
        if line.startswith("+"):
            raise MergeError(f"continuation lines are not read: {line!r}")
        if _CAPACITOR.match(line.strip()):
            out.append(line.rstrip("\n"))
            kept += 1
            continue
        resistor = _RESISTOR.match(line.strip())
        if resistor:
            if len(set(resistor.groups())) > 1:
                out.append(line.rstrip("\n"))
                kept += 1
            continue
        device = parse_device(line.strip())
        if device is None:
            out.append(line.rstrip("\n"))
            continue
        name, drain, gate, source, body, model, params = device
        if drain == gate == source == body:
            continue
        ends = tuple(sorted((drain, source)))
        key = (model, gate, body, ends, number(params["l"]))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate,
                           "body": body, "model": model, "l": params["l"], "ng": 0,
                           "extra": {k: v for k, v in params.items()
                                     if k not in _SUMMED + ("l", "ng", "m")},
                           **{k: 0.0 for k in _SUMMED}}
            order.append(key)
            out.append(key)
        group = groups[key]
        if "m" in params and number(params["m"]) != 1:
            raise MergeError(f"{name} carries m={params['m']}")
        swapped = drain != group["drain"]
        for k in _SUMMED:
            source_key = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(k, k) if swapped else k
            group[k] += number(params.get(source_key, "0"))
        group["ng"] += int(number(params.get("ng", "1")))
    text = []
    for item in out:
        if isinstance(item, tuple):
            text.append(device_line(groups[item]))
        else:
            text.append(item)
    return text, len(order) + kept


def device_line(group):
    """One merged device in the extracted netlist's form."""
    summed = " ".join(f"{k}={group[k]:.6g}" for k in ("ad", "pd", "as", "ps"))
    extra = "".join(f" {k}={v}" for k, v in group["extra"].items())
    return (f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['body']} "
            f"{group['model']} {summed} w={group['w']:.6g} l={group['l']} ng={group['ng']}{extra}")


def add_wells(lines, wells):
    """The merged netlist with the drawing's well junctions before its one .ends."""
    junctions = [line for line in wells if line.strip() and not line.startswith("*")]
    for line in junctions:
        if not re.fullmatch(r"Xwell_\S+ \S+ \S+ \S+ isolbox( \S+=\S+)+", line.strip()):
            raise MergeError(f"unreadable well junction: {line!r}")
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise MergeError(f"{len(ends)} .ends lines where the well junctions go before one")
    note = "* well junctions from the drawing, which Magic's extraction does not carry"
    return lines[:ends[0]] + ([note] + junctions if junctions else []) + lines[ends[0]:], len(junctions)


def main(argv):
    if len(argv) != 5:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice WELLS WITH_WELLS.spice",
              file=sys.stderr)
        return 2
    source, target, wells, with_wells = map(Path, argv[1:])
    try:
        lines = source.read_text().splitlines()
        devices = sum(1 for line in lines if line.startswith("X"))
        if devices == 0:
            raise MergeError(f"{source} holds no device")
        merged, count = merge(lines)
        junctions, added = add_wells(merged, wells.read_text().splitlines())
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    target.write_text("\n".join(merged) + "\n")
    with_wells.write_text("\n".join(junctions) + "\n")
    print(f"merge_fingers: {source.name}: {devices} fingers into {count} devices;"
          f" {added} well junctions in {with_wells.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
