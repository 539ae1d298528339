"""SPICE netlist reader"""

import os
import re
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
MIM = "sky130_fd_pr__cap_mim_m3_1"
GROUNDS = ("0", "gnd")
# A word, with any {expression} or 'expression' in it kept whole
WORD = re.compile(r"(?:\{[^}]*\}|'[^']*'|[^\s{'])+")


class NetlistError(Exception):
    pass


def number(word):
    """A SPICE number with its scale suffix and any unit letters after it."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", word.strip().lower())
    if not match:
        raise NetlistError(f"{word!r} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)


# Cards

def lines_to_cards(lines, source="the netlist"):
    """Cards with continuations joined and comments, control blocks and all after .end left out; case is kept."""
    cards, control = [], False
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        line = re.sub(r"(^|\s)[$;].*", "", line).strip()
        if not line:
            continue
        word = line.split()[0].lower()
        if control:
            control = word != ".endc"
            continue
        if word == ".control":
            control = True
            continue
        if line.startswith("+"):
            if not cards:
                raise NetlistError(f"a continuation line opens {source}")
            cards[-1] += " " + line[1:].strip()
            continue
        if word == ".end":
            break
        cards.append(line)
    return cards


def cards(text, title=False, source="the netlist"):
    """The cards of a netlist's text, after its title line if it has one."""
    return lines_to_cards(text.split("\n")[1 if title else 0:], source)


def is_kit_file(path):
    kit = os.environ.get("PDK_ROOT")
    resolved = str(path.resolve())
    return "/libs.tech/" in resolved or bool(kit) and resolved.startswith(str(Path(kit).resolve()) + "/")


def include_target(card):
    words = card.split(None, 1)
    return words[1].strip().strip("\"'") if len(words) > 1 else ""


def read_cards(path, folder, title, chain=()):
    """The cards of a SPICE file in lower case, with the project's includes read in place.

    An include is looked for in folder first and then beside the file that names it.
    The kit's model files are left out.
    """
    path = path.resolve()
    if path in chain:
        raise NetlistError(f"{path} includes itself")
    found = []
    for card in cards(path.read_text(errors="replace"), title, path):
        if card.split()[0].lower() not in (".include", ".inc"):
            found.append(card.lower())
            continue
        name = include_target(card)
        place = Path(name) if Path(name).is_absolute() else folder / name
        if not place.is_file() and not Path(name).is_absolute():
            place = path.parent / name
        if not place.is_file():
            raise NetlistError(f"{path} includes {name}, which is missing")
        if not is_kit_file(place):
            found += read_cards(place, folder, False, (*chain, path))
    return found


# Subcircuits and instances

def words_of(card):
    """The words of a card, with blanks around = taken out."""
    return WORD.findall(re.sub(r"\s*=\s*", "=", card))


def leading(words):
    """The words before the first parameter."""
    head = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        head.append(word)
    return head


def structure(found, source="the netlist"):
    """Top-level cards, each subcircuit's ports and cards by lower-case name, and the .global nodes.

    A nested .subckt is read as one of its own, and the first of two with the same name is kept.
    """
    top, cells, shared, open_ = [], {}, set(), []
    for card in found:
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"cannot read {card!r}")
            open_.append((words[1].lower(), leading(words_of(card)[2:]), []))
        elif head == ".ends":
            if not open_:
                raise NetlistError(f".ends without .subckt in {source}")
            name, ports, body = open_.pop()
            cells.setdefault(name, (ports, body))
        elif head == ".global":
            shared.update(word.lower() for word in words[1:])
        else:
            (open_[-1][2] if open_ else top).append(card)
    if open_:
        raise NetlistError(f".subckt {open_[-1][0]} has no .ends")
    return top, cells, shared


def subcircuits(text):
    """Each .subckt of a netlist's text as its ports and its cards, by lower-case name."""
    return structure(cards(text))[1]


def read_netlist(deck, folder):
    """The top-level cards, subcircuits and .global nodes of a deck with its includes, in lower case."""
    if not deck.is_file():
        raise NetlistError(f"{deck} is missing")
    return structure(read_cards(deck, folder, True), deck)


def instance(card):
    """Name, nodes, subcircuit or model, and parameters of an X card; names in lower case."""
    words = words_of(card)
    head = leading(words[1:])
    if len(head) < 2:
        raise NetlistError(f"cannot read the instance {card!r}")
    parameters = {key.lower(): value for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
    return words[0].lower(), [node.lower() for node in head[:-1]], head[-1].lower(), parameters


def flatten(found, cells, shared, path="", ports=None, depth=0):
    """The leaf MOS and MIM devices under the X cards of found, with their nodes as the data names them."""
    if depth > 50:
        raise NetlistError(f"subcircuits nest too deep at {path}")
    ports = ports or {}

    def node(name):
        if name in ports:
            return ports[name]
        if name in GROUNDS or name in shared or not path:
            return "0" if name in GROUNDS else name
        return f"{path}.{name}"

    devices = []
    for card in found:
        if card[0].lower() != "x":
            continue
        name, nodes, model, _ = instance(card)
        full = f"{path}.{name}" if path else name
        mapped = [node(word) for word in nodes]
        kind = next((kind for kind in ("nfet", "pfet", "cap_mim_m3") if model.startswith(f"sky130_fd_pr__{kind}")), None)
        if kind:
            count = 2 if kind == "cap_mim_m3" else 4
            if len(mapped) != count:
                raise NetlistError(f"{full} ({model}) has {len(mapped)} terminals, not {count}")
            devices.append((kind, full, mapped))
        elif model in cells:
            inner, body = cells[model]
            inner = [port.lower() for port in inner]
            if len(inner) != len(mapped):
                raise NetlistError(f"{full} gives {len(mapped)} nodes to {model}, which has {len(inner)} ports")
            devices += flatten(body, cells, shared, full, dict(zip(inner, mapped)), depth + 1)
        elif not model.startswith("sky130_fd_pr__"):
            raise NetlistError(f"{full} calls {model}, which is not defined")
    return devices


# Flying capacitor

def is_between(nodes, first, second):
    return len(nodes) == 2 and {node.lower() for node in nodes} == {first.lower(), second.lower()}


def flying_capacitor(cells, top="ct", bottom="cb"):
    """Cf's parts in each cell: MIM units by (w, l) and plain capacitors in farad."""
    units, plain, found = {}, 0.0, 0
    for cell, (ports, body) in cells.items():
        names = [port.lower() for port in ports]
        if top not in names or bottom not in names:
            continue
        for card in body:
            kind = card[0].lower()
            if kind == "x":
                _, nodes, model, values = instance(card)
                if model == MIM and is_between(nodes, top, bottom):
                    size = (number(values.get("w", "1")), number(values.get("l", "1")))
                    count = number(values.get("m", "1")) * number(values.get("mult", "1"))
                    units[size] = units.get(size, 0) + count
                    found += 1
            elif kind == "c":
                words = card.split()
                if len(words) < 4:
                    raise NetlistError(f"cannot read {card!r}")
                if is_between(words[1:3], top, bottom):
                    plain += number(words[3].split("=")[-1])
                    found += 1
    if not found:
        raise NetlistError("no capacitor joins CT and CB in any cell")
    return units, plain


def without_flying_capacitor(cells, names, top="ct", bottom="cb"):
    """Copies of the named cells, renamed NAME_open, with every capacitor from CT to CB left out."""
    text = []
    for name in names:
        if name not in cells:
            raise NetlistError(f"the netlist has no cell {name}")
        ports, body = cells[name]
        kept = []
        for card in body:
            kind = card[0].lower()
            if kind == "x":
                _, nodes, model, _ = instance(card)
                if model == MIM and is_between(nodes, top, bottom):
                    continue
            elif kind == "c" and is_between(card.split()[1:3], top, bottom):
                continue
            kept.append(card)
        text += [f".subckt {name}_open {' '.join(ports)}", *kept, f".ends {name}_open", ""]
    return "\n".join(text)


def capacitance_on(cells, cell, node, ground=("vss", "0", "gnd")):
    """Plain capacitors from node to ground inside one cell, in farad."""
    if cell not in cells:
        raise NetlistError(f"the netlist has no cell {cell}")
    total = 0.0
    for card in cells[cell][1]:
        words = card.split()
        if card[0].lower() == "c" and len(words) >= 4:
            ends = {words[1].lower(), words[2].lower()}
            if node.lower() in ends and ends - {node.lower()} <= set(ground):
                total += number(words[3].split("=")[-1])
    return total
