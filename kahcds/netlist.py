import re
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTIONS = ("as", "ad", "ps", "pd")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
# a unit may follow the scale letter, as in 1.6um
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(ValueError):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _finger(line):
    """Terminals, model and parameters of a kit MOS instance, or None for any other line."""
    tokens = line.split()
    if len(tokens) < 6 or tokens[0][:1] not in ("x", "X") or tokens[5].lower() not in MOS_MODELS:
        return None
    if any("=" in token for token in tokens[1:6]) or any("=" not in token for token in tokens[6:]):
        return None
    params = {}
    for token in tokens[6:]:
        key, value = token.split("=", 1)
        params[key.lower()] = value
    if "m" in params or not all(key in params for key in JUNCTIONS):
        return None
    if not all(NUMBER.match(value.lower()) for value in params.values()):
        return None
    drain, gate, source, bulk = tokens[1:5]
    return tokens[0], drain, gate, source, bulk, tokens[5], params


def merge_fingers(text):
    """The netlist with the parallel fingers of each MOS group as one instance with m.

    Fingers merge only where model, gate, bulk, the pair of drain and source nets and every other
    parameter agree. A swapped finger has its junctions swapped with it, and the merged device takes
    the mean junction areas and perimeters, which PSP scales back up by m."""
    lines = _logical_lines(text)
    groups = {}
    order = []
    scope = None
    for index, line in enumerate(lines):
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            scope = line.split()[1]
            continue
        if head == ".ends":
            scope = None
            continue
        finger = _finger(line)
        if finger is None:
            continue
        name, drain, gate, source, bulk, model, params = finger
        junctions = {key: spice_number(params[key]) for key in JUNCTIONS}
        if source < drain:
            drain, source = source, drain
            junctions = {"as": junctions["ad"], "ad": junctions["as"],
                         "ps": junctions["pd"], "pd": junctions["ps"]}
        others = tuple(sorted((key, spice_number(value)) for key, value in params.items()
                              if key not in JUNCTIONS))
        key = (scope, model.lower(), drain, gate, source, bulk, others)
        if key not in groups:
            groups[key] = {"index": index, "name": name, "model": model, "params": params,
                           "junctions": [], "members": []}
            order.append(key)
        groups[key]["junctions"].append(junctions)
        groups[key]["members"].append(index)

    replaced = {}
    dropped = set()
    for key in order:
        group = groups[key]
        _, _, drain, gate, source, bulk, _ = key
        count = len(group["members"])
        mean = {name: sum(item[name] for item in group["junctions"]) / count for name in JUNCTIONS}
        params = [f"{name}={value}" for name, value in group["params"].items() if name not in JUNCTIONS]
        params += [f"{name}={mean[name]:.6e}" for name in JUNCTIONS]
        if count > 1:
            params.append(f"m={count}")
        replaced[group["index"]] = " ".join([group["name"], drain, gate, source, bulk, group["model"], *params])
        dropped.update(group["members"][1:])
    merged = [replaced.get(index, line) for index, line in enumerate(lines) if index not in dropped]
    return "\n".join(merged) + "\n"


def merged_netlist(netlist, header, folder):
    """A copy of the cell netlist in folder with parallel fingers merged; the netlist itself where
    the header draws mismatch, since copies made with m share one draw."""
    netlist, header = Path(netlist), Path(header)
    text = netlist.read_text()
    if "mismatch" in header.read_text().lower():
        return netlist
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "cells_merged.spice"
    target.write_text(merge_fingers(text))
    return target
