import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTION = ("as", "ad", "ps", "pd")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


class Mos:
    def __init__(self, line):
        fields = line.split()
        words = [field for field in fields[1:] if "=" not in field]
        pairs = [field for field in fields[1:] if "=" in field]
        if len(words) != 5 or words[4].lower() not in MOS_MODELS:
            raise NetlistError(f"not a four-terminal MOS: {line}")
        self.line = line
        self.name = fields[0]
        self.drain, self.gate, self.source, self.bulk = words[:4]
        self.model = words[4]
        self.parameters = {}
        for pair in pairs:
            key, _, text = pair.partition("=")
            key = key.lower()
            if not text or key in self.parameters:
                raise NetlistError(f"parameter '{pair}' of {self.name} is garbled or repeated")
            self.parameters[key] = text
        if "m" in self.parameters:
            raise NetlistError(f"{self.name} already carries m")
        for key in ("w", "l", *JUNCTION):
            if key in self.parameters:
                value(self.parameters[key])

        # one orientation for every finger, since a finger drawn the other way round is the same device
        if self.source < self.drain:
            self.drain, self.source = self.source, self.drain
            for inner, outer in (("as", "ad"), ("ps", "pd")):
                self.parameters[inner], self.parameters[outer] = (self.parameters.get(outer, "0"),
                                                                  self.parameters.get(inner, "0"))

    def shorted(self):
        return len({self.drain, self.gate, self.source, self.bulk}) == 1

    def rf(self):
        return self.parameters.get("rfmode", "0") not in ("0", "0.0")

    def key(self):
        # the kit computes its own areas where one is zero, so zero and given areas never share a group
        shape = {k: v for k, v in self.parameters.items() if k not in JUNCTION}
        zeros = tuple(value(self.parameters.get(k, "0")) == 0 for k in JUNCTION)
        return (self.drain, self.gate, self.source, self.bulk, self.model.lower(), tuple(sorted(shape.items())), zeros)


# the kit's m keeps each finger's width, ng and the mean of the junction areas, which is exact because the
# junction charge is linear in area and perimeter; summing the fingers into ng is not, since the kit's
# fringe term goes as 1/ng
def merged_line(group):
    first = group[0]
    parameters = {k: v for k, v in first.parameters.items() if k not in JUNCTION}
    for k in JUNCTION:
        mean = sum(value(finger.parameters.get(k, "0")) for finger in group) / len(group)
        parameters[k] = f"{mean:.6g}"
    words = " ".join(f"{k}={v}" for k, v in parameters.items())
    return f"{first.name} {first.drain} {first.gate} {first.source} {first.bulk} {first.model} {words} m={len(group)}"


def merge(text):
    """The merged netlist and counts of (fingers merged, instances written for them, dummies dropped)."""
    lines = joined_lines(text)
    if not lines:
        raise NetlistError("the netlist is empty")
    opened = [line for line in lines if line.lower().startswith(".subckt")]
    closed = [line for line in lines if line.lower().startswith(".ends")]
    if len(opened) != 1 or len(closed) != 1 or not lines[0].lower().startswith(".subckt") \
            or not lines[-1].lower().startswith(".ends"):
        raise NetlistError("the netlist must hold exactly one subcircuit")

    out, groups, order = [], {}, []
    dropped = 0
    for line in lines[1:-1]:
        kind = line[0].lower()
        if kind not in "xcr":
            raise NetlistError(f"element '{line.split()[0]}' is neither a subcircuit, capacitor nor resistor")
        words = [field.lower() for field in line.split() if "=" not in field]
        if kind != "x" or not set(words) & set(MOS_MODELS):
            if len(words) < 3:
                raise NetlistError(f"element line is garbled: {line}")
            out.append(line)
            continue
        device = Mos(line)
        if device.shorted():
            dropped += 1
            continue
        if device.rf():
            out.append(line)
            continue
        key = device.key()
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(key)
        groups[key].append(device)

    body = [item if isinstance(item, str) else merged_line(groups[item]) if len(groups[item]) > 1
            else groups[item][0].line for item in out]
    fingers = sum(len(group) for group in groups.values())
    netlist = "\n".join([lines[0], *body, lines[-1]]) + "\n"
    return netlist, (fingers, len(groups), dropped)


def main(source, target):
    try:
        netlist, (fingers, instances, dropped) = merge(Path(source).read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_extracted: {source}: {error}")
    header = f"* written by layout/merge_extracted.py from {source}: parallel fingers as one instance with m\n"
    Path(target).write_text(header + netlist)
    print(f"{target}: {fingers} MOS fingers as {instances} instances, {dropped} shorted dummies dropped")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_extracted.py MAGIC_NETLIST MERGED_NETLIST")
    main(*sys.argv[1:])
