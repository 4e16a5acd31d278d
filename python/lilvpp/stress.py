# ==============================================================================
# stress.py                  Device terminal voltages and junction bias
# ==============================================================================
"""Largest terminal voltages and junction forward bias of every MOS in a run.

Run as the stress bench's post script:
    python3 -m lilvpp.stress run.sp stress.raw --scope xdrv,xcore
"""

import argparse
import os
import re
import sys

import numpy

# ------------------------------------------------------------------------------
# Device classes
# ------------------------------------------------------------------------------
# Rated gate lengths: SG13G2 Process Specification, sections 2.4 and 2.5 (VGS
# at most 3.3 V for LG of at least 0.6 um, HV-NMOS, and 0.5 um, HV-PMOS). The
# lv rating is the 1.5 V maximum drain-source voltage of the kit's lv models.
MODELS = {
    "sg13_lv_nmos": ("lv", "n", 0.13e-6),
    "sg13_lv_pmos": ("lv", "p", 0.13e-6),
    "sg13_hv_nmos": ("hv", "n", 0.6e-6),
    "sg13_hv_pmos": ("hv", "p", 0.5e-6),
}

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class StressError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def _logical_lines(path, seen=None):
    """Lines of a deck and the files it includes, continuations joined, lower case."""
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    if not os.path.exists(path):
        raise StressError(f"no netlist {path}")
    lines = []
    with open(path) as handle:
        for count, raw in enumerate(handle, 1):
            text = raw.split("$")[0].split(";")[0].rstrip().lower()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.lstrip().startswith("+"):
                if not lines:
                    raise StressError(f"{path}:{count}: continuation with nothing before it")
                lines[-1] = (lines[-1][0] + " " + text.lstrip()[1:], lines[-1][1])
                continue
            lines.append((text.strip(), f"{path}:{count}"))
    joined = []
    for text, where in lines:
        words = text.split()
        if words[0] == ".include":
            name = words[1].strip("'\"")
            joined += _logical_lines(os.path.join(os.path.dirname(path), name), seen)
        else:
            joined.append((text, where))
    return joined


def _length(words, where):
    for word in words:
        key, _, value = word.partition("=")
        if key == "l":
            match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", value)
            if not match:
                raise StressError(f"{where}: unreadable length {value!r}")
            return float(match[1]) * SCALES[match[2]]
    raise StressError(f"{where}: MOS without a length")


def devices(path, scope):
    """Every kit MOS below the named top-level instances, flattened.

    Each device is a dict: name, kind (lv or hv), polarity (n or p), length,
    rated (the length for which the kit states its rating) and nodes d, g, s, b
    by their flat names ("0" for ground)."""
    lines = _logical_lines(path)
    subckts, top, current = {}, [], None
    for text, where in lines:
        words = text.split()
        if words[0] == ".subckt":
            current = words[1]
            subckts[current] = {"ports": [w for w in words[2:] if "=" not in w], "body": [], "where": where}
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            subckts[current]["body"].append((text, where))
        else:
            top.append((text, where))

    found = []

    def expand(body, prefix, mapping):
        for text, where in body:
            words = text.split()
            if not words[0].startswith("x"):
                continue
            args = [w for w in words[1:] if "=" not in w]
            if not args:
                raise StressError(f"{where}: instance without a cell")
            cell, pins = args[-1], args[:-1]
            name = prefix + words[0]
            nodes = [mapping.get(pin, pin if pin == "0" else prefix + pin) for pin in pins]
            if cell in MODELS:
                if len(nodes) != 4:
                    raise StressError(f"{where}: {cell} needs four nodes, has {len(nodes)}")
                kind, polarity, rated = MODELS[cell]
                found.append({"name": name, "kind": kind, "polarity": polarity, "rated": rated,
                              "length": _length(words[1:], where),
                              "d": nodes[0], "g": nodes[1], "s": nodes[2], "b": nodes[3]})
            elif cell in subckts:
                ports = subckts[cell]["ports"]
                if len(ports) != len(nodes):
                    raise StressError(f"{where}: {cell} has {len(ports)} ports, instance gives {len(nodes)}")
                expand(subckts[cell]["body"], name + ".", dict(zip(ports, nodes)))

    for instance in scope:
        body = [(text, where) for text, where in top if text.split()[0] == instance]
        if not body:
            raise StressError(f"{path}: no top-level instance {instance}")
        expand(body, "", {})
    if not found:
        raise StressError(f"{path}: no MOS below {', '.join(scope)}")
    return found


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ngspice binary raw file of one real analysis, by lower-case node name."""
    if not os.path.exists(path):
        raise StressError(f"no waveform file {path}")
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit():
                raise StressError(f"{path}: unreadable variable line {line!r}")
            names.append(words[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: no variable or point count") from None
    if fields.get("Flags") != "real":
        raise StressError(f"{path}: flags {fields.get('Flags')!r}, expected real")
    if len(names) != count:
        raise StressError(f"{path}: {len(names)} variables listed, {count} declared")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise StressError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    if points < 2:
        raise StressError(f"{path}: fewer than two points")
    table = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
    if not numpy.all(numpy.isfinite(table)):
        raise StressError(f"{path}: NaN or infinity in the waveforms")
    vectors = {}
    for n, name in enumerate(names):
        match = re.fullmatch(r"v\((.*)\)", name)
        vectors[match[1] if match else name] = table[:, n]
    if "time" not in vectors:
        raise StressError(f"{path}: no time vector")
    return vectors


# ------------------------------------------------------------------------------
# Stress
# ------------------------------------------------------------------------------

def _node(vectors, node, device):
    if node == "0":
        return numpy.zeros_like(vectors["time"])
    if node not in vectors:
        raise StressError(f"no waveform of node {node} of {device}")
    return vectors[node]


def device_stress(device, vectors):
    """Largest |Vgs|, |Vgd|, |Vds| and junction forward bias of one device, with their times."""
    time = vectors["time"]
    v = {pin: _node(vectors, device[pin], device["name"]) for pin in "dgsb"}
    differences = {"vgs": v["g"] - v["s"], "vgd": v["g"] - v["d"], "vds": v["d"] - v["s"]}
    if device["polarity"] == "n":
        junctions = {"drain": v["b"] - v["d"], "source": v["b"] - v["s"]}
    else:
        junctions = {"drain": v["d"] - v["b"], "source": v["s"] - v["b"], "well": -v["b"]}
    result = {}
    for key, wave in differences.items():
        n = int(numpy.argmax(numpy.abs(wave)))
        result[key] = (abs(float(wave[n])), float(time[n]), key)
    best = None
    for key, wave in junctions.items():
        n = int(numpy.argmax(wave))
        if best is None or wave[n] > best[0]:
            best = (float(wave[n]), float(time[n]), key)
    result["junction"] = best
    return result


def worst(devices_, vectors):
    """For each class and figure, the largest value over the devices and the device that sets it."""
    table = {}
    for device in devices_:
        stress = device_stress(device, vectors)
        for key, (value, moment, what) in stress.items():
            slot = (device["kind"], key)
            if slot not in table or value > table[slot][0]:
                table[slot] = (value, moment, device["name"], what)
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lilvpp.stress", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="the run's deck, run.sp")
    parser.add_argument("raw", help="binary raw file of every node")
    parser.add_argument("--scope", required=True, help="top-level instances to read, comma-separated")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    args.netlist, args.raw = (os.path.join(folder, name) for name in (args.netlist, args.raw))
    try:
        found = devices(args.netlist, [word.strip().lower() for word in args.scope.split(",") if word.strip()])
        vectors = read_raw(args.raw)
        table = worst(found, vectors)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    short = [d for d in found if d["length"] < d["rated"] * (1 - 1e-6)]
    junction = max((table[(kind, "junction")] for kind in ("lv", "hv") if (kind, "junction") in table),
                   key=lambda row: row[0])
    for kind in ("lv", "hv"):
        for key in ("vgs", "vgd", "vds"):
            if (kind, key) not in table:
                print(f"stress: no {kind} device", file=sys.stderr)
                return 1
            value, moment, name, _ = table[(kind, key)]
            print(f"{kind}_{key}_v = {value:.4f}")
            print(f"  set by {name} at {moment * 1e9:.2f} ns")
    for kind in ("lv", "hv"):
        value, moment, name, what = table[(kind, "junction")]
        print(f"{kind}_junction_v = {value:.4f}")
        print(f"  set by the {what} junction of {name} at {moment * 1e9:.2f} ns")
    print(f"junction_v = {junction[0]:.4f}")
    print(f"hv_short_devices = {len(short)}")
    for device in short:
        print(f"  {device['name']} at L = {device['length'] * 1e6:.2f} um, under the rated {device['rated'] * 1e6:.2f} um")
    print(f"devices_read = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
