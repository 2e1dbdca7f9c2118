#!/usr/bin/env python3
import argparse
import pathlib
import re
import sys

# magic writes each finger as a device; fingers that share their terminals, model and length become one
# device of the summed width and finger count, so that a transient solves a fraction of the devices. m= is
# never written, because copies made with it share one mismatch draw. Every other line is kept as it is.
# The kit's transistors carry a fixed 50 ohm body network each (rbodymod 1), which a merged device would
# not divide among its fingers. A device with drain and source on one net is a mos capacitor whose signal
# flows through that network, so it is kept as drawn (merged, the varactors' loss rose 16 times and the
# tuning network's q fell from 85 to 41); one with all four terminals on one net carries nothing and merges.
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SUMMED = ("w", "nf", "ad", "as", "pd", "ps")
SIDES = {"d": ("ad", "pd"), "s": ("as", "ps")}


class NetlistError(Exception):
    pass


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?$", re.IGNORECASE)


def number(text, where):
    """A SPICE number, with its scale suffix (magic writes 2.50492k)."""
    match = SPICE_NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parse_device(words, where):
    """A kit transistor as its terminals, model and parameters, or None for any other element."""
    if not any(MOSFET.match(word) for word in words[1:]):
        return None
    if len(words) < 6 or not MOSFET.match(words[5]):
        raise NetlistError(f"{where}: a transistor needs four terminals before its model")
    name, drain, gate, source, bulk, model = words[:6]
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"{where}: '{word}' is not a parameter")
        key = key.lower()
        if key in ("m", "mult"):
            raise NetlistError(f"{where}: {key}= is not merged; its copies would share one mismatch draw")
        if key in parameters:
            raise NetlistError(f"{where}: {key} is given twice")
        parameters[key] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{where}: no {key}")
    values = {key: number(parameters.pop(key), where) for key in SUMMED if key in parameters}
    values.setdefault("nf", 1.0)
    for key in SUMMED:
        values.setdefault(key, 0.0)
    length = number(parameters.pop("l"), where)
    return {"name": name, "d": drain, "g": gate, "s": source, "b": bulk, "model": model, "l": length,
            "values": values, "other": tuple(sorted(parameters.items()))}


def group_key(device):
    # drain and source are one pair: a finger drawn the other way round is the same device
    return (device["model"], device["l"], device["g"], device["b"], frozenset((device["d"], device["s"])), device["other"])


def merge(devices):
    first = devices[0]
    merged = dict(first, values={key: 0.0 for key in SUMMED})
    for device in devices:
        for key in ("w", "nf"):
            merged["values"][key] += device["values"][key]
        flipped = device["d"] != first["d"]
        for side, (area, perimeter) in SIDES.items():
            target = SIDES["s" if side == "d" else "d"] if flipped else SIDES[side]
            merged["values"][target[0]] += device["values"][area]
            merged["values"][target[1]] += device["values"][perimeter]
    return merged


def format_number(value):
    return f"{value:.10g}"


def device_line(device):
    values = device["values"]
    words = [device["name"], device["d"], device["g"], device["s"], device["b"], device["model"]]
    words += [f"{key}={format_number(values[key])}" for key in ("ad", "pd", "as", "ps", "w")]
    words.append(f"l={format_number(device['l'])}")
    words.append(f"nf={int(round(values['nf']))}")
    words += [f"{key}={value}" for key, value in device["other"]]
    return " ".join(words)


def merge_netlist(text, source="netlist"):
    """The netlist with its parallel fingers merged, and the counts of transistors before and after."""
    lines = []
    for number_, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}: line {number_} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number_, line))

    opened = closed = False
    kept = 0
    groups = {}
    order = []
    for number_, line in lines:
        where = f"{source}: line {number_}"
        words = line.split()
        if not words or words[0].startswith("*"):
            order.append(("text", line))
            continue
        head = words[0].lower()
        if head == ".subckt":
            if opened:
                raise NetlistError(f"{where}: a second .subckt; the netlist must be flat")
            if len(words) < 3:
                raise NetlistError(f"{where}: .subckt without ports")
            opened = True
            order.append(("text", line))
        elif head == ".ends":
            if not opened or closed:
                raise NetlistError(f"{where}: .ends without its .subckt")
            closed = True
            order.append(("text", line))
        elif head[0] == "x":
            if not opened or closed:
                raise NetlistError(f"{where}: an element outside the subcircuit")
            device = parse_device(words, where)
            if device is None:
                if len(words) < 3:
                    raise NetlistError(f"{where}: an element with no model")
                order.append(("text", line))
                continue
            if device["d"] == device["s"] and len({device["d"], device["g"], device["b"]}) > 1:
                order.append(("text", line))
                kept += 1
                continue
            key = group_key(device)
            if key not in groups:
                groups[key] = []
                order.append(("group", key))
            groups[key].append(device)
        elif head[0] == "c":
            if len(words) != 4:
                raise NetlistError(f"{where}: a capacitor must be 'name node node value'")
            number(words[3], where)
            if not opened or closed:
                raise NetlistError(f"{where}: a capacitor outside the subcircuit")
            order.append(("text", line))
        else:
            raise NetlistError(f"{where}: '{words[0]}' is no element this netlist holds")
    if not opened or not closed:
        raise NetlistError(f"{source}: no whole .subckt ... .ends")

    before = sum(len(devices) for devices in groups.values()) + kept
    out = []
    for kind, item in order:
        out.append(item if kind == "text" else device_line(merge(groups[item])))
    return "\n".join(out) + "\n", before, len(groups) + kept


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="a flat netlist from signoff extract")
    parser.add_argument("out")
    arguments = parser.parse_args(argv)
    path = pathlib.Path(arguments.netlist)
    try:
        if not path.exists():
            raise NetlistError(f"{path} does not exist")
        text, before, after = merge_netlist(path.read_text(), str(path))
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = f"* written by layout/merge_fingers.py from {path}: {before} transistors merged into {after}\n"
    pathlib.Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(arguments.out).write_text(header + text)
    print(f"merge_fingers: {path.name}, {before} transistors into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
