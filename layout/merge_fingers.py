"""Merge the parallel fingers of Magic's flat extraction into one instance each.

Magic writes every drawn finger as its own transistor, and each is a separate PSP
instance in ngspice, which makes the extracted core about 2.6 times slower to
simulate than the schematic. Fingers with the same gate, bulk, source-drain pair,
length and width become one instance with ng fingers and the summed junctions.
"""

import argparse
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos")
JUNCTIONS = {"ad", "as", "pd", "ps"}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with their '+' continuations joined, comments and blanks dropped.

    Magic ends a substrate capacitor with "$ **FLOATING" where the substrate is no
    port of its .subckt; the port list written here holds it."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read(text, cell):
    """Transistors and capacitors of the one .subckt in Magic's output."""
    transistors, capacitors, inside, seen = [], [], False, False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if seen:
                raise NetlistError("more than one .subckt")
            inside = seen = True
        elif head == ".ends":
            inside = False
        elif head == ".end":
            break
        elif not inside:
            raise NetlistError(f"outside the .subckt: {line}")
        elif head.startswith("x"):
            if len(words) < 6 or not MOS.fullmatch(words[5].lower()):
                raise NetlistError(f"not a kit transistor: {line}")
            values = {}
            for word in words[6:]:
                key, equals, value = word.partition("=")
                if not equals:
                    raise NetlistError(f"parameter without a value: {line}")
                values[key.lower()] = number(value)
            if values.get("m", 1.0) != 1.0 or values.get("ng", 1.0) != 1.0:
                raise NetlistError(f"already multiplied: {line}")
            if not {"w", "l"} <= values.keys():
                raise NetlistError(f"no w or l: {line}")
            transistors.append((words[1:5], words[5].lower(), values))
        elif head.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"not a two-terminal capacitor: {line}")
            capacitors.append((words[1], words[2], number(words[3])))
        else:
            raise NetlistError(f"unexpected element: {line}")
    if not seen or inside:
        raise NetlistError(f"no complete .subckt for {cell}")
    if not transistors:
        raise NetlistError("no transistor")
    return transistors, capacitors


def merge(transistors):
    """One entry for each set of parallel fingers, in order of first appearance.

    Junctions add up by net, so a finger drawn the other way round puts its drain on
    the first finger's source."""
    groups = {}
    for (drain, gate, source, bulk), model, values in transistors:
        others = tuple(sorted((key, value) for key, value in values.items() if key not in JUNCTIONS | {"w"}))
        key = (model, gate, bulk, frozenset((drain, source)), round(values["w"], 12), others)
        group = groups.setdefault(key, {"nodes": (drain, gate, source, bulk), "model": model, "values": values,
                                        "fingers": 0, "area": {}, "perimeter": {}})
        group["fingers"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + values.get(area, 0.0)
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + values.get(perimeter, 0.0)
    merged = []
    for group in groups.values():
        drain, gate, source, bulk = group["nodes"]
        values = dict(group["values"])
        values["w"] *= group["fingers"]
        values["ad"], values["pd"] = group["area"][drain], group["perimeter"][drain]
        values["as"], values["ps"] = (0.0, 0.0) if source == drain else (group["area"][source], group["perimeter"][source])
        merged.append(((drain, gate, source, bulk), group["model"], values, group["fingers"]))
    return merged


def ports_of(schematic, cell):
    for line in logical_lines(schematic):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise NetlistError(f"the schematic has no .subckt {cell}")


def write(cell, ports, merged, capacitors):
    units = {"w": ("u", 1e6), "l": ("u", 1e6), "ad": ("p", 1e12), "as": ("p", 1e12), "pd": ("u", 1e6), "ps": ("u", 1e6)}
    lines = [f"* {cell}, extracted by Magic, parallel fingers merged", f".subckt {cell} {' '.join(ports)}"]
    for number_, ((drain, gate, source, bulk), model, values, fingers) in enumerate(merged):
        words = [f"X{number_}", drain, gate, source, bulk, model]
        for key in ("w", "l"):
            suffix, factor = units[key]
            words.append(f"{key}={values[key] * factor:.6g}{suffix}")
        words.append(f"ng={fingers}")
        for key in ("ad", "as", "pd", "ps"):
            suffix, factor = units[key]
            words.append(f"{key}={values[key] * factor:.6g}{suffix}")
        # pre_layout stays at the kit's 1. Magic extracts the wiring but no gate-to-contact
        # coupling inside a device, and the model's pre-layout overlap stands for that.
        words += [f"{key}={value:.6g}" for key, value in values.items() if key not in units]
        lines.append(" ".join(words))
    for number_, (first, second, farads) in enumerate(capacitors):
        if first != second and farads > 0:
            lines.append(f"Cw{number_} {first} {second} {farads:.6g}")
    lines += [f".ends {cell}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", help="Magic's ext2spice output")
    parser.add_argument("schematic", help="the cell's schematic, for its port order")
    parser.add_argument("cell")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            transistors, capacitors = read(handle.read(), args.cell)
        with open(args.schematic) as handle:
            ports = ports_of(handle.read(), args.cell)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    merged = merge(transistors)
    with open(args.output, "w") as handle:
        handle.write(write(args.cell, ports, merged, capacitors))
    print(f"merge_fingers: {len(transistors)} fingers into {len(merged)} transistors, {len(capacitors)} capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
