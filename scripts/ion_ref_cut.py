"""Sink row, sink impedance and supply step of the whole macro, read through an ammeter cut into its ion_ref.

The benches read the core current at vion_ref, which only the bench-only wrapper
wavmir_probed has. Here the same decks place wavmir itself, and the ammeter goes into
the netlist that signoff prepared, at the drains of the core's ion_ref feed cascode.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngraw  # noqa: E402
import post  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ["compliance", "zout", "step"]

# the feed cascode's cell and source net, in the flat extraction and in the schematic
PLACES = [("wavmir", "xcore_pref"), ("wavmir_core", "pref")]

# ion_ref may come back under a subcell's label, or in pieces from a resistance extraction
REFERENCE_NET = re.compile(r"(?:\w+_)?ion_ref(?:__\w+)?")
FEED = "ion_ref_feed"
AMMETER = "vion_ref"


class CutError(Exception):
    pass


def statements(lines):
    """[first, last, words] of every statement, continuation lines joined and comments left out."""
    found = []
    for index, line in enumerate(lines):
        if line.startswith("+") and found:
            found[-1][1] = index
            found[-1][2] += line[1:].split()
        elif line.strip() and not line.lstrip().startswith("*"):
            found.append([index, index, line.split()])
    return found


def subcircuits(lines):
    """{name: (header statement, body statements)} of a netlist, names in lower case."""
    cells = {}
    current = None
    for statement in statements(lines):
        keyword = statement[2][0].lower()
        if keyword == ".subckt":
            current = statement[2][1].lower()
            cells[current] = (statement, [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(statement)
    return cells


def feed_devices(body, pref, pieces=False):
    """(statement, index of the ion_ref-side word) of every MOS with one channel terminal on pref and the other on ion_ref.

    Extraction may swap drain and source, so either channel terminal may be on pref. With pieces, a piece of pref
    from a resistance extraction (pref__...) counts as pref.
    """
    found = []
    for statement in body:
        words = statement[2]
        if words[0][0].lower() != "x" or len(words) < 6 or "mos" not in words[5].lower():
            continue
        for near, far in ((3, 1), (1, 3)):
            on_pref = words[near].lower() == pref or (pieces and words[near].lower().startswith(pref + "__"))
            if on_pref and REFERENCE_NET.fullmatch(words[far].lower()):
                found.append((statement, far))
                break
    return found


def unused_net(body, name):
    taken = {word.lower() for statement in body for word in statement[2]}
    candidate, count = name, 0
    while candidate in taken:
        count += 1
        candidate = f"{name}_{count}"
    return candidate


def instance_cell(words):
    """Index of the subcircuit name in an instance line, the last word before any parameter."""
    plain = [index for index, word in enumerate(words) if "=" not in word]
    return plain[-1]


def cut(text, pieces=False):
    """The netlist with the 0 V source vion_ref in .subckt wavmir, carrying exactly the current of the core's ion_ref feed cascode.

    A resistance extraction leaves each finger of the cascode on a piece of its own of pref and of ion_ref. With
    pieces, those fingers' ion_ref sides are joined at the ammeter, which then feeds the first finger's piece, so
    only the few ohms of ion_ref wiring between the fingers' drains leave the netlist.
    """
    lines = text.split("\n")
    cells = subcircuits(lines)
    if "wavmir" not in cells:
        raise CutError("the netlist has no .subckt wavmir")
    for cell, pref in PLACES:
        found = feed_devices(cells[cell][1], pref, pieces and cell == "wavmir") if cell in cells else []
        if found:
            break
    else:
        raise CutError("no MOS has one channel terminal on ion_ref and the other on xcore_pref in .subckt wavmir "
                       "or on pref in .subckt wavmir_core, so the core's ion_ref feed cascode was not found")
    if not pieces and len(feed_devices(cells[cell][1], pref, True)) > len(found):
        raise CutError(f"some fingers of the ion_ref feed cascode sit on pieces of {pref}, as in a resistance "
                       "extraction, so a cut on the whole net would miss them")
    nets = [statement[2][far].lower() for statement, far in found]
    if pieces and cell == "wavmir":
        nets = nets[:1]
    nets = sorted(set(nets))
    if len(nets) > 1:
        raise CutError(f"the ion_ref feed cascode in .subckt {cell} has its ion_ref side on {len(nets)} nets "
                       f"({', '.join(nets)}), so one ammeter cannot carry its whole current")
    if any(statement[2][0].lower() == AMMETER for statement in cells["wavmir"][1]):
        raise CutError(f".subckt wavmir already holds {AMMETER}")

    edits = {}
    feed = unused_net(cells[cell][1], FEED)
    for statement, far in found:
        words = list(statement[2])
        words[far] = feed
        edits[statement[0]] = (statement[1], [" ".join(words)])

    if cell == "wavmir":
        first, last = found[-1][0][:2]
        edits[first] = (last, edits[first][1] + [f"{AMMETER} {feed} {nets[0]} 0"])
        return rewritten(lines, edits)

    # the cascode sits in the core, so its drains leave the core on a port of their own and the
    # ammeter joins that port to ion_ref in wavmir, where every bench reads it
    header, _ = cells[cell]
    ports = [word.lower() for word in header[2][2:] if "=" not in word]
    if nets[0].lower() not in ports:
        raise CutError(f"{nets[0]} is no port of .subckt {cell}, so the feed current cannot be read outside it")
    edits[header[0]] = (header[1], [" ".join(header[2][:2 + len(ports)] + [feed] + header[2][2 + len(ports):])])
    instances = [statement for statement in cells["wavmir"][1]
                 if statement[2][0][0].lower() == "x" and statement[2][instance_cell(statement[2])].lower() == cell]
    if len(instances) != 1:
        raise CutError(f".subckt wavmir places {cell} {len(instances)} times, where exactly one core was expected")
    statement = instances[0]
    words = list(statement[2])
    position = instance_cell(words)
    outer = words[1 + ports.index(nets[0].lower())]
    outer_feed = unused_net(cells["wavmir"][1], FEED)
    words[position:position] = [outer_feed]
    edits[statement[0]] = (statement[1], [" ".join(words), f"{AMMETER} {outer_feed} {outer} 0"])
    return rewritten(lines, edits)


def rewritten(lines, edits):
    """lines with each statement of edits, {first: (last, new lines)}, replaced."""
    out = []
    index = 0
    while index < len(lines):
        if index in edits:
            last, new = edits[index]
            out.extend(new)
            index = last + 1
        else:
            out.append(lines[index])
            index += 1
    return "\n".join(out)


def derived_deck(name, header, cells):
    """benches/NAME.sp placing wavmir from cells in place of wavmir_probed."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    changes = [
        (r"(?m)^\.include benches/wavmir_probed\.spice$", lambda _: f".include {header}\n.include {cells}"),
        (r"(?m)^\.include benches/loads\.spice$", lambda _: f".include {ROOT}/benches/loads.spice"),
        (r"(?m)^(xdut .*) wavmir_probed$", lambda match: f"{match.group(1)} wavmir"),
        (r"(?m)^\.control$", lambda _: ".control\nset num_threads=1"),
    ]
    for pattern, replacement in changes:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise CutError(f"benches/{name}.sp has {count} lines matching {pattern}, where the derived deck needs one")
    title, rest = text.split("\n", 1)
    return f"{title}, whole macro with vion_ref cut into ion_ref\n{rest}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--pieces", action="store_true",
                        help="join the feed's fingers on the pieces of a resistance-extracted ion_ref at the ammeter")
    parser.add_argument("--only", choices=BENCHES, action="append", help="run this testbench alone (may repeat)")
    args = parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    cells = folder / "cut.spice"
    cells.write_text(cut(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), args.pieces))

    failed = []
    for name in args.only or BENCHES:
        try:
            ngraw.batch(folder, name, derived_deck(name, header, cells), timeout=1800)
            getattr(post, name)()
        except (CutError, ngraw.RawError, measure.MeasureError, KeyError, OSError, subprocess.TimeoutExpired) as error:
            print(f"ion_ref_cut {name} failed: {error}", file=sys.stderr)
            failed.append(name)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CutError, KeyError, OSError) as error:
        print(f"ion_ref_cut failed: {error}", file=sys.stderr)
        sys.exit(1)
