"""zebsel flattened netlist reading"""

import re
from dataclasses import dataclass

TERMINALS = ("d", "g", "s", "b")
NUMBERED = re.compile(r"^\s*\d+\s*:\s*(.*)$")
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Mosfet:
    name: str
    nodes: tuple
    kit_device: str
    polarity: int
    w: float
    l: float
    fingers: float
    mult: float

    @property
    def path(self):
        """Instance path without the device letter and the kit's own wrapper level."""
        return self.name.split(".", 1)[1].rsplit(".", 1)[0]

    def node(self, terminal):
        return self.nodes[TERMINALS.index(terminal)]


def _number(text, what):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"{what} is not a number: {text!r}") from None


def read_listing(path):
    """MOSFETs of an expanded ngspice listing (listing e) with their nodes, polarity and size."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"{path} cannot be read ({error.strerror})") from None

    # keep the numbered lines
    lines = []
    for raw in text.splitlines():
        match = NUMBERED.match(raw)
        if match:
            lines.append(match.group(1).strip())
    if not lines:
        raise NetlistError(f"{path} holds no numbered lines of an ngspice listing")

    # collect model polarity
    models = {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".model" and len(words) > 2:
            kind = words[2].lower()
            polarity = dict(PARAMETER.findall(line)).get("type")
            models[words[1].lower()] = (kind, polarity)

    # collect OSDI MOSFETs
    devices = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("n.") or len(words) < 6:
            continue
        model = words[5].lower()
        if model not in models:
            raise NetlistError(f"{path}: {words[0]} uses the model {words[5]}, which the listing does not define")
        kind, polarity = models[model]
        if not kind.startswith("psp"):
            continue
        if polarity not in ("1", "+1", "-1", "1.0", "+1.0", "-1.0"):
            raise NetlistError(f"{path}: model {words[5]} has type {polarity!r}, not +1 or -1")
        values = {key.lower(): value for key, value in PARAMETER.findall(" ".join(words[6:]))}
        for key in ("w", "l"):
            if key not in values:
                raise NetlistError(f"{path}: {words[0]} has no {key}=")
        kit_device = words[0].rsplit(".", 1)[1][1:]
        devices.append(Mosfet(
            name=words[0].lower(),
            nodes=tuple(word.lower() for word in words[1:5]),
            kit_device=kit_device.lower(),
            polarity=1 if float(polarity) > 0 else -1,
            w=_number(values["w"], f"w of {words[0]}"),
            l=_number(values["l"], f"l of {words[0]}"),
            fingers=_number(values.get("nf", "1"), f"nf of {words[0]}"),
            mult=_number(values.get("mult", "1"), f"mult of {words[0]}"),
        ))
    if not devices:
        raise NetlistError(f"{path} holds no PSP MOSFET")
    return devices


def save_slots(words, characters, count, filler):
    """Words packed in order into count slots of at most characters each, and the slots used.

    The spare slots hold filler alone. The slots are None when the words need more than count."""
    slots, current = [], []
    for word in words:
        if current and sum(len(used) + 1 for used in current) + len(word) > characters:
            slots.append(current)
            current = []
        current.append(word)
    slots.append(current)
    if len(slots) > count:
        return None, len(slots)
    return slots + [[filler]] * (count - len(slots)), len(slots)


def write_save_file(path, header, variable, slots):
    """Write one ngspice set command a slot, which a deck that sources the file then saves."""
    # ngspice runs a sourced file as commands only when its name holds .spiceinit
    with open(path, "w") as handle:
        handle.write(f"* {header}\n")
        for index, slot in enumerate(slots, 1):
            handle.write(f"set {variable}_{index} = ( {' '.join(slot)} )\n")
