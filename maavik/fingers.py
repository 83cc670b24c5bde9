"""Parallel fingers and resistor units of an extracted netlist merged into single devices.

Magic writes every gate finger and every resistor unit as a device of its own, so a drawn
core of a few transistors reaches ngspice as a few hundred, and a transient costs three
times the schematic's. Fingers of one model, length and finger width between the same
nets are one device of the schematic's kind: widths, fingers and junctions add, each
junction counted at the net it lies on. Equal resistor units between the same nets are one
instance with a multiplier, as the schematic writes them. A floating net's DC path to
ground falls from 1e15 to 1e9 ohm, because ngspice crawled through a self-test transient
thirty times slower with the larger one, while at 1e9 ohm and a few fF the path is still
open at every frequency of the run. Every other line, capacitances included, is kept as
it is.
"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODELS = ("rppd", "rsil", "rhigh")
FLOATING_PATH_OHM = 1e9
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, params) of a MOS instance line, else None."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "xXmM" or words[5] not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unexpected word {word!r} in: {line}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"no {key} in: {line}")
    return words[0], *words[1:6], params


def parse_resistor(line):
    """(name, nets, bulk, model, params) of a three-terminal kit resistor line, else None."""
    words = line.split()
    if len(words) < 5 or not words[0][0] in "xX" or words[4] not in RESISTOR_MODELS:
        return None
    if any("=" not in word for word in words[5:]):
        raise NetlistError(f"unexpected word in: {line}")
    return words[0], (words[1], words[2]), words[3], words[4], words[5:]


def floating_path(line):
    words = line.split()
    if len(words) == 4 and words[0].lower().startswith("rfloat") and words[2] == "0":
        return f"{words[0]} {words[1]} 0 {FLOATING_PATH_OHM:g}"
    return line


def merge_resistors(lines):
    groups, out = {}, []
    for line in map(floating_path, lines):
        resistor = parse_resistor(line)
        if resistor is None:
            out.append(line)
            continue
        name, nets, bulk, model, params = resistor
        key = (frozenset(nets), bulk, model, tuple(sorted(word for word in params if not word.startswith("m="))))
        units = int(value(dict(word.split("=", 1) for word in params).get("m", "1")))
        if key not in groups:
            groups[key] = [name, nets, bulk, model, [word for word in params if not word.startswith("m=")], 0]
            out.append(key)
        groups[key][5] += units
    lines = []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        name, (first, second), bulk, model, params, units = groups[item]
        multiplier = [f"m={units}"] if units > 1 else []
        lines.append(" ".join([name, first, second, bulk, model, *params, *multiplier]))
    return lines


def merge(text):
    """The netlist with parallel fingers merged; returns (text, devices before, devices after)."""
    groups, order, out = {}, [], []
    for line in merge_resistors(logical_lines(text)):
        device = parse_mos(line)
        if device is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, params = device
        fingers = int(value(params.get("ng", "1")))
        key = (frozenset((drain, source)), gate, bulk, model, value(params["l"]), value(params["w"]) / fingers)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "params": params,
                           "w": 0.0, "ng": 0, "area": {}, "perimeter": {}, "count": 0}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["w"] += value(params["w"])
        group["ng"] += fingers
        group["count"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value(params.get(area, "0"))
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(params.get(perimeter, "0"))

    lines = []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        group = groups[item]
        _, gate, bulk, model, length, _ = item
        drain, source = group["drain"], group["source"]
        params = dict(group["params"])
        params.update({
            "w": f"{group['w']:.6g}", "l": f"{length:.6g}", "ng": str(group["ng"]),
            "ad": f"{group['area'][drain]:.6g}", "as": f"{group['area'][source]:.6g}",
            "pd": f"{group['perimeter'][drain]:.6g}", "ps": f"{group['perimeter'][source]:.6g}",
        })
        words = " ".join(f"{key}={text}" for key, text in params.items())
        lines.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {words}")
    return "\n".join(lines) + "\n", sum(groups[key]["count"] for key in order), len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m maavik.fingers")
    parser.add_argument("netlist", help="netlist as signoff extract writes it")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    source = Path(args.netlist)
    try:
        if not source.is_file():
            raise NetlistError(f"{source}: no such netlist")
        text, before, after = merge(source.read_text())
        if ".subckt" not in text.lower() or before == 0:
            raise NetlistError(f"{source}: no subcircuit with MOS devices")
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"{args.output}: {before} MOS fingers as {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
