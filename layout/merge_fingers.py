"""Merge the parallel fingers of Magic's flat extraction into one instance each.

Magic writes every drawn finger as its own transistor, and each is a separate PSP
instance in ngspice, which makes the extracted core about 2.6 times slower to
simulate than the schematic. Fingers with the same gate, bulk, source-drain pair,
length and width become one instance with ng fingers and the summed junctions.

Each merged transistor, poly resistor and MIM capacitor that has a counterpart in the
schematic (same model, nets and size) takes that instance's name, and a transistor also
its drain and source, so that benches probe the same device on both netlists.
"""

import argparse
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos")
JUNCTIONS = {"ad", "as", "pd", "ps"}
# kit passives and how many nets each has
PASSIVES = {"rppd": 3, "rsil": 3, "rhigh": 3, "cap_cmim": 2, "cap_rfcmim": 2}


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


def parameters(words, line):
    values = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"parameter without a value: {line}")
        values[key.lower()] = number(value)
    if values.get("m", 1.0) != 1.0:
        raise NetlistError(f"already multiplied: {line}")
    if not {"w", "l"} <= values.keys():
        raise NetlistError(f"no w or l: {line}")
    return values


def device(words, line):
    """(kind, nets, model, values) of one kit instance line."""
    if len(words) >= 6 and MOS.fullmatch(words[5].lower()):
        return "mos", words[1:5], words[5].lower(), parameters(words[6:], line)
    for count in (3, 2):
        if len(words) > count + 1 and PASSIVES.get(words[count + 1].lower()) == count:
            return "passive", words[1:count + 1], words[count + 1].lower(), parameters(words[count + 2:], line)
    raise NetlistError(f"not a kit transistor, resistor or capacitor: {line}")


def read(text, cell):
    """Transistors, passives and capacitors of the one .subckt in Magic's output."""
    transistors, passives, capacitors, inside, seen = [], [], [], False, False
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
            kind, nets, model, values = device(words, line)
            if values.get("ng", 1.0) != 1.0:
                raise NetlistError(f"already multiplied: {line}")
            (transistors if kind == "mos" else passives).append((nets, model, values))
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
    return transistors, passives, capacitors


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


def subcircuit(schematic, cell):
    """Port list and kit instances of one .subckt of the schematic."""
    ports, instances, inside = None, [], False
    for line in logical_lines(schematic):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            # instances of the schematic's own subcircuits have no flat counterpart
            plain = [word for word in words if "=" not in word]
            model = plain[-1].lower()
            if not (MOS.fullmatch(model) or model in PASSIVES):
                continue
            kind, nets, model, values = device(words, line)
            instances.append({"name": words[0], "kind": kind, "nets": nets, "model": model, "values": values})
    if ports is None:
        raise NetlistError(f"the schematic has no .subckt {cell}")
    return ports, instances


def ports_of(schematic, cell):
    return subcircuit(schematic, cell)[0]


def same_size(first, second):
    return all(abs(first[key] - second[key]) <= 1e-3 * abs(second[key]) for key in ("w", "l"))


def counterpart(instances, used, model, nets, values, kind):
    """The first unused schematic instance with this model, these nets and this size."""
    for instance in instances:
        if instance["name"] in used or instance["kind"] != kind or instance["model"] != model:
            continue
        theirs = instance["nets"]
        if kind == "mos":
            fits = (theirs[1], theirs[3]) == (nets[1], nets[3]) and {theirs[0], theirs[2]} == {nets[0], nets[2]}
        elif len(nets) == 3:
            fits = theirs[2] == nets[2] and {theirs[0], theirs[1]} == {nets[0], nets[1]}
        else:
            fits = list(theirs) == list(nets)
        if fits and same_size(values, instance["values"]):
            used.add(instance["name"])
            return instance
    return None


def name(merged, passives, instances):
    """Schematic names for the merged transistors and the passives; None where none fits.

    A transistor named after a schematic one is turned to its drain and source, with its
    junctions swapped to match."""
    used = set()
    named = []
    for (drain, gate, source, bulk), model, values, fingers in merged:
        instance = counterpart(instances, used, model, (drain, gate, source, bulk), values, "mos")
        if instance and instance["nets"][0] != drain and drain != source:
            drain, source = source, drain
            values = dict(values)
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        named.append((instance and instance["name"], ((drain, gate, source, bulk), model, values, fingers)))
    named_passives = []
    for nets, model, values in passives:
        instance = counterpart(instances, used, model, nets, values, "passive")
        named_passives.append((instance and instance["name"], (nets, model, values)))
    missing = [instance["name"] for instance in instances if instance["name"] not in used]
    return named, named_passives, missing


def floating(capacitors, ports, transistors, passives):
    """Capacitors kept, and the nets they leave out.

    A net that reaches no device and no port, such as a dummy poly strip or the body of a
    poly resistor, holds only coupling capacitors. It would leave the operating point
    singular, and the resistor's own model holds its body, so its capacitors are dropped."""
    connected = set(ports)
    for nets, _, _ in list(transistors) + list(passives):
        connected.update(nets)
    kept = [capacitor for capacitor in capacitors if {capacitor[0], capacitor[1]} <= connected]
    left = {net for first, second, _ in capacitors for net in (first, second)} - connected
    return kept, sorted(left)


def write(cell, ports, merged, capacitors, passives=()):
    """The netlist; merged and passives hold (name or None, device) pairs."""
    units = {"w": ("u", 1e6), "l": ("u", 1e6), "ad": ("p", 1e12), "as": ("p", 1e12), "pd": ("u", 1e6), "ps": ("u", 1e6)}
    taken = {given.lower() for given, _ in list(merged) + list(passives) if given}

    def fresh(number_):
        label = f"X{number_}"
        while label.lower() in taken:
            label = "Xd" + label[1:]
        taken.add(label.lower())
        return label

    lines = [f"* {cell}, extracted by Magic, parallel fingers merged", f".subckt {cell} {' '.join(ports)}"]
    for number_, (given, ((drain, gate, source, bulk), model, values, fingers)) in enumerate(merged):
        words = [given or fresh(number_), drain, gate, source, bulk, model]
        for key in ("w", "l"):
            suffix, factor = units[key]
            words.append(f"{key}={values[key] * factor:.6g}{suffix}")
        words.append(f"ng={fingers}")
        for key in ("ad", "as", "pd", "ps"):
            suffix, factor = units[key]
            words.append(f"{key}={values[key] * factor:.6g}{suffix}")
        # pre_layout stays at the kit's 1, whose extra gate overlap stands for the contacts.
        # Magic also extracts each finger's Metal1 strips against its gate (2.4 fF along one
        # 40 um strip of a lone pMOS with l = 1 um), so the two may overlap; keeping both errs
        # toward more capacitance.
        words += [f"{key}={value:.6g}" for key, value in values.items() if key not in units]
        lines.append(" ".join(words))
    for number_, (given, (nets, model, values)) in enumerate(passives, start=len(merged)):
        words = [given or fresh(number_), *nets, model]
        words += [f"{key}={values[key] * 1e6:.6g}u" for key in ("w", "l")]
        words += [f"{key}={value:.6g}" for key, value in values.items() if key not in ("w", "l")]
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
            transistors, passives, capacitors = read(handle.read(), args.cell)
        with open(args.schematic) as handle:
            ports, instances = subcircuit(handle.read(), args.cell)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    merged, named_passives, missing = name(merge(transistors), passives, instances)
    kept, left = floating(capacitors, ports, transistors, passives)
    with open(args.output, "w") as handle:
        handle.write(write(args.cell, ports, merged, kept, named_passives))
    print(f"merge_fingers: {len(transistors)} fingers into {len(merged)} transistors, {len(passives)} resistors "
          f"and MIM capacitors, {len(kept)} capacitors, {len(capacitors) - len(kept)} dropped on "
          f"{len(left)} floating nets")
    if missing:
        print(f"merge_fingers: no extracted device matches {', '.join(missing)} in size and nets", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
