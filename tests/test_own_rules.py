"""The own rule decks (rules/latchup.drc and rules/wide_space.drc) on small layouts with known counts."""

import klayout.db as db
import pytest

from beicor.layout_rules import RuleError, markers
from conftest import CASES

DECKS = {"LU.b": "latchup.drc"}
DECKS.update({f"M{n}.{kind}": "wide_space.drc" for n in range(1, 6) for kind in ("wide", "wide10")})
DECKS["TM2.wide"] = "wide_space.drc"


def read_cases(path):
    cases, case = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "case" and len(words) == 2:
            case = cases.setdefault(words[1], {"boxes": [], "expect": {}})
        elif case is not None and words[0] == "box" and len(words) == 6:
            layer, datatype = (int(part) for part in words[1].split("/"))
            case["boxes"].append(((layer, datatype), [float(word) for word in words[2:]]))
        elif case is not None and words[0] == "expect" and len(words) == 3 and words[1] in DECKS:
            case["expect"][words[1]] = int(words[2])
        else:
            raise ValueError(f"{path.name}:{number}: unreadable line {line!r}")
    if not cases or any(not case["expect"] for case in cases.values()):
        raise ValueError(f"{path.name}: a case without an expectation")
    return cases


def write_layout(boxes, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for (layer, datatype), (x1, y1, x2, y2) in boxes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))


CASE_LIST = read_cases(CASES / "own_rules.txt")


@pytest.mark.parametrize("name", sorted(CASE_LIST))
def test_case_count(name, tmp_path):
    case = CASE_LIST[name]
    gds = tmp_path / f"{name}.gds"
    write_layout(case["boxes"], gds)
    for deck in sorted({DECKS[rule] for rule in case["expect"]}):
        found = markers(deck, gds, "TOP", tmp_path / f"{deck}.lyrdb")
        for rule, count in case["expect"].items():
            if DECKS[rule] == deck:
                assert found.get(rule, 0) == count, f"{name}: {rule}"


def test_missing_layout_fails(tmp_path):
    with pytest.raises(RuleError, match="klayout failed"):
        markers("latchup.drc", tmp_path / "none.gds", "TOP", tmp_path / "none.lyrdb")


def test_garbled_case_line_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("case one\nbox 1/0 0 0 1\nexpect LU.b 0\n")
    with pytest.raises(ValueError, match="unreadable line"):
        read_cases(garbled)
