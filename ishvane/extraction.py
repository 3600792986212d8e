import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

# Magic extracts every finger of a device as a device of its own, and a drawn input pair
# of six fingers costs the simulator six BSIM4 instances. Fingers that share model, gate,
# bulk, both diffusion nets, length and finger width are merged here into one device of
# the summed width with nf set to their count, as the schematic draws them, so that the
# junction areas and perimeters of each net stay exactly the extracted ones.

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
NAME = re.compile(r"[^A-Za-z0-9_]")


class ExtractionError(Exception):
    pass


@dataclass
class Finger:
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    values: dict


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        # Magic ends some lines with a '$' comment, such as one on a floating net
        line = raw.partition("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractionError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def schematic_ports(text, cell):
    """Port order of the cell in an xschem netlist, whose top .subckt line is commented out."""
    joined = re.sub(r"\n\**\+", " ", text)
    for line in joined.splitlines():
        words = line.lstrip("*").split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ExtractionError(f"no .subckt line for {cell} in the schematic netlist")


def parameters(words):
    values = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals:
            raise ExtractionError(f"'{word}' is not a parameter")
        values[key.lower()] = value
    return values


# Magic writes large values with a SPICE scale suffix (ps=1.06992k)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SCALED = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?", re.IGNORECASE)


def number(values, key, line):
    match = SCALED.fullmatch(values.get(key, ""))
    if not match:
        raise ExtractionError(f"device without a numeric {key}: {line}")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read(text):
    """Fingers and the other element lines of a flat Magic netlist of one cell."""
    fingers = []
    others = []
    inside = 0
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside += 1
        elif head == ".ends":
            inside -= 1
        elif head == ".end":
            continue
        elif head[0] == "x" and len(words) >= 6 and MOS.match(words[5]):
            values = parameters(words[6:])
            for key in ("w", "l", "ad", "as", "pd", "ps"):
                values[key] = number(values, key, line)
            if "m" in values or float(values.get("nf", 1)) != 1:
                raise ExtractionError(f"a finger is already multiplied: {line}")
            fingers.append(Finger(*words[1:6], values))
        elif head[0] in "xcr":
            others.append(words)
        else:
            raise ExtractionError(f"unexpected netlist line: {line}")
    if inside != 0:
        raise ExtractionError("unbalanced .subckt and .ends")
    if not fingers and not others:
        raise ExtractionError("the netlist holds no device")
    return fingers, others


def merge(fingers):
    """Parallel fingers as (drain, gate, source, bulk, model, values) of merged devices."""
    groups = defaultdict(list)
    for finger in fingers:
        diffusion = tuple(sorted((finger.drain, finger.source)))
        key = (finger.model, finger.gate, finger.bulk, diffusion,
               float(finger.values["l"]), float(finger.values["w"]))
        groups[key].append(finger)

    devices = []
    for (model, gate, bulk, (first, second), length, width), members in groups.items():
        area = {first: 0.0, second: 0.0}
        perimeter = {first: 0.0, second: 0.0}
        for finger in members:
            for net, side in ((finger.drain, "d"), (finger.source, "s")):
                area[net] += float(finger.values[f"a{side}"])
                perimeter[net] += float(finger.values[f"p{side}"])
        values = {
            "ad": area[first], "pd": perimeter[first],
            "as": area[second], "ps": perimeter[second],
            "w": width * len(members), "l": length, "nf": len(members),
        }
        if first == second:
            values["as"] = values["ps"] = 0.0
        devices.append((first, gate, second, bulk, model, values))
    return devices


def net(name):
    """Labelled nets keep their names, so benches can probe them; Magic's generated ones are made legal."""
    if NAME.search(name):
        return "n_" + NAME.sub("_", name)
    return name


def write(cell, ports, devices, others):
    nets = {name for device in devices for name in device[:4]}
    nets |= {name for words in others for name in words[1:3]}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ExtractionError(f"ports not found in the extracted netlist: {' '.join(missing)}")
    renamed = {}
    for name in nets:
        renamed.setdefault(net(name), set()).add(name)
    clashes = [names for names in renamed.values() if len(names) > 1]
    if clashes:
        raise ExtractionError(f"nets that would share a name: {sorted(clashes[0])}")

    lines = [f"* {cell}, extracted by Magic with parallel fingers merged (generated by ishvane.extraction)",
             f".subckt {cell} {' '.join(ports)}"]
    for index, (drain, gate, source, bulk, model, values) in enumerate(devices):
        terminals = " ".join(net(name) for name in (drain, gate, source, bulk))
        sizes = " ".join(f"{key}={values[key]:.6g}" for key in ("ad", "pd", "as", "ps", "w", "l", "nf"))
        lines.append(f"xm{index} {terminals} {model} {sizes}")
    for index, words in enumerate(others):
        kind = words[0][0].lower()
        if kind == "c" and len(words) == 4:
            lines.append(f"c{index} {net(words[1])} {net(words[2])} {words[3]}")
        elif kind == "x" and len(words) >= 4:
            lines.append(f"x{index} {net(words[1])} {net(words[2])} {' '.join(words[3:])}")
        else:
            raise ExtractionError(f"unexpected element: {' '.join(words)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ishvane.extraction")
    parser.add_argument("cell")
    parser.add_argument("magic", type=Path, help="flat netlist written by Magic's ext2spice")
    parser.add_argument("schematic", type=Path, help="the cell's xschem netlist, for the port order")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)
    try:
        ports = schematic_ports(arguments.schematic.read_text(), arguments.cell)
        fingers, others = read(arguments.magic.read_text())
        devices = merge(fingers)
        arguments.output.write_text(write(arguments.cell, ports, devices, others))
    except (OSError, ExtractionError) as error:
        print(f"extraction: {arguments.cell}: {error}", file=sys.stderr)
        return 1
    print(f"extraction: {arguments.cell}: {len(fingers)} fingers merged into {len(devices)} devices, "
          f"{len(others)} other elements")
    return 0


if __name__ == "__main__":
    sys.exit(main())
