# ---------------------------------------------------------------------------
# stress.py    device voltages of the whole macro from its netlist
# ---------------------------------------------------------------------------

import argparse
import itertools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
HBT = ("npn13g2",)
GROUND = ("0", "gnd")
TERMINALS = ("d", "g", "s", "b")
LOGIC_SUPPLY = "vddl"
LOGIC_SOURCE = "vddls"


class StressError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    nodes: tuple


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def cards(path, seen=None):
    """The cards of a SPICE file and its includes, lower case, continuations joined."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    try:
        text = path.read_text()
    except OSError as error:
        raise StressError(f"{path}: {error.strerror}") from None
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("$")[0].rstrip().lower()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise StressError(f"{path}:{number}: continuation with no card before it")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    result, in_control = [], False
    for card in joined:
        words = card.split()
        if words[0] == ".control":
            in_control = True
        elif words[0] == ".endc":
            in_control = False
        elif in_control:
            continue
        elif words[0] == ".include":
            if len(words) != 2:
                raise StressError(f"{path}: unreadable include {card!r}")
            result += cards(path.parent / words[1].strip("'\""), seen)
        else:
            result.append(re.sub(r"\s*=\s*", "=", card))
    return result


def instance_parts(card):
    """Name, nodes and subcircuit of an X card; the subcircuit is the last word without '='."""
    words = card.split()
    plain = [index for index, word in enumerate(words) if "=" not in word]
    if len(plain) < 3 or plain != list(range(len(plain))):
        raise StressError(f"cannot read the instance {card!r}")
    return words[0], words[1:len(plain) - 1], words[len(plain) - 1]


def flatten(files):
    """Every instance of a subcircuit that the files do not define (the kit's devices),
    with hierarchical ngspice names for the instance and its nodes."""
    definitions, top, current = {}, [], None
    for card in itertools.chain.from_iterable(cards(path) for path in files):
        words = card.split()
        if words[0] == ".subckt":
            if current is not None:
                raise StressError(f"subcircuit {words[1]} opens inside {current[0]}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise StressError("an .ends with no open subcircuit")
            name, ports, body = current
            if name in definitions and definitions[name] != (ports, body):
                raise StressError(f"subcircuit {name} is defined twice, differently")
            definitions[name] = (ports, body)
            current = None
        elif words[0][0] == "x":
            (current[2] if current else top).append(card)
    if current is not None:
        raise StressError(f"subcircuit {current[0]} has no .ends")

    devices = []

    def expand(instances, prefix, mapping, depth):
        if depth > 20:
            raise StressError("the subcircuits nest more than 20 deep")
        for card in instances:
            name, nodes, model = instance_parts(card)
            nodes = [mapping.get(node, node if node in GROUND else prefix + node) for node in nodes]
            if model in definitions:
                ports, body = definitions[model]
                if len(ports) != len(nodes):
                    raise StressError(f"{prefix}{name} gives {len(nodes)} nodes to {model}, which has {len(ports)}")
                expand(body, f"{prefix}{name}.", dict(zip(ports, nodes)), depth + 1)
            else:
                devices.append(Device(prefix + name, model, tuple(nodes)))

    expand(top, "", {}, 0)
    return devices


def logic_domain(devices, supply=LOGIC_SUPPLY):
    """The devices whose channel reaches the logic supply through thin-oxide channels, never through ground."""
    reached, grown = {supply}, True
    while grown:
        grown = False
        for device in devices:
            ends = {device.nodes[0], device.nodes[2]} - set(GROUND)
            if ends & reached and not ends <= reached:
                reached |= ends
                grown = True
    return [device for device in devices if {device.nodes[0], device.nodes[2]} & reached]


def split_at_logic_supply(devices):
    """The thin-oxide devices on the logic supply and those off it; both groups must hold some."""
    logic = logic_domain(devices)
    rest = [device for device in devices if device not in logic]
    if not logic or not rest:
        raise StressError(f"{len(logic)} thin-oxide devices on {LOGIC_SUPPLY} and {len(rest)} off it; both groups must hold some")
    return logic, rest


def select(devices, models, terminals):
    """Devices of the given models, each checked for its terminal count."""
    chosen = [device for device in devices if device.model in models]
    for device in chosen:
        if len(device.nodes) != terminals:
            raise StressError(f"{device.path} ({device.model}) has {len(device.nodes)} nodes, not {terminals}")
    if not chosen:
        raise StressError(f"the netlist holds no {' or '.join(models)}")
    return chosen


# ---------------------------------------------------------------------------
# Simulation results
# ---------------------------------------------------------------------------

def read_raw(path):
    """Vectors of the first plot of an ngspice raw file (binary or ascii, real), by lower-case node name."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise StressError(f"{path}: {error.strerror}") from None
    header, names, count, points, flags = {}, [], None, None, ""
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise StressError(f"{path}: the header has no data section")
        line = data[position:end].decode("ascii", "replace")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            flags = value.strip().lower()
        elif key == "no. variables":
            count = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            if count is None:
                raise StressError(f"{path}: variables listed before their count")
            for _ in range(count):
                end = data.find(b"\n", position)
                words = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(words) < 3:
                    raise StressError(f"{path}: unreadable variable line {' '.join(words)!r}")
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            header["format"] = key
            break
    if count is None or points is None or len(names) != count:
        raise StressError(f"{path}: the header lacks its counts or variables")
    if "complex" in flags:
        raise StressError(f"{path}: complex data is not an operating point or a transient")
    if header["format"] == "binary":
        expected = count * points * 8
        if len(data) - position != expected:
            raise StressError(f"{path}: {len(data) - position} bytes of data, expected {expected}")
        table = np.frombuffer(data[position:], dtype="<f8").reshape(points, count)
    else:
        words = data[position:].decode("ascii", "replace").split()
        if len(words) != points * (count + 1):
            raise StressError(f"{path}: {len(words)} ascii values, expected {points * (count + 1)}")
        try:
            table = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
        except ValueError:
            raise StressError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path}: the data holds a value that is not finite")
    vectors = {}
    for index, name in enumerate(names):
        found = re.fullmatch(r"v\((.+)\)", name)
        vectors[found.group(1) if found else name] = table[:, index]
    return vectors


def voltage(vectors, node):
    if node in GROUND:
        return 0.0
    if node not in vectors:
        raise StressError(f"node {node} was not saved")
    return vectors[node]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

@dataclass
class Worst:
    value: float
    device: str
    between: str
    index: int


def largest_terminal_voltage(devices, vectors, names=TERMINALS, supply=None):
    """Largest voltage between any two terminals of any device, over every point, less the supply's
    voltage at the same point where a supply node is given."""
    level = 0.0 if supply is None else np.atleast_1d(voltage(vectors, supply))
    worst = None
    for device in devices:
        levels = [np.atleast_1d(voltage(vectors, node)) for node in device.nodes]
        for (first, a), (second, b) in itertools.combinations(zip(names, levels), 2):
            excess = np.abs(a - b) - level
            index = int(np.argmax(excess))
            if worst is None or excess[index] > worst.value:
                worst = Worst(float(excess[index]), device.path, f"{first}-{second}", index)
    if worst is None:
        raise StressError("no device to judge")
    return worst


def largest_over_supply(devices, vectors, supply):
    """Largest excess of a terminal voltage over the supply at the same point, over every point."""
    return largest_terminal_voltage(devices, vectors, supply=supply)


def largest_vce(devices, vectors):
    """Largest collector-emitter voltage of any npn13G2; a reversed device counts as negative."""
    worst = None
    for device in devices:
        collector, _, emitter, _ = device.nodes
        vce = np.atleast_1d(voltage(vectors, collector) - voltage(vectors, emitter))
        index = int(np.argmax(vce))
        if worst is None or vce[index] > worst.value:
            worst = Worst(float(vce[index]), device.path, "c-e", index)
    if worst is None:
        raise StressError("no device to judge")
    return worst


SAVES_HEADER = """\
* ---------------------------------------------------------------------------
* {name}    nodes of every {kind}
* ---------------------------------------------------------------------------

* Written by `python3 -m measure.stress saves{flag} benches/fixture.spice cells/*.spice`.
* Rerun it after any cell changes, because the post script fails on a device
* whose nodes were not saved.

"""

SAVES = {
    "thin": ("stress_saves.spice", "thin-oxide device", "", THIN_OXIDE),
    "hbt": ("hbt_saves.spice", "npn13G2", " --hbt", HBT),
}


def saves(devices, kind="thin"):
    """A .save card for every node on a terminal of the given devices, under the banner of its file."""
    name, label, flag, _ = SAVES[kind]
    nodes = sorted({node for device in devices for node in device.nodes if node not in GROUND})
    header = SAVES_HEADER.format(name=name, kind=label, flag=flag)
    return header + "\n".join(f".save v({node})" for node in nodes) + "\n"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def run_lv(folder):
    """lv_stress_v of the thin-oxide devices off the logic supply, and
    lv_stress_vddl_margin_mv of those on it, judged against the supply as set,
    over the dark and lit transients of the stress bench in both modes."""
    devices = select(flatten([Path(folder) / "run.sp"]), THIN_OXIDE, 4)
    logic, rest = split_at_logic_supply(devices)
    found, over = [], []
    for state in ("dark", "light", "dark_low", "light_low"):
        vectors = read_raw(Path(folder) / f"stress_{state}.raw")
        if "time" not in vectors:
            raise StressError(f"stress_{state}.raw is not a transient")
        worst = largest_terminal_voltage(rest, vectors)
        found.append((worst.value, state, worst, vectors["time"][worst.index]))
        worst = largest_over_supply(logic, vectors, LOGIC_SOURCE)
        over.append((worst.value, state, worst, vectors["time"][worst.index]))

    value, state, worst, time = max(found, key=lambda result: result[0])
    print(f"lv_stress_v = {value:.4f}")
    print(f"worst thin-oxide device off {LOGIC_SUPPLY} {worst.device}, {worst.between}, {state}, "
          f"at {time * 1e6:.3f} us of {len(rest)} devices")

    # The logic devices sit at their own supply by construction. They are
    # held to the supply as set, not to the macro's VDDL node, so that kickback
    # above that node cannot hide and no corner is looser than 1.32 V.
    value, state, worst, time = max(over, key=lambda result: result[0])
    print(f"lv_stress_vddl_margin_mv = {-value * 1e3:.3f}")
    print(f"closest device on {LOGIC_SUPPLY} {worst.device}, {worst.between}, {state}, "
          f"at {time * 1e6:.3f} us of {len(logic)} devices")


def run_op(folder):
    """vce_max_v (dark, 100 uA), vce_max_all_v (up to 200 uA) and vce_max_low_v
    (GAIN low, the sweep from dark to 1 mA) over every npn13G2."""
    devices = select(flatten([Path(folder) / "run.sp"]), HBT, 4)
    found = {light: largest_vce(devices, read_raw(Path(folder) / f"op_{light}.raw")) for light in ("0", "100u", "200u")}
    sweep = read_raw(Path(folder) / "op_low.raw")
    if "i(i-sweep)" not in sweep:
        raise StressError("op_low.raw is not a DC sweep of the photocurrent")
    low = largest_vce(devices, sweep)
    current = sweep["i(i-sweep)"][low.index]
    normal = max(((found[light], light) for light in ("0", "100u")), key=lambda pair: pair[0].value)
    every = max(((found[light], light) for light in found), key=lambda pair: pair[0].value)
    print(f"vce_max_v = {normal[0].value:.4f}")
    print(f"vce_max_all_v = {every[0].value:.4f}")
    print(f"vce_max_low_v = {low.value:.4f}")
    print(f"highest VCE {every[0].device} at {every[1]} of {len(devices)} npn13G2")
    print(f"highest VCE with GAIN low {low.device} at {current * 1e6:.0f} uA")


REFERENCE_STATES = [f"{state}_{gain}" for gain in ("high", "low") for state in ("dark", "light")]


def where(vectors, index):
    """The reference current of a held point, or the time of a transient point."""
    if "i(i-sweep)" in vectors:
        return f"IREF {vectors['i(i-sweep)'][index] * 1e6:.0f} uA held"
    if "time" in vectors:
        return f"{vectors['time'][index] * 1e9:.0f} ns into the power-up"
    raise StressError("a reference run is neither a sweep of IREF nor a transient")


def run_reference(folder):
    """vce_max_v over every npn13G2 and lv_stress_v over the thin-oxide devices off the
    logic supply, with IREF held from 100 uA down to 0 and in a power-up with IREF late,
    dark and at 100 uA, in both gain modes."""
    netlist = flatten([Path(folder) / "run.sp"])
    hbts = select(netlist, HBT, 4)
    thin = select(netlist, THIN_OXIDE, 4)
    logic, rest = split_at_logic_supply(thin)
    vce, oxide = [], []
    for run in ("held", "powerup"):
        for state in REFERENCE_STATES:
            vectors = read_raw(Path(folder) / f"reference_{run}_{state}.raw")
            expected = "i(i-sweep)" if run == "held" else "time"
            if expected not in vectors:
                raise StressError(f"reference_{run}_{state}.raw holds no {expected}")
            worst = largest_vce(hbts, vectors)
            vce.append((worst.value, state, worst, where(vectors, worst.index)))
            worst = largest_terminal_voltage(rest, vectors)
            oxide.append((worst.value, state, worst, where(vectors, worst.index)))

    value, state, worst, point = max(vce, key=lambda result: result[0])
    print(f"vce_max_v = {value:.4f}")
    print(f"highest VCE {worst.device}, {state}, {point}, of {len(hbts)} npn13G2")
    value, state, worst, point = max(oxide, key=lambda result: result[0])
    print(f"lv_stress_v = {value:.4f}")
    print(f"worst thin-oxide device off {LOGIC_SUPPLY} {worst.device}, {worst.between}, {state}, {point}, "
          f"of {len(rest)} devices")


def main(argv=None):
    parser = argparse.ArgumentParser(description="device voltages of the op and stress benches")
    parser.add_argument("mode", choices=["lv", "op", "reference", "saves"])
    parser.add_argument("paths", nargs="+", help="the run folder, or for saves the deck and its cell files")
    parser.add_argument("--hbt", action="store_true", help="saves of the npn13G2 terminals rather than the thin-oxide ones")
    args = parser.parse_args(argv)
    try:
        if args.mode == "saves":
            kind = "hbt" if args.hbt else "thin"
            print(saves(select(flatten(args.paths), SAVES[kind][3], 4), kind), end="")
        elif len(args.paths) != 1:
            raise StressError("give one run folder")
        elif args.mode == "lv":
            run_lv(args.paths[0])
        elif args.mode == "reference":
            run_reference(args.paths[0])
        else:
            run_op(args.paths[0])
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
