"""Logic bench: runs the cases in Icarus and prints each case's figures, then failures and cases."""

import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from noscal7.controller import ROOT, SimulationError, simulate
from noscal7.runner import cpu_seconds


def read_cases(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"no case results from the simulation: {path} ({error.strerror})") from None
    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
        except ValueError as error:
            raise SimulationError(f"{path}:{number}: garbled case result ({error})") from None
        if not isinstance(entry, dict) or not {"case", "pass", "figures"} <= set(entry):
            raise SimulationError(f"{path}:{number}: case result lacks case, pass or figures")
        entries.append(entry)
    return entries


def case_names(results_xml):
    """Names of the cocotb tests that the simulator ran, from its xUnit file."""
    try:
        tree = ElementTree.parse(results_xml)
    except (OSError, ElementTree.ParseError) as error:
        raise SimulationError(f"no test list from the simulation ({results_xml}: {error})") from None
    return [item.get("name") for item in tree.iter("testcase")]


def judge(entries, names):
    """One line of figures per case; a test with no result is a failed case."""
    by_name = {entry["case"]: entry for entry in entries}
    lines, failures = [], 0
    for name in names:
        entry = by_name.get(name)
        if entry is None:
            entry = {"case": name, "finding": "", "pass": False, "figures": {}, "note": "no result"}
        failures += not entry["pass"]
        lines.append(f"{name}_pass = {int(entry['pass'])}")
        for key, value in entry["figures"].items():
            if isinstance(value, bool):
                value = int(value)
            if isinstance(value, (int, float)) and not (isinstance(value, float) and math.isnan(value)):
                lines.append(f"{name}_{key} = {value:g}" if isinstance(value, float) else f"{name}_{key} = {value}")
        if entry.get("note"):
            lines.append(f"note: {name} ({entry['finding']}): {entry['note']}")
    return lines, failures


def main(argv=None):
    selected = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "cases.jsonl"
    results.unlink(missing_ok=True)
    try:
        simulate("tb.cases", folder, {"NOSCAL7_CASES": str(results)}, testcase=selected or None)
        names = case_names(folder / "results.xml")
        entries = read_cases(results)
    except SimulationError as error:
        print(f"error: {error} (simulator log: {folder / 'sim.log'})", file=sys.stderr)
        return 1
    if not names:
        print(f"error: the simulation ran no case (see {folder / 'sim.log'})", file=sys.stderr)
        return 1

    lines, failures = judge(entries, [name.split(".")[-1] for name in names])
    print("\n".join(lines))
    print(f"failures = {failures}")
    print(f"cases = {len(names)}")
    print(f"logic_cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
