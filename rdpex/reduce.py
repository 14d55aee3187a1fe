# ==============================================================================
# reduce.py: merge MOSFET fingers of a capacitance-only extraction
# ==============================================================================
import argparse
import dataclasses
import re
import sys
from collections import defaultdict
from pathlib import Path

PROGRAM = "rdpex.reduce"

SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)", re.I)
NODE   = re.compile(r"[^=(){}'\"]+")
KEY    = re.compile(r"[a-z_]\w*", re.I)

MOS_MODEL   = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+", re.I)
OTHER_MODEL = re.compile(r"sky130_fd_pr__(res|cap|diode|npn|pnp)_\w+", re.I)
MOS_SIZES   = ("w", "l", "ad", "as", "pd", "ps")
MOS_COUNTS  = ("m", "nf", "mult")

# signoff writes these into a "c" extraction too: ports drawn as one net, labels
# that a short joined, and a path to ground from floating metal and an untied
# substrate. None is wire resistance, so they are kept as written.
SIGNOFF_TIES = re.compile(r"R(tie\d+|label\d+|float\d+|substrate)", re.I)


class ReduceError(RuntimeError):
    """A netlist that the reducer does not understand; nothing is written."""


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
@dataclasses.dataclass
class Finger:
    name:   str
    drain:  str
    gate:   str
    source: str
    bulk:   str
    model:  str
    length: float
    width:  float       # summed over nf and m
    count:  int         # nf times m
    ad:     float
    as_:    float
    pd:     float
    ps:     float

    @property
    def group(self):
        """Fingers with equal groups share all four nets, model, l and finger width.

        Fingers of unequal width on the same nets stay apart: one instance of their
        mean width would give each of them the wrong size in the model's bins.
        """
        return (self.model.lower(), f"{self.length:.9g}", self.gate, self.bulk,
                frozenset((self.drain, self.source)), f"{self.width / self.count:.9g}")


@dataclasses.dataclass
class Capacitor:
    name:   str
    nodes:  tuple
    farads: float
    text:   str


@dataclasses.dataclass
class Netlist:
    name:       str
    ports:      list
    cards:      list = dataclasses.field(default_factory=list)
    fingers:    list = dataclasses.field(default_factory=list)
    others:     list = dataclasses.field(default_factory=list)
    ties:       list = dataclasses.field(default_factory=list)
    capacitors: list = dataclasses.field(default_factory=list)


def number(word):
    match = NUMBER.fullmatch(word)
    return float(match[1]) * SCALES[match[2].lower()] if match else None


def natural(name):
    return [int(part) if part.isdigit() else part.lower() for part in re.split(r"(\d+)", name)]


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def cards(text, source):
    """(line number, words) of each card, continuation lines joined and comments dropped."""
    found = []
    for row, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise ReduceError(f"{source}:{row}: continuation line with nothing to continue")
            found[-1][1].extend(line[1:].split())
            continue
        found.append((row, line.split()))
    return found


def parameters(words, where):
    name, values = words[0], {}
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if not equals or not KEY.fullmatch(key) or not value:
            raise ReduceError(f"{where}: {name} has '{word}', which is no parameter")
        if key.lower() in values:
            raise ReduceError(f"{where}: {name} gives {key} twice")
        if number(value) is None:
            raise ReduceError(f"{where}: {name} has {key}={value}, which is no number")
        values[key.lower()] = number(value)
    return values


def split_device(words, where):
    """(nodes, model, parameters) of an X or M line."""
    named = [k for k, word in enumerate(words) if "=" not in word]
    if "=" in words[0]:
        raise ReduceError(f"{where}: '{words[0]}' is no element name")
    last = named[-1]
    if last == 0:
        raise ReduceError(f"{where}: {words[0]} has no nodes and no model")
    if named != list(range(last + 1)):
        raise ReduceError(f"{where}: {words[0]} has a parameter before its model")
    nodes, model = words[1:last], words[last]
    if not model.lower().startswith("sky130_fd_pr__"):
        raise ReduceError(f"{where}: {words[0]} names '{model}', which is no sky130_fd_pr__ device")
    for node in nodes:
        if not NODE.fullmatch(node):
            raise ReduceError(f"{where}: {words[0]} has a garbled node '{node}'")
    return nodes, model, parameters([words[0], *words[last + 1:]], where)


def whole(value, key, name, where):
    if value < 1 or value != int(value):
        raise ReduceError(f"{where}: {name} has {key}={value:g}; only a whole count of 1 or more merges")
    return int(value)


def finger(words, where):
    nodes, model, values = split_device(words, where)
    name = words[0]
    if len(nodes) != 4:
        raise ReduceError(f"{where}: {name} has {len(nodes)} terminals; a MOSFET has 4")
    if missing := [key for key in MOS_SIZES if key not in values]:
        raise ReduceError(f"{where}: {name} has no {', '.join(missing)}")
    if strange := sorted(set(values) - set(MOS_SIZES) - set(MOS_COUNTS)):
        raise ReduceError(f"{where}: {name} has {', '.join(strange)}, which the reducer does not merge")
    if values["w"] <= 0 or values["l"] <= 0:
        raise ReduceError(f"{where}: {name} has a size that is not positive")
    if any(values[key] < 0 for key in ("ad", "as", "pd", "ps")):
        raise ReduceError(f"{where}: {name} has a negative junction area or perimeter")

    # mult only scales the kit's mismatch, so a finger with another mult is no copy of its neighbours
    if values.get("mult", 1) != 1:
        raise ReduceError(f"{where}: {name} has mult={values['mult']:g}, which does not merge exactly")
    times = whole(values.get("m", 1), "m", name, where)
    count = whole(values.get("nf", 1), "nf", name, where)

    drain, gate, source, bulk = nodes
    return Finger(name, drain, gate, source, bulk, model, values["l"], values["w"] * times,
                  count * times, *(values[key] * times for key in ("ad", "as", "pd", "ps")))


def capacitor(words, where):
    if len(words) != 4:
        raise ReduceError(f"{where}: a capacitor is written 'Cname node node value', not {len(words)} words")
    name, *nodes, value = words
    if not all(NODE.fullmatch(node) for node in nodes):
        raise ReduceError(f"{where}: {name} has a garbled node")
    if number(value) is None:
        raise ReduceError(f"{where}: {name} has the value '{value}', which is no number")
    return Capacitor(name, tuple(nodes), number(value), " ".join(words))


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReduceError(f"{path}: cannot read it ({error})") from None

    netlist, state, names = None, "before", set()
    for line, words in cards(text, path):
        where, head = f"{path}:{line}", words[0].lower()

        # Dot cards
        if head == ".subckt":
            if state != "before":
                raise ReduceError(f"{where}: a second .subckt; the extraction must be one flat .subckt")
            if len(words) < 2 or any("=" in word for word in words[1:]):
                raise ReduceError(f"{where}: the .subckt line needs a name and ports only")
            netlist = Netlist(words[1], words[2:], cards=(netlist.cards if netlist else []))
            state = "inside"
        elif head == ".ends":
            if state != "inside":
                raise ReduceError(f"{where}: .ends with no .subckt open")
            if len(words) > 2 or len(words) == 2 and words[1].lower() != netlist.name.lower():
                raise ReduceError(f"{where}: '{' '.join(words)}' does not close .subckt {netlist.name}")
            state = "after"
        elif head == ".end" and state == "after":
            state = "end"
        elif head == ".global" and state == "before":
            netlist = netlist or Netlist("", [])
            netlist.cards.append(" ".join(words))
        elif head.startswith("."):
            raise ReduceError(f"{where}: {words[0]} is a card that the reducer does not take")
        elif state != "inside":
            raise ReduceError(f"{where}: {words[0]} stands outside the .subckt")

        # Elements
        else:
            if head in names:
                raise ReduceError(f"{where}: a second element named {words[0]}")
            names.add(head)
            if head[0] == "c":
                netlist.capacitors.append(capacitor(words, where))
            elif head[0] == "r":
                if not SIGNOFF_TIES.fullmatch(words[0]):
                    raise ReduceError(f"{where}: {words[0]} is a resistor in a capacitance-only extraction")
                if len(words) != 4 or number(words[3]) is None:
                    raise ReduceError(f"{where}: {words[0]} is garbled")
                netlist.ties.append(" ".join(words))
            elif head[0] in "xm":
                if len(words) < 3:
                    raise ReduceError(f"{where}: {words[0]} is cut short")
                nodes, model, _ = split_device(words, where)
                if MOS_MODEL.fullmatch(model):
                    netlist.fingers.append(finger(words, where))
                elif OTHER_MODEL.fullmatch(model):
                    if len(nodes) < 2:
                        raise ReduceError(f"{where}: {words[0]} has fewer than 2 terminals")
                    netlist.others.append(" ".join(words))
                else:
                    raise ReduceError(f"{where}: {words[0]} is a {model}, which the reducer does not know")
            else:
                raise ReduceError(f"{where}: {words[0]} is an element that the reducer does not know")

    if state == "before":
        raise ReduceError(f"{path}: no .subckt")
    if state == "inside":
        raise ReduceError(f"{path}: .subckt {netlist.name} has no .ends")
    return netlist


# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------
def merge(fingers):
    """One instance for each group, named after its first finger.

    Its source is the bulk's net where one of the pair is on it, as a schematic
    writes a switch or an inverter, and otherwise the first finger's source.
    """
    groups = defaultdict(list)
    for one in fingers:
        groups[one.group].append(one)

    merged = []
    for members in groups.values():
        first = members[0]
        drain, source = first.drain, first.source
        if drain == first.bulk != source:
            drain, source = source, drain
        total = dataclasses.replace(first, drain=drain, source=source,
                                    width=0.0, count=0, ad=0.0, as_=0.0, pd=0.0, ps=0.0)
        for one in members:
            same = (one.drain, one.source) == (drain, source)
            ad, as_, pd, ps = (one.ad, one.as_, one.pd, one.ps) if same else (one.as_, one.ad, one.ps, one.pd)
            total.width += one.width
            total.count += one.count
            total.ad += ad
            total.as_ += as_
            total.pd += pd
            total.ps += ps
        merged.append(total)
    return sorted(merged, key=lambda one: (one.model.lower(), one.drain, one.gate, one.source, one.bulk,
                                           one.length, one.width / one.count, natural(one.name)))


def reduced(netlist):
    return dataclasses.replace(netlist, fingers=merge(netlist.fingers))


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------
def size(value):
    return f"{value:.10g}"


def columns(rows):
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    return [" ".join(word.ljust(width) for word, width in zip(row, widths)).rstrip() for row in rows]


def render(netlist, source, before):
    rows = [(one.name, one.drain, one.gate, one.source, one.bulk, one.model,
             f"l={size(one.length)}", f"w={size(one.width)}", f"nf={one.count}",
             f"ad={size(one.ad)}", f"as={size(one.as_)}", f"pd={size(one.pd)}", f"ps={size(one.ps)}")
            for one in netlist.fingers]
    farads = sum(one.farads for one in netlist.capacitors)
    head = [f"* {netlist.name}: generated by {PROGRAM} from {source}",
            f"* MOSFETs {len(before.fingers)} -> {len(netlist.fingers)}, fingers on the same four nets merged",
            f"* other devices {len(netlist.others)}, ties {len(netlist.ties)}, "
            f"capacitors {len(netlist.capacitors)} ({farads * 1e15:.6g} fF), all kept"]
    body = [columns(rows) if rows else [], sorted(netlist.others, key=lambda line: natural(line.split()[0])),
            netlist.ties, [one.text for one in netlist.capacitors]]
    lines = [*head, *netlist.cards, f".subckt {netlist.name} {' '.join(netlist.ports)}".rstrip()]
    for part in body:
        lines += [*part, ""] if part else []
    return "\n".join([*lines, f".ends {netlist.name}", ""])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {PROGRAM}",
                                     description="Merge the MOSFET fingers of a capacitance-only Magic "
                                                 "extraction that share all four nets; keep every capacitor.")
    parser.add_argument("source", help="flat extraction, as signoff extract writes it")
    parser.add_argument("target", help="reduced netlist to write")
    args = parser.parse_args(argv)

    try:
        full = read(args.source)
    except ReduceError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    small = reduced(full)

    target = Path(args.target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(render(small, args.source, full))
    print(f"{target}: MOSFETs {len(full.fingers)} -> {len(small.fingers)}, "
          f"other devices {len(small.others)}, capacitors {len(small.capacitors)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
