"""The shipped schematics hold kit devices and the project's own cells only.

Every instance card in circuits/ must be a subcircuit call (X) of a device that
the kit's ngspice models define, or of a cell that circuits/ defines. The one
exception is an estimated wire load: a C card named cw_* and marked
'$ wire load', which the drawn core's extraction replaces where it exists. An R,
C or L card of any other kind, a source, a switch or a controlled source is an
ideal element and fails, unless signoff/pending lists it as a miss under the key
ideal_card_<file>_<card> (printed, and it must still be there)."""

import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = sorted((ROOT / "circuits").glob("*.spice"))
CASES = ROOT / "tests" / "cases"
PENDING = ROOT / "signoff" / "pending"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def cards(path):
    """(line number, card text, comment) of each card, continuation lines joined."""
    joined = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text, _, comment = line.partition("$")
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not joined:
                raise ValueError(f"{path.name}:{number}: continuation without a card")
            start, body, note = joined[-1]
            joined[-1] = (start, body + " " + text.lstrip()[1:], note + comment)
        else:
            joined.append((number, text.strip(), comment))
    return joined


def subckt_names(paths):
    names = set()
    for path in paths:
        for _, body, _ in cards(path):
            words = body.lower().split()
            if words[0] == ".subckt":
                names.add(words[1])
    return names


def kit_devices():
    libs = sorted(MODELS.glob("*.lib"))
    if not libs:
        raise FileNotFoundError(f"no ngspice model files under {MODELS}")
    names = set()
    for lib in libs:
        names.update(m.lower() for m in re.findall(r"^\s*\.subckt\s+(\S+)", lib.read_text(errors="replace"), re.M | re.I))
    return names


def called(body):
    """Subcircuit name of an X card: the last word before the first parameter."""
    words = body.split()[1:]
    names = [word for word in words if "=" not in word]
    first = next((i for i, word in enumerate(words) if "=" in word), len(words))
    if first == 0 or not names:
        raise ValueError(f"no subcircuit name in '{body}'")
    return words[first - 1].lower()


def foreign(paths, allowed):
    """Cards that are neither a call of an allowed subcircuit nor a wire load."""
    found = []
    for path in paths:
        for number, body, comment in cards(path):
            kind = body[0].lower()
            if kind == ".":
                continue
            where = f"{path.name}:{number}: {body}"
            if kind == "x":
                if called(body) not in allowed:
                    found.append(where)
            elif kind == "c" and body.lower().startswith("cw_") and "wire load" in comment:
                continue
            else:
                found.append(where)
    return found


def miss_key(where):
    """Key of a found card in signoff/pending: ideal_card_<file stem>_<card name>."""
    name, _, card = where.partition(":")
    return f"ideal_card_{Path(name).stem}_{card.split(': ', 1)[1].split()[0].lower()}"


def listed_misses():
    return {line.split()[0] for line in PENDING.read_text().splitlines()
            if line.strip() and line.split()[0].startswith("ideal_card_")}


def test_shipped_schematics_hold_only_kit_devices_and_wire_loads():
    allowed = kit_devices() | subckt_names(CIRCUITS)
    found = foreign(CIRCUITS, allowed)
    listed = listed_misses()
    for where in found:
        if miss_key(where) in listed:
            print(f"listed miss, in signoff/pending: {where}")
    assert [where for where in found if miss_key(where) not in listed] == []
    # a listed miss whose card has gone must leave the list
    assert listed - {miss_key(where) for where in found} == set()


def test_an_ideal_card_in_a_cell_is_found():
    case = CASES / "ideal_cards.spice"
    allowed = kit_devices() | subckt_names([case])
    assert [line.split(":")[1] for line in foreign([case], allowed)] == ["6", "7", "8", "9", "11"]


def test_a_device_of_no_kit_is_found():
    case = CASES / "ideal_cards.spice"
    assert "nokit_cap" not in kit_devices()
    assert any("nokit_cap" in where for where in foreign([case], kit_devices() | subckt_names([case])))


def test_miss_key_names_the_file_and_card():
    assert miss_key("zcd.spice:84: cldum ldum vss 54f") == "ideal_card_zcd_cldum"
