from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def subckt_lines(path, name):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    body, inside = [], False
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            inside, ports = True, words[2:]
        elif inside and words[0] == ".ends":
            return ports, body
        elif inside:
            body.append(words)
    raise AssertionError(f"{path} has no complete .subckt {name}")


def replica(words):
    return words[0].startswith(("brep_", "xrep_"))


def merged(body):
    """Instances with every zero-volt ammeter and every replica removed, each ammeter's two nets joined."""
    body = [words for words in body if not replica(words)]
    alias = {}
    for words in body:
        if words[0].startswith("v") and len(words) == 4 and words[3] in ("0", "dc0"):
            alias[words[1]] = words[2]
    kept = []
    for words in body:
        if words[0].startswith("v") and words[1] in alias:
            continue
        kept.append(tuple(alias.get(word, word) for word in words))
    return sorted(kept)


def test_probed_wiring_equals_the_macro():
    ports, macro = subckt_lines(ROOT / "spice/wavmir.spice", "wavmir")
    probed_ports, probed = subckt_lines(ROOT / "benches/wavmir_probed.spice", "wavmir_probed")
    assert ports == probed_ports
    assert merged(probed) == merged(macro)


def test_probed_copy_holds_the_two_ammeters():
    _, probed = subckt_lines(ROOT / "benches/wavmir_probed.spice", "wavmir_probed")
    names = {words[0] for words in probed if words[0].startswith("v")}
    assert names == {"vion_ref", "viop_ref"}


def test_a_changed_filter_is_seen(tmp_path):
    text = (ROOT / "benches/wavmir_probed.spice").read_text().replace("wavmir_filter_n", "wavmir_filter_p", 1)
    changed = tmp_path / "probed.spice"
    changed.write_text(text)
    _, macro = subckt_lines(ROOT / "spice/wavmir.spice", "wavmir")
    _, probed = subckt_lines(changed, "wavmir_probed")
    assert merged(probed) != merged(macro)


def test_replicas_only_sense_the_macro():
    _, probed = subckt_lines(ROOT / "benches/wavmir_probed.spice", "wavmir_probed")
    replicas = [words for words in probed if replica(words)]
    assert len([words for words in replicas if words[0].startswith("xrep_")]) == 11
    sensed = set()
    for words in replicas:
        if words[0].startswith("brep_"):
            assert words[2] == "0" and words[3].startswith("v=v(")
            sensed.add(words[1])
    for words in replicas:
        if words[0].startswith("xrep_"):
            assert all(node in sensed or node == "0" for node in words[1:5]), " ".join(words)


def deck_lines(path):
    """Lines of a deck after its title, with its includes read in place, except the probed copy of the macro."""
    lines = []
    for raw in path.read_text().splitlines()[1:]:
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.lower().split()
        if words[0] == ".include" and words[1] != "benches/wavmir_probed.spice":
            lines += deck_lines(ROOT / words[1])
        else:
            lines.append(" ".join(words))
    return lines


def macro_form(lines):
    """A probed deck as it reads around the macro itself, which has no ammeter in the reference feed."""
    kept = []
    for line in lines:
        if line == ".include benches/wavmir_probed.spice":
            continue
        if line.startswith("xdut "):
            line = line.replace(" wavmir_probed", " wavmir")
        kept.append(line.replace(" i(v.xdut.vion_ref)", ""))
    return kept


def test_macro_ripple_deck_runs_the_ripple_testbench():
    macro = deck_lines(ROOT / "benches/macro_ripple.sp")
    assert macro == macro_form(deck_lines(ROOT / "benches/ripple.sp"))
    assert [line for line in macro if line.startswith("xdut ")][0].split()[-1] == "wavmir"


def test_a_changed_ripple_deck_is_seen(tmp_path):
    changed = tmp_path / "macro_ripple.sp"
    changed.write_text((ROOT / "benches/macro_ripple.sp").read_text().replace("tran 1n 40u 0 2.5n", "tran 1n 40u 0 5n", 1))
    assert deck_lines(changed) != macro_form(deck_lines(ROOT / "benches/ripple.sp"))
