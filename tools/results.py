# ---------------------------------------------------------------------------
# results.py    datasheet tables and model cards from a sign-off run
# ---------------------------------------------------------------------------

import argparse
import csv
import shutil
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import tester  # noqa: E402
CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")
MODE_PARAMETERS = (("zt", "ohm", 1, "{:.1f}"), ("f0", "GHz", 1e-9, "{:.3f}"), ("q", "", 1, "{:.3f}"),
                   ("in_rms", "uA", 1e6, "{:.3f}"), ("offset0", "mV", 1e3, "{:+.2f}"), ("lsb", "mV", 1e3, "{:+.3f}"))
PARAMETERS = (MODE_PARAMETERS + tuple((name + "_low", *rest) for name, *rest in MODE_PARAMETERS)
              + (("vin", "V", 1, "{:.3f}"), ("rin", "ohm", 1, "{:.1f}"), ("vcm_drop", "V", 1, "{:.3f}")))
SOURCES = {"logic": "controller RTL in Icarus", "flow": "routed controller, OpenROAD"}
CONFIGS = ("tia_core", "deserfront")
COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")

# The flow bench runs once with no_corners, so signoff files its rows under
# typ. The figures are the worst of the kit's two Liberty corners.
FLOW_CORNERS = "slow and fast Liberty corners"


def files(config):
    """A configuration and the files it includes, parsed."""
    found, pending = [], [config]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        if "include" in data:
            pending.append(ROOT / data["include"])
        found.append(data)
    return found


def rows(config):
    """Rows of a configuration and its included files, by name, and their names by about text."""
    specs = {row["name"]: row for data in files(config) for row in data.get("spec", [])}
    return {row["about"]: name for name, row in specs.items()}, specs


def table(path):
    """Rows of a spec/table.md, as dicts by column."""
    if not path.is_file():
        raise SystemExit(f"results: {path} does not exist")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise SystemExit(f"results: {path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if missing := [column for column in COLUMNS if column not in header]:
        raise SystemExit(f"results: {path} has no column {', '.join(missing)}")
    if set(lines[1].replace("|", "").replace(" ", "")) != {"-"}:
        raise SystemExit(f"results: {path} has no rule under its header")
    found = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise SystemExit(f"results: unread line in {path}: {line}")
        found.append(dict(zip(header, cells)))
    return found


def values(path):
    """Every value of a spec/values.csv with where it was met, by row."""
    if not path.is_file():
        raise SystemExit(f"results: {path} does not exist")
    found = {}
    with open(path, newline="") as stream:
        for line in csv.DictReader(stream):
            try:
                found.setdefault(line["row"], []).append((float(line["value"]), line["where"]))
            except (KeyError, TypeError, ValueError):
                raise SystemExit(f"results: unread line in {path}: {line}") from None
    return found


def drawn(config):
    """Whether a configuration simulates the core from its layout, given for the cell or the library."""
    for data in files(config):
        library = data.get("library", {})
        if "layout" in library and "tia_core" in library.get("cells", []):
            return True
        if any(cell.get("name") == "tia_core" and "layout" in cell for cell in data.get("cell", [])):
            return True
    return False


def source(name, bench, extracted):
    if bench in SOURCES:
        return SOURCES[bench]
    core = "core extracted, other blocks schematic" if extracted else "all schematic"
    if name == "input_wiring":
        return "extraction of the core"
    if name.startswith("model_"):
        return f"model against the transistors, {core}"
    if name == "trim_code_vs_model":
        return f"transistors and model, {core}"
    return f"transistors, {core}"


def status(text):
    """Signoff's verdict of a row, without the netlist it names."""
    verdict = text.split()[0] if text else ""
    if verdict not in ("met", "missed", "measured"):
        raise SystemExit(f"results: unread status '{text}'")
    return verdict + (" (stretch)" if "stretch" in text else "")


def spread(row, found, path):
    """Least to greatest value of a row without a limit, and where each was met."""
    if not found:
        raise SystemExit(f"results: {path} holds no value of {row['Row']}")
    least, greatest = min(found), max(found)
    if (f"{least[0]:.5g}", f"{greatest[0]:.5g}") != (row["Least"], row["Greatest"]):
        raise SystemExit(f"results: {path} and table.md differ on the range of {row['Row']}")
    if least[0] == greatest[0]:
        return row["Least"], least[1]
    sign = "+" if least[0] < 0 < greatest[0] else ""
    return f"{row['Least']} to {sign}{row['Greatest']}", f"{least[1]} to {greatest[1]}"


def entries(config, folder):
    """Cells of the performance table for each row of one configuration's run."""
    names, specs = rows(config)
    extracted = drawn(config)
    found = table(folder / "table.md")
    measured = None
    cells = []
    for row in found:
        name = names.get(row["Row"])
        if name is None:
            raise SystemExit(f"results: no row of {config.stem} is about '{row['Row']}'")
        spec = specs[name]
        bench = spec["figure"].split(".")[0]
        worst, where = row["Worst"], row["Where"]
        if "min" not in spec and "max" not in spec:
            measured = values(folder / "values.csv") if measured is None else measured
            worst, where = spread(row, measured.get(name, []), folder / "values.csv")
        if bench == "flow":
            where = FLOW_CORNERS
        cells.append([f"{name}: {row['Row']}", row["Limit"], worst, row["Unit"], where,
                      source(name, bench, extracted), status(row["Status"])])
    if missing := [name for about, name in names.items() if about not in {row["Row"] for row in found}]:
        raise SystemExit(f"results: {folder / 'table.md'} lacks the rows {', '.join(missing)}")
    return cells


def performance(runs, label, configs=CONFIGS):
    lines = ["The table below gives every row of the specification, and the project's own rows, with",
             f"its worst value over the corners and samples, from {label}. A row without a limit gives",
             "the range of its values from least to greatest, and where each was met. Source names what",
             "was simulated: the transistors with the core's extraction and the other blocks on their",
             "schematics, the model, the RTL or the routed controller.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    lines += [f"   * - {heading}" if index == 0 else f"     - {heading}" for index, heading in
              enumerate(("Row", "Limit", "Worst", "Unit", "Where", "Source", "Status"))]
    for config in configs:
        for cells in entries(ROOT / f"signoff/{config}.toml", runs / config / "spec"):
            lines += [f"   * - {cell}" if index == 0 else f"     - {cell}" for index, cell in enumerate(cells)]
    return lines


def card_values(path):
    """Parameters of a run's model card, read as the tester reads it."""
    corner = path.parent.name
    try:
        return {name: float(value) for name, value in tester.read_card(path, corner).items()}
    except tester.TesterError as error:
        raise SystemExit(f"results: {error}") from None


def parameters(runs, label):
    cards = {corner: card_values(runs / "deserfront/spec/model" / corner / "deserfront.mod") for corner in CORNERS}
    for corner, card in cards.items():
        if missing := [name for name, *_ in PARAMETERS if name not in card]:
            raise SystemExit(f"results: the {corner} model card does not set {', '.join(missing)}")
    lines = [f"The model cards hold the following values, fitted in {label}. A name ending in _low",
             "belongs to the low-gain mode (GAIN low), and vin, rin and vcm_drop serve both modes.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Parameter", "     - Unit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for name, unit, scale, form in PARAMETERS:
        lines += [f"   * - {name}", f"     - {unit}"]
        lines += [f"     - {form.format(cards[corner][name] * scale)}" for corner in CORNERS]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet tables and model cards from a sign-off run")
    parser.add_argument("--runs", default="build/signoff", type=Path)
    parser.add_argument("--label", required=True, help="the run, as the documents name it")
    parser.add_argument("--doc", default="doc", type=Path)
    parser.add_argument("--cards", default="model/cards", type=Path)
    args = parser.parse_args(argv)
    if not args.label.strip():
        parser.error("--label must name the sign-off run")
    banner = [".. " + "-" * 75, ".. {name}    {what}, generated by tools/results.py", ".. " + "-" * 75, ""]

    text = "\n".join(banner).format(name="results.rst", what="performance table") + "\n"
    (args.doc / "results.rst").write_text(text + "\n".join(performance(args.runs, args.label)) + "\n")
    text = "\n".join(banner).format(name="model_parameters.rst", what="model parameters") + "\n"
    (args.doc / "model_parameters.rst").write_text(text + "\n".join(parameters(args.runs, args.label)) + "\n")

    args.cards.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        shutil.copyfile(args.runs / "deserfront/spec/model" / corner / "deserfront.mod", args.cards / f"{corner}.mod")
    return 0


if __name__ == "__main__":
    sys.exit(main())
