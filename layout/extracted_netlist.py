"""Simulation netlist of a drawn cell from Magic's flat, capacitance-only
extraction, with the schematic's port order.

Only devices of the models given with --merge are merged, and only where they
share all four nets and their size. Every other device stays as Magic drew it,
because the units of a matched pair or mirror each carry their own mismatch
draw in the mismatch runs, and merging them would make one draw of several.
"""

import argparse
import os
import re
import sys
from collections import defaultdict

SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
      "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
NAME = re.compile(r"[^\s=]+$")
SUMMED = ("w", "nf", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: not a number: {text}")
    value = float(match.group(1))
    if match.group(2):
        value *= SI[match.group(2).lower()]
    return value


def lines_of(path):
    """Logical lines with their line numbers, continuations joined and
    comments dropped."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from error
    lines = []
    for index, text in enumerate(raw, 1):
        text = text.split("$", 1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{index}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((index, text))
    return lines


def schematic_ports(path, cell):
    """Ports and parameters of the cell's .subckt line in the schematic."""
    for index, text in lines_of(path):
        words = text.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
            parameters = [word for word in words[2:] if "=" in word]
            if not ports:
                raise NetlistError(f"{path}:{index}: {cell} has no ports")
            return ports, parameters
    raise NetlistError(f"{path}: no .subckt {cell}")


def read_magic(path, substrate):
    """Devices as (name, nets, model, parameters) and capacitors as
    (name, net, net, farads) from one flat subcircuit, with an untied
    substrate renamed to node 0."""
    devices, capacitors = [], []
    state = "before"
    for index, text in lines_of(path):
        where = f"{path}:{index}"
        words = text.split()
        head = words[0].lower()
        if head == ".subckt" and state == "before" and len(words) >= 2:
            state = "inside"
        elif head == ".ends" and state == "inside":
            state = "after"
        elif state != "inside":
            raise NetlistError(f"{where}: unexpected line: {text.strip()}")
        elif head.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            named = [word for word in words[1:] if "=" in word]
            if len(positional) < 3 or words[len(positional)] != positional[-1]:
                raise NetlistError(f"{where}: cannot read device: {text.strip()}")
            parameters = {}
            for word in named:
                key, _, value = word.partition("=")
                if not key or not value or key.lower() in parameters:
                    raise NetlistError(f"{where}: cannot read parameter {word}")
                parameters[key.lower()] = number(value, where)
            nets = ["0" if net == substrate else net for net in positional[:-1]]
            devices.append((words[0], nets, positional[-1], parameters))
        elif head.startswith("c"):
            if len(words) != 4 or not all(NAME.match(word) for word in words[1:3]):
                raise NetlistError(f"{where}: cannot read capacitor: {text.strip()}")
            first, second = ("0" if net == substrate else net for net in words[1:3])
            capacitors.append((words[0], first, second, number(words[3], where)))
        else:
            raise NetlistError(f"{where}: unexpected line: {text.strip()}")
    if state != "after":
        raise NetlistError(f"{path}: no complete .subckt")
    return devices, capacitors


def merge(devices, models):
    """Parallel devices of the listed models merged: same model, gate, body,
    drain-source pair, length, width per finger and other parameters. A
    device turned round has its drain and source areas exchanged first."""
    merged, groups = [], {}
    for name, nets, model, parameters in devices:
        if model not in models:
            merged.append((name, nets, model, parameters))
            continue
        if len(nets) != 4:
            raise NetlistError(f"{name}: {model} has {len(nets)} terminals, not 4")
        drain, gate, source, body = nets
        fingers = parameters.get("nf", 1.0)
        if "w" not in parameters or "l" not in parameters or fingers <= 0:
            raise NetlistError(f"{name}: {model} without w, l or a valid nf")
        others = tuple(sorted((key, value) for key, value in parameters.items() if key not in SUMMED))
        key = (model, gate, body, frozenset((drain, source)),
               round(parameters["w"] / fingers, 6), others)
        if key not in groups:
            groups[key] = len(merged)
            merged.append((name, list(nets), model, dict(parameters, nf=fingers)))
            continue
        first = merged[groups[key]]
        turned = drain != first[1][0]
        for parameter in SUMMED:
            if parameter in parameters or parameter == "nf":
                value = fingers if parameter == "nf" else parameters[parameter]
                target = SWAPPED.get(parameter, parameter) if turned else parameter
                first[3][target] = first[3].get(target, 0.0) + value
    return merged


def plate_overlap(devices, coefficients):
    """Metal overlap inside each MIM footprint, in farads per net pair."""
    removed = defaultdict(float)
    for name, nets, model, parameters in devices:
        if model not in coefficients:
            continue
        if len(nets) != 2 or "w" not in parameters or "l" not in parameters:
            raise NetlistError(f"{name}: {model} without two plates, w and l")
        pair = frozenset(nets)
        removed[pair] += parameters["w"] * parameters["l"] * coefficients[model] * 1e-18
    return removed


def wiring(capacitors, removed):
    """Capacitors joined per net pair, with the plate overlap taken off."""
    pairs = defaultdict(float)
    for name, first, second, farads in capacitors:
        if first == second:
            continue
        pairs[frozenset((first, second))] += farads
    for pair, farads in removed.items():
        if pairs.get(pair, 0.0) < farads * (1 - 1e-6):
            nets = " ".join(sorted(pair))
            raise NetlistError(f"plate overlap of {farads:.4g} F between {nets} exceeds its wiring")
        pairs[pair] = max(pairs[pair] - farads, 0.0)
    return {pair: farads for pair, farads in pairs.items() if farads != 0}


def text_of(value):
    return f"{value:.10g}"


def write(path, cell, ports, parameters, devices, pairs, removed, merged_models):
    total_removed = sum(removed.values())
    lines = [f"* {cell}, flat extraction by Magic, capacitance only, written by layout/extracted_netlist.py"]
    if merged_models:
        lines.append(f"* parallel devices of {', '.join(sorted(merged_models))} merged")
    if total_removed:
        lines.append(f"* {text_of(total_removed)} F of metal overlap inside MIM footprints removed; "
                     "the kit's MIM model already holds the plate capacitance")
    lines.append(" ".join([".subckt", cell] + ports + parameters))
    for name, nets, model, values in devices:
        words = [name] + nets + [model]
        words += [f"{key}={text_of(value)}" for key, value in values.items()]
        lines.append(" ".join(words))
    for index, pair in enumerate(sorted(pairs, key=sorted)):
        first, second = sorted(pair)
        lines.append(f"Cw{index} {first} {second} {text_of(pairs[pair])}")
    lines.append(f".ends {cell}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def coefficient(text):
    model, _, value = text.partition("=")
    if not model or not value:
        raise argparse.ArgumentTypeError(f"expected MODEL=AF_PER_UM2, got {text}")
    return model, number(value, "--plate-overlap")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("magic", help="Magic's flat netlist")
    parser.add_argument("schematic", help="the cell's schematic netlist, for the port order")
    parser.add_argument("output")
    parser.add_argument("--merge", action="append", default=[], metavar="MODEL",
                        help="a model whose parallel devices are merged")
    parser.add_argument("--plate-overlap", action="append", default=[], type=coefficient,
                        metavar="MODEL=AF_PER_UM2",
                        help="metal overlap capacitance that Magic adds inside a MIM's footprint")
    parser.add_argument("--substrate", default="VSUBS",
                        help="Magic's name of an untied substrate, written as node 0")
    options = parser.parse_args(argv)

    # a failed run must not leave the last netlist behind
    if os.path.exists(options.output):
        os.remove(options.output)

    try:
        ports, parameters = schematic_ports(options.schematic, options.cell)
        devices, capacitors = read_magic(options.magic, options.substrate)
        nets = {net for _, device_nets, _, _ in devices for net in device_nets}
        nets |= {net for _, first, second, _ in capacitors for net in (first, second)}
        missing = [port for port in ports if port not in nets]
        if missing:
            raise NetlistError(f"{options.magic}: no net for port {' '.join(missing)}")
        removed = plate_overlap(devices, dict(options.plate_overlap))
        devices = merge(devices, set(options.merge))
        pairs = wiring(capacitors, removed)
        write(options.output, options.cell, ports, parameters, devices, pairs, removed,
              set(options.merge))
    except NetlistError as error:
        print(f"extracted_netlist.py: {error}", file=sys.stderr)
        return 1

    before = sum(farads for *_, farads in capacitors)
    after = sum(pairs.values())
    print(f"{options.cell}: {len(devices)} devices, wiring {after * 1e15:.1f} fF "
          f"of Magic's {before * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
