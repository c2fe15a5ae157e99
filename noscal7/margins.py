"""Margin table of the rows with doubled wire loads, against the same rows at normal wires."""

import argparse
import csv
import hashlib
import itertools
import json
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "noscal7.toml"
PENDING = ROOT / "signoff" / "pending"
NAME = "noscal7"

# Row at normal wires, row with doubled wires, and the run that makes both
PAIRS = (
    ("range_low", "range_low_wire2x", "ring bench, schematic"),
    ("range_high", "range_high_wire2x", "ring bench, schematic"),
    ("band_overlap", "band_overlap_wire2x", "ring bench, schematic"),
    ("duty", "duty_wire2x", "buffer bench, schematic"),
    ("bandwidth_n12", "bandwidth_n12_wire2x", "model bench, model"),
    ("bandwidth_n16", "bandwidth_n16_wire2x", "model bench, model"),
    ("phase_margin_fixed", "phase_margin_fixed_wire2x", "model bench, model"),
    ("jitter", "jitter_wire2x", "model bench, model"),
    ("lock_typical", "lock_typical_wire2x", "loop bench, settling run, schematic"),
)

WIRE_KEY = "wire_scale"

INTRO = """\
# Margins with doubled wire loads

Nothing analog is drawn on ASAP7, so every block stays a schematic with estimated wire loads, and we stand in for
the layout step by doubling all of them. Each internal net of a block carries 0.15 fF times `wire_scale`, and each
net longer than a cell carries 0.2 fF per um of its estimated length times `wire_scale`. Examples are the 40 um
across C1 in the loop filter, the 30 um of fdiv from the divider to the detector in the top level, and the 60 um
bias lines in the ring testbench. The characterisation decks of the model and loop benches place the top level's
wires between the blocks with the same factor. Transistors and the design's own resistors and capacitors are not
touched, so a run with `--at wire_scale=2` doubles the estimated wiring and nothing else. Its header carries
`.param wire_scale=2.0`.

The table gives the worst figure of each row over its corners and temperatures, at normal and at doubled wires,
and the margin left to the specification's limit with doubled wires. A negative margin is a miss. The ring,
buffer and loop figures come from transistor runs of the schematic. The loop's lock figure is read from its
settling run, in which the regulator, ring, buffer and divider are a block fitted to their own benches at the
same corner. The bandwidth, phase-margin and jitter figures come from the loop model, characterised from the
transistor blocks. Random jitter is an estimate from the `.noise` of the blocks and the ring's impulse
sensitivity function, not a simulated transient.
"""


class MarginError(ValueError):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise MarginError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise MarginError(f"{path}: not TOML ({error})") from None


def read_config(path=CONFIG):
    """Corners and rows of the configuration, with its includes read from the project root."""
    path = pathlib.Path(path)
    root = path.resolve().parents[1]
    data = read_toml(path)
    corners, rows = [], {}
    included = data.get("include", [])
    for part in [data] + [read_toml(root / name) for name in ([included] if isinstance(included, str) else included)]:
        corners += [corner["name"] for corner in part.get("corner", [])]
        for row in part.get("spec", []):
            if not isinstance(row.get("name"), str) or not isinstance(row.get("figure"), str):
                raise MarginError(f"{path}: a [[spec]] row without its name or figure")
            rows[row["name"]] = row
    if not corners:
        raise MarginError(f"{path}: no corners")
    return corners, rows


def read_pending(path=PENDING):
    """Rows that signoff/pending lists under NAME:spec:ROW, with their reasons."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise MarginError(f"{path}: {error.strerror}") from None
    prefix = f"{NAME}:spec:"
    pending = {}
    for line in lines:
        if line.startswith(prefix):
            key, _, reason = line.partition(" ")
            pending[key[len(prefix):]] = reason.strip()
    return pending


def read_values(folder, rows=None):
    """Figures of the table's rows that one signoff output folder holds: {(row, where): value}.

    Other rows are skipped, because a mismatch row lists one line for each sample at the same corner.
    """
    rows = {name for pair in PAIRS for name in pair[:2]} if rows is None else set(rows)
    path = pathlib.Path(folder) / "spec" / "values.csv"
    try:
        text = path.read_text()
    except OSError as error:
        raise MarginError(f"{path}: {error.strerror}") from None
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise MarginError(f"{path}: no header with row, where and value")
    values = {}
    for number, record in enumerate(reader, start=2):
        if None in record or any(record[key] in (None, "") for key in ("row", "where", "value")):
            raise MarginError(f"{path}:{number}: incomplete line")
        try:
            value = float(record["value"])
        except ValueError:
            raise MarginError(f"{path}:{number}: value {record['value']!r} is not a number") from None
        if record["row"] not in rows:
            continue
        key = (record["row"], record["where"])
        if key in values:
            raise MarginError(f"{path}:{number}: {key[0]} at {key[1]} twice")
        values[key] = value
    return values


def read_report(path):
    """The verdict of a signoff run and its figures, from report.json and the values.csv beside it."""
    path = pathlib.Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise MarginError(f"{path}: {error.strerror}; run 'signoff run signoff/noscal7.toml' first") from None
    except json.JSONDecodeError as error:
        raise MarginError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or report.get("name") != NAME or "verdict" not in report \
            or not isinstance(report.get("inputs"), dict):
        raise MarginError(f"{path}: not a signoff report of {NAME}")

    # The report keeps a hash of every circuit and deck it ran, so a report of older circuits is refused.
    changed = []
    for name, digest in report["inputs"].items():
        try:
            if hashlib.sha256((ROOT / name).read_bytes()).hexdigest() != digest:
                changed.append(name)
        except OSError:
            changed.append(name)
    if changed:
        raise MarginError(f"{path}: made from other circuits ({', '.join(changed[:4])} changed since); "
                          "run 'signoff run signoff/noscal7.toml' again")
    return report["verdict"], read_values(path.parent)


def merge(sources):
    """One {(row, where): value} from several folders, and the folder of each; a figure found twice is an error."""
    merged, origin = {}, {}
    for folder in sources:
        for key, value in read_values(folder).items():
            if key in merged:
                raise MarginError(f"{key[0]} at {key[1]} is in two of the doubled-wire runs ({folder})")
            merged[key] = value
            origin[key] = f"`{pathlib.Path(folder).name}`"
    return merged, origin


def fill_from_report(doubled, origin, normal):
    """Doubled-wire rows that no run made, taken from the report where it has them."""
    names = {name for _, name, _ in PAIRS}
    made = {(row, place_key(where)) for row, where in doubled}
    for key, value in normal.items():
        if key[0] in names and (key[0], place_key(key[1])) not in made:
            doubled[key] = value
            origin[key] = "last signoff run"


def place_key(where):
    """'tt temp=-40.0 wire_scale=2' as ('tt', (('temp', -40.0), ('wire_scale', 2.0))), so that -40 and -40.0 agree."""
    corner, *conditions = where.split()
    pairs = []
    for condition in conditions:
        name, equals, value = condition.partition("=")
        if not equals:
            raise MarginError(f"place {where!r}: {condition!r} is not NAME=VALUE")
        try:
            pairs.append((name, float(value)))
        except ValueError:
            pairs.append((name, value))
    return corner, tuple(sorted(pairs))


def expected_places(row, corners):
    """Where signoff reports a row: its corners, each with every combination of its `at` values."""
    at = row.get("at", {})
    names = sorted(at)
    choices = [value if isinstance(value, list) else [value] for value in (at[name] for name in names)]
    places = set()
    for corner in row.get("corners", corners):
        for combination in itertools.product(*choices):
            places.add(" ".join([corner] + [f"{name}={value:g}" for name, value in zip(names, combination)]))
    return places


def margin(value, low=None, high=None):
    """Distance to the nearer limit, negative outside."""
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    if not distances:
        raise MarginError("a row with neither min nor max has no margin")
    return min(distances)


def worst(values, low=None, high=None):
    """The (place, value) with the least margin; the first of equals wins."""
    if not values:
        raise MarginError("no values to pick the worst from")
    return min(values.items(), key=lambda item: margin(item[1], low, high))


def row_figures(name, row, corners, values, pending):
    """The row's worst (place, value) and the places with no figure, or None where nothing was measured.

    A row with no figure at some of its places must be listed in signoff/pending, because a run that failed
    there is a miss."""
    found = {where: value for (key, where), value in values.items() if key == name}
    places = {place_key(where): where for where in expected_places(row, corners)}
    seen = {place_key(where): where for where in found}
    extra = sorted(seen[key] for key in set(seen) - set(places))
    if len(seen) != len(found) or extra:
        raise MarginError(f"{name}: figures at {sorted(found)}, expected {sorted(places.values())}"
                          + f" (unexpected {extra})" * bool(extra))
    missing = sorted(places[key] for key in set(places) - set(seen))
    if missing and name not in pending:
        raise MarginError(f"{name}: no figure at {', '.join(missing)}, and signoff/pending does not list the row")
    if not found:
        return None
    return (*worst(found, row.get("min"), row.get("max")), missing)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def number(value):
    return f"{value:.4g}"


def place(where):
    """'ff temp=125 wire_scale=2.0' as 'ff, 125 C'."""
    corner, conditions = place_key(where)
    parts = [corner] + [f"{value:g} C" if name == "temp" else f"{name}={value:g}" if isinstance(value, float)
                        else f"{name}={value}" for name, value in conditions if name != WIRE_KEY]
    return ", ".join(parts)


def build_table(config, pending, normal, doubled, origin=None):
    """Table lines and the doubled rows that miss their limit."""
    corners, rows = config
    lines = ["| Row | Limit | Normal wires | Where | Doubled wires | Where | Margin left | Run |",
             "|---|---|---|---|---|---|---|---|"]
    misses = []
    for normal_name, doubled_name, run in PAIRS:
        for name in (normal_name, doubled_name):
            if name not in rows:
                raise MarginError(f"{name}: no such row in the configuration")
        row = rows[doubled_name]
        if (row.get("min"), row.get("max"), row["figure"]) != (rows[normal_name].get("min"),
                                                                rows[normal_name].get("max"),
                                                                rows[normal_name]["figure"]):
            raise MarginError(f"{doubled_name}: figure or limits differ from {normal_name}")
        unit = f" {row['unit']}" if row.get("unit") else ""
        cells = [row.get("about", doubled_name).replace(", wire loads doubled", ""), limit_text(row)]
        for name, values in ((normal_name, normal), (doubled_name, doubled)):
            figure = row_figures(name, rows[name], corners, values, pending)
            if figure is None:
                cells += ["not measured yet", ""]
                continue
            gaps = ", ".join(place(where) for where in figure[2])
            cells += [number(figure[1]) + unit, place(figure[0]) + f" (no figure at {gaps})" * bool(gaps)]
        if figure is None:
            cells.append("")
        else:
            left = margin(figure[1], row.get("min"), row.get("max"))
            verdict = "**missed**" if left < 0 else "**not met**, a run failed" if gaps else ""
            cells.append(f"{left:+.4g}{unit}" + f" ({verdict})" * bool(verdict))
            if verdict:
                misses.append(f"{doubled_name}: {number(figure[1])}{unit} at {place(figure[0])}"
                              + f", no figure at {gaps}" * bool(gaps) + f", limit {limit_text(row)}")
        sources = sorted({origin[key] for key in (origin or {}) if key[0] == doubled_name})
        cells.append(run + f" ({', '.join(sources)})" * bool(sources))
        lines.append("| " + " | ".join(cells) + " |")
    return lines, misses


def render(lines, verdict, report, open_rows):
    listed = "".join(f"- `{name}`: {reason}\n" for name, reason in open_rows.items())
    return ("<!-- Generated by `make wire2x` (python3 -m noscal7.margins). Edit the generator, not this file. -->\n\n"
            f"{INTRO}\n## Margins\n\n" + "\n".join(lines) + "\n\n"
            + ("The doubled-wire rows listed in `signoff/pending` are open, with these reasons:\n\n" + listed + "\n")
            * bool(listed) +
            f"The normal-wire figures are those of the last `signoff run signoff/noscal7.toml` (`{report}`, verdict "
            f"{verdict}). `make wire2x` makes the doubled-wire figures with `signoff sim signoff/noscal7.toml BENCH "
            "--corner C --at wire_scale=2` for the model bench at tt, ss and ff, the loop bench at tt, and the ring "
            "and buffer benches at tt, ss and ff with `--at temp=-40,125` added. The last column names the run "
            "folders under `build/wire2x` that gave each doubled-wire figure, or the last signoff run where a figure "
            "was taken from its report.\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", default="build/signoff/noscal7/report.json",
                        help="report.json of the last signoff run, for the normal-wire figures")
    parser.add_argument("--runs", nargs="+", required=True,
                        help="signoff output folders of the doubled-wire runs")
    parser.add_argument("--fill-from-report", action="store_true",
                        help="take doubled-wire rows that no run made from the report, and say so in the table")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--out", default="doc/wire2x.md")
    arguments = parser.parse_args(argv)

    try:
        config = read_config(arguments.config)
        pending = read_pending(arguments.pending)
        verdict, normal = read_report(arguments.report)
        doubled, origin = merge(arguments.runs)
        if arguments.fill_from_report:
            fill_from_report(doubled, origin, normal)
        lines, misses = build_table(config, pending, normal, doubled, origin)
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 2

    open_rows = {name: pending[name] for _, name, _ in PAIRS if name in pending}
    pathlib.Path(arguments.out).write_text(render(lines, verdict, arguments.report, open_rows))
    print(f"margins: wrote {arguments.out}")
    for miss in misses:
        print(f"margins: missed with doubled wires: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
