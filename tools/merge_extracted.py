"""Magic's flat extraction of a drawn block with its parallel fingers merged.

Magic writes one transistor for each finger and keeps the shorted end dummies. The simulated netlist
writes the fingers that share every terminal, the model, the width and the length as one transistor
with m, and with the kit's mult, which scales its mismatch as for that many fingers (each finger
stays in the kit's bin for its own width, and junction areas and perimeters are the fingers' mean),
drops transistors whose four terminals are one net, sums coupling capacitors
between the same two nets and takes the schematic's port order. Every wire capacitance stays.
"""

import argparse
import re
import sys
from collections import OrderedDict

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MOS_PARAMS = ("ad", "pd", "as", "ps", "w", "l")


class ExtractError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([afpnum]?)", text.lower())
    if not match:
        raise ExtractError(f"unreadable value {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def subckt(lines, name=None):
    """The first subcircuit (or the one called name): its name, ports and body lines."""
    for start, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and (name is None or words[1] == name):
            for end in range(start + 1, len(lines)):
                if lines[end].split()[0].lower() == ".ends":
                    return words[1], words[2:], lines[start + 1:end]
            raise ExtractError(f"subcircuit {words[1]} has no .ends")
    raise ExtractError(f"no subcircuit {name or ''}".strip())


def is_mos(words):
    return len(words) >= 6 and re.search(r"__[np]fet_", words[5]) is not None


def mos_fields(words):
    params = {}
    for item in words[6:]:
        key, sep, text = item.partition("=")
        if not sep:
            raise ExtractError(f"unreadable transistor parameter {item!r} in {words[0]}")
        params[key.lower()] = text
    missing = [key for key in MOS_PARAMS if key not in params]
    if missing:
        raise ExtractError(f"{words[0]} has no {' '.join(missing)}")
    return params


def merge(body):
    """Merged transistors, summed capacitors and the other devices as drawn."""
    transistors = OrderedDict()
    capacitors = OrderedDict()
    others = []
    dropped = 0
    for line in body:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X" and is_mos(words):
            drain, gate, source, bulk, model = words[1:6]
            params = mos_fields(words)
            if drain == gate == source == bulk:
                dropped += 1
                continue
            key = (model, params["l"], params["w"], gate, bulk, frozenset((drain, source)))
            sizes = {k: value(params[k]) for k in ("ad", "as", "pd", "ps")}
            if key not in transistors:
                transistors[key] = dict(drain=drain, gate=gate, source=source, bulk=bulk,
                                        model=model, l=params["l"], w=params["w"], m=1, **sizes)
                continue
            kept = transistors[key]
            flipped = drain != kept["drain"]
            kept["m"] += 1
            kept["ad"] += sizes["as" if flipped else "ad"]
            kept["as"] += sizes["ad" if flipped else "as"]
            kept["pd"] += sizes["ps" if flipped else "pd"]
            kept["ps"] += sizes["pd" if flipped else "ps"]
        elif kind == "C":
            if len(words) != 4:
                raise ExtractError(f"unreadable capacitor line {line!r}")
            first, second = words[1:3]
            if first == second:
                continue
            pair = tuple(sorted((first, second)))
            capacitors[pair] = capacitors.get(pair, 0.0) + value(words[3])
        elif kind == "X":
            others.append(words)
        else:
            raise ExtractError(f"unexpected line {line!r}")
    return transistors, capacitors, others, dropped


def net_names(nets, ports):
    """Internal nets renamed to plain words (Magic's names hold # and /)."""
    names = {}
    taken = set(ports)
    for net in nets:
        if net in ports:
            names[net] = net
            continue
        name = re.sub(r"[^A-Za-z0-9_]", "_", net)
        if name in taken:
            raise ExtractError(f"net {net} would take the name {name} twice")
        taken.add(name)
        names[net] = name
    return names


def number(x):
    return f"{x:.6g}"


def write(cell, ports, transistors, capacitors, others, source):
    nets = []
    for item in transistors.values():
        nets += [item["drain"], item["gate"], item["source"], item["bulk"]]
    for pair in capacitors:
        nets += list(pair)
    for words in others:
        nets += [w for w in words[1:] if "=" not in w][:-1]
    names = net_names(OrderedDict.fromkeys(nets), set(ports))
    out = [f"* {cell}: Magic's flat extraction of {source} with parallel fingers merged",
           "* generated by tools/merge_extracted.py; not edited by hand",
           f".subckt {cell} {' '.join(ports)}"]
    for index, item in enumerate(transistors.values()):
        terminals = " ".join(names[item[k]] for k in ("drain", "gate", "source", "bulk"))
        sizes = " ".join(f"{k}={number(item[k] / item['m'])}" for k in ("ad", "pd", "as", "ps"))
        out.append(f"XM{index} {terminals} {item['model']} {sizes} w={item['w']} l={item['l']} "
                   f"mult={item['m']} m={item['m']}")
    for index, words in enumerate(others):
        nodes = [w for w in words[1:] if "=" not in w]
        params = [w for w in words[1:] if "=" in w]
        out.append(" ".join([f"XD{index}"] + [names[n] for n in nodes[:-1]] + [nodes[-1]] + params))
    for index, ((first, second), farads) in enumerate(capacitors.items()):
        out.append(f"CW{index} {names[first]} {names[second]} {farads * 1e15:.6g}f")
    out.append(f".ends {cell}")
    return "\n".join(out) + "\n"


def convert(raw_text, schematic_text, source="the layout"):
    lines = logical_lines(raw_text)
    _, raw_ports, body = subckt(lines)
    cell, ports, _ = subckt(logical_lines(schematic_text))
    if sorted(raw_ports) != sorted(ports):
        raise ExtractError(f"extracted ports {' '.join(raw_ports)} are not the schematic's "
                           f"{' '.join(ports)}")
    transistors, capacitors, others, dropped = merge(body)
    if not transistors:
        raise ExtractError("no transistor in the extraction")
    text = write(cell, ports, transistors, capacitors, others, source)
    stats = dict(transistors_in=sum(1 for l in body if is_mos(l.split())),
                 transistors_out=len(transistors), dummies=dropped,
                 capacitance_ff=sum(capacitors.values()) * 1e15)
    return text, stats


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("raw", help="Magic's ext2spice output of the flattened layout")
    parser.add_argument("schematic", help="the block's schematic netlist (for its port order)")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        with open(args.raw) as handle:
            raw = handle.read()
        with open(args.schematic) as handle:
            schematic = handle.read()
        text, stats = convert(raw, schematic, source=args.raw)
    except (OSError, ExtractError) as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"{args.out}: {stats['transistors_in']} transistors to {stats['transistors_out']} "
          f"({stats['dummies']} shorted dummies dropped), {stats['capacitance_ff']:.1f} fF of wiring")
    return 0


if __name__ == "__main__":
    sys.exit(main())
