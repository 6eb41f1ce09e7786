# ---------------------------------------------------------------------------
# decks.py    deck pieces shared by the command benches
# ---------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/model/deserfront.osdi"

COMMON = """* {what} at {corner}, sample {seed}
.include {header}
.include {netlist}
.include {root}/cells/deserfront.spice
.include {root}/benches/fixture.spice
.param vdd_logic={vdd_logic}

* dark, with a unit for ac
IPH    PDK PDJ dc 0 ac 1
"""

# Code bits through 1 kohm from the parameters b5..b0, the half cell on its
# final side, the mode from the parameter gain and the comparator idle.
STATIC = """
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0 gain=1
{sources}
VDHS   DHS 0 {{vdd_logic}}
RDH    DHS DH 1k noisy=0
VGAINS GAINS 0 {{gain*vdd_logic}}
RGAIN  GAINS GAIN 1k noisy=0
RSWAP  SWAP 0 1k noisy=0
RSTRB  STROBE 0 1k noisy=0
CCOMP  COMP 0 5f
"""


# A deck whose operating point is still lost is tried again on the other
# solver and gmin, and a noise deck, which runs on the sparse solver only,
# with other pivot limits (design failures 9.13). An operating point that
# only ngspice's transient last resort found counts as lost, because that
# transient can stop short of the point (2.3 mV at IN in one low-gain run).
# The solver and pivots change the path to the point, not the point. Every
# failed attempt keeps its log.
RETRIES = ("", ".option sparse", ".option gmin=1e-10", ".option sparse gmin=1e-10")
SPARSE = (".option sparse", ".option sparse pivtol=1e-20", ".option sparse pivrel=1e-6",
          ".option sparse gmin=1e-10")


class BenchError(Exception):
    pass


def corner():
    """Corner settings that signoff gives a command bench."""
    return dict(corner=os.environ["SIGNOFF_CORNER"], seed=os.environ.get("SIGNOFF_SEED") or "none",
                header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                vdd_logic=float(os.environ["SIGNOFF_VDD_LOGIC"]))


def static_sources():
    return STATIC.format(sources="\n".join(f"VD{bit}S  D{bit}S 0 {{b{bit}*vdd_logic}}\nRD{bit}   D{bit}S D{bit} 1k noisy=0"
                                           for bit in range(5, -1, -1)))


def set_code(code):
    """Control lines that put the static bits at a code and reparse the circuit."""
    return "\n".join(f"alterparam b{bit}={(code >> bit) & 1}" for bit in range(5, -1, -1)) + "\nreset"


def set_gain(high):
    """Control lines that put GAIN high (the high-gain mode) or low and reparse the circuit."""
    return f"alterparam gain={int(bool(high))}\nreset"


def run_once(deck, folder, name):
    """Run a deck in batch mode; any error voids the run."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?mi)^(error|fatal)|simulation\(s\) aborted|timestep too small", output):
        raise BenchError(f"ngspice failed in {name}; see {Path(folder) / (name + '.log')}")
    if "Transient op started" in output:
        raise BenchError(f"an operating point in {name} was found only by the transient last resort; "
                         f"see {Path(folder) / (name + '.log')}")
    return done.stdout


def run(deck, folder, name, retries=RETRIES):
    """Run a deck with each option line of retries in turn until one converges; a failed attempt keeps its log."""
    if ".control" not in deck:
        raise BenchError(f"{name}: the deck has no .control section")
    failures = []
    for attempt, option in enumerate(retries, start=1):
        try:
            return run_once(deck.replace(".control", f"{option}\n.control", 1), folder,
                            name if attempt == 1 else f"{name}_retry{attempt - 1}")
        except BenchError as error:
            failures.append(str(error))
    raise BenchError("; ".join(failures))


def run_sparse(deck, folder, name):
    """Run a deck holding .noise on the sparse solver, trying the pivot limits and the shunt in turn."""
    return run(deck, folder, name, SPARSE)


def printed(log, name):
    """The one value that a deck printed as `name = value`."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise BenchError(f"the deck printed {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{name} = {found[0]} is not a number") from None


def osdi():
    """The compiled model; a missing one is an error, never a skip."""
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; run make model")
    return OSDI
