# ---------------------------------------------------------------------------
# wiring.py    extracted wiring capacitance on the nets of a subcircuit
# ---------------------------------------------------------------------------

import re


class WiringError(Exception):
    pass


def farads(text):
    """A SPICE value with an optional scale suffix."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not found:
        raise WiringError(f"{text!r} is not a capacitance")
    try:
        return float(found.group(1)) * scales.get(found.group(2), 1.0)
    except ValueError:
        raise WiringError(f"{text!r} is not a capacitance") from None


def net_capacitance(netlist, subcircuit, nets):
    """Total capacitance of the capacitor cards touching each net inside one subcircuit.

    Only two-terminal C cards count, so the devices' own capacitances stay out.
    A subcircuit that is missing or has no capacitor on a net is an error, because
    a schematic in place of an extraction would otherwise read as no wiring."""
    inside, found = False, False
    totals = {net: 0.0 for net in nets}
    seen = {net: 0 for net in nets}
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == subcircuit:
            inside, found = True, True
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside and words[0][0] in "cC":
            if len(words) < 4:
                raise WiringError(f"capacitor card {line.strip()!r} has too few fields")
            for net in nets:
                if net in words[1:3]:
                    totals[net] += farads(words[3])
                    seen[net] += 1
    if not found:
        raise WiringError(f"the netlist has no subcircuit {subcircuit}")
    missing = [net for net in nets if seen[net] == 0]
    if missing:
        raise WiringError(f"no capacitor touches {', '.join(missing)} in {subcircuit}; is it extracted?")
    return totals
