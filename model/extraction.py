"""Storage node, kit capacitors and couplings of the pixel, read from its netlist."""

import re
from dataclasses import dataclass, field

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}

QUIET_NETS = {"VDD", "VSS"}


class NetlistError(Exception):
    pass


def spice_number(text):
    """A SPICE value such as 2.65e-18, 0.3u or 1.2meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-zA-Z]*",
                         text.strip().lower())
    if not match:
        raise NetlistError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit(netlist, name):
    """Text of subcircuit name, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*$", joined, re.M | re.S | re.I)
    if not match:
        raise NetlistError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def ports(subcircuit_text):
    return subcircuit_text.split("\n", 1)[0].split()[2:]


@dataclass
class Plate:
    top: str
    bottom: str
    width_um: float
    length_um: float

    @property
    def area_um2(self):
        return self.width_um * self.length_um


@dataclass
class PixelNetlist:
    """What the model needs of one pixel netlist."""
    ports: list
    storage: str
    plate: str
    coupling: Plate
    kick: Plate
    couplings: dict = field(default_factory=dict)
    inner: dict = field(default_factory=dict)

    def line_cap(self, line):
        return self.couplings.get(line, 0.0)


def mim_plates(text):
    plates = []
    for line in text.split("\n"):
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("X") or fields[3].lower() != "cap_cmim":
            continue
        size = {}
        for item in fields[4:]:
            key, _, value = item.partition("=")
            size[key.lower()] = value
        if "w" not in size or "l" not in size:
            raise NetlistError(f"cap_cmim without w and l: {line.strip()}")
        plates.append(Plate(fields[1], fields[2], round(spice_number(size["w"]) * 1e6, 6),
                            round(spice_number(size["l"]) * 1e6, 6)))
    return plates


def read_pixel(netlist, name="pixel"):
    """The coupling capacitor (largest cap_cmim), its bottom plate X, the kick capacitor on X, and
    every extracted capacitor from X to another net, summed by net."""
    text = subcircuit(netlist, name)
    pixel_ports = ports(text)
    by_upper = {port.upper(): port for port in pixel_ports}
    plates = mim_plates(text)
    if not plates:
        raise NetlistError(f"no cap_cmim in {name}")
    coupling = max(plates, key=lambda plate: plate.area_um2)
    storage = coupling.bottom
    kicks = [plate for plate in plates if plate is not coupling and storage.lower() in
             (plate.top.lower(), plate.bottom.lower())]
    if len(kicks) != 1:
        raise NetlistError(f"expected one kick capacitor on {storage}, found {len(kicks)}")
    kick = kicks[0]
    if kick.bottom.lower() != storage.lower() or kick.top.upper() not in by_upper:
        raise NetlistError(f"the kick capacitor must run from a port to {storage}")

    couplings, inner = {}, {}
    for line in text.split("\n"):
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        nodes = [fields[1], fields[2]]
        lowered = [node.lower() for node in nodes]
        if storage.lower() not in lowered or lowered[0] == lowered[1]:
            continue
        other = nodes[1 - lowered.index(storage.lower())]
        value = spice_number(fields[3])
        if other.upper() in by_upper:
            couplings[other.upper()] = couplings.get(other.upper(), 0.0) + value
        else:
            inner[other.lower()] = inner.get(other.lower(), 0.0) + value
    return PixelNetlist(pixel_ports, storage, coupling.top, coupling, kick, couplings, inner)


def without_line_couplings(netlist_text, name, new_name, pixel):
    """The pixel as subcircuit new_name with its storage node and coupling plate as two extra ports,
    and no capacitor between the storage node and a port other than the supplies."""
    text = subcircuit(netlist_text, name)
    header, body = text.split("\n", 1)
    header = re.sub(rf"^\.subckt\s+{name}\b", f".subckt {new_name}", header, flags=re.I)
    header += f" {pixel.storage} {pixel.plate}"
    lines = []
    for line in body.split("\n"):
        fields = line.split()
        if len(fields) >= 4 and fields[0].upper().startswith("C"):
            lowered = [fields[1].lower(), fields[2].lower()]
            if pixel.storage.lower() in lowered:
                other = fields[2] if lowered[0] == pixel.storage.lower() else fields[1]
                if other.upper() in {port.upper() for port in pixel.ports} - QUIET_NETS:
                    continue
        lines.append(line)
    return header + "\n" + "\n".join(lines)


def with_probes(netlist_text, name, new_name, pixel):
    """The pixel as subcircuit new_name with its storage node and coupling plate as two extra ports."""
    text = subcircuit(netlist_text, name)
    header, body = text.split("\n", 1)
    header = re.sub(rf"^\.subckt\s+{name}\b", f".subckt {new_name}", header, flags=re.I)
    return header + f" {pixel.storage} {pixel.plate}\n" + body
