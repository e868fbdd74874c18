"""The S/H's rows with the junctions of its signal-net wells, which sign-off cannot carry.

The PMOS follower's n-well sits on fsrc and the NMOS follower's isolated p-well on SHOUT.
Magic extracts no well junction, and sign-off takes only a netlist that matches the schematic,
so the signed-off runs simulate the S/H without them. This command bench (make well-junctions)
runs `sh_gain` and `sample_hold` at the corner on the leaf cells' netlist from signoff, once as
it is and once with the S/H's subcircuit taken from the copy that carries the drawing's
junctions (build/extracted/sample_hold.wells.spice), and holds the rows `sh_gain_match` and
`sh_range` of signoff/obels.toml (their limits and temperatures) on the second. It prints each
figure both ways and exits 1 when a run leaves no figure or a row is missed with the junctions.
"""

import re
import sys
import tomllib

from obels.sim import ROOT, Session, SimError

WELLS_NETLIST = ROOT / "build/extracted/sample_hold.wells.spice"
CONFIG = ROOT / "signoff/obels.toml"
READS = "well_reads.txt"
# row: (bench deck, figure, the deck's line after which the figure is printed to READS)
ROWS = {
    "sh_gain_match": ("benches/sh_gain.sp", "gain_match_pct", 'echo "gain_match_pct = $&gain_match_pct"'),
    "sh_range": ("benches/sample_hold.sp", "range_gain_error_pct",
                 "print range_low_v range_high_v range_gain_error_pct"),
}


def subcircuit(text, name):
    """The lines of one .subckt block, from its header to its .ends."""
    match = re.findall(rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*$", text, re.M | re.S | re.I)
    if len(match) != 1:
        raise SimError(f"{len(match)} subcircuits {name} where one was expected")
    return match[0]


def swap_in(netlist, replacement, name="sample_hold"):
    """The netlist with one subcircuit replaced by the same-named one of another text."""
    return netlist.replace(subcircuit(netlist, name), subcircuit(replacement, name))


def run(session, label, deck, figure, after, temp):
    """One bench run in the session's folder; the row's figure."""
    name = f"{label}_{deck.split('/')[-1][:-3]}" + ("" if temp is None else f"_{temp}")
    text = session.deck(deck, replace={after: f"{after}\nprint {figure} > {READS}"}, temp=temp)
    return session.run(name, text, READS, (figure,))[figure]


def main():
    limits = {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}
    plain = Session()
    text = open(plain.netlist).read()
    with_wells = plain.folder / "cells_with_wells.spice"
    with_wells.write_text(swap_in(text, WELLS_NETLIST.read_text()))
    if "Xwell_" not in subcircuit(with_wells.read_text(), "sample_hold"):
        raise SimError(f"{WELLS_NETLIST} carries no well junction")
    wells = Session(netlist=str(with_wells))
    missed = 0
    for row, (deck, figure, after_line) in ROWS.items():
        limit = limits[row]["max"]
        for temp in limits[row].get("at", {}).get("temp", [None]):
            before = run(plain, "plain", deck, figure, after_line, temp)
            after = run(wells, "wells", deck, figure, after_line, temp)
            at = "" if temp is None else f"_{temp}c".replace("-", "m")
            print(f"{row}{at}_without = {before:.6g}")
            print(f"{row}{at}_with_wells = {after:.6g}")
            missed += after > limit
    print(f"rows_missed_with_wells = {missed}")
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, SimError) as error:
        print(f"well_junctions: {error}", file=sys.stderr)
        sys.exit(1)
