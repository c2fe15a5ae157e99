"""Datasheet of noscal7: a hand-written template filled with the figures of one signoff run."""

import argparse
import csv
import hashlib
import json
import math
import pathlib
import re
import shlex
import subprocess
import sys
import textwrap
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
NAME = "noscal7"
SPEC_PREFIX = f"{NAME}:spec:"
COLUMNS = ("row", "where", "value", "unit", "netlist")
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
PLACEHOLDER = re.compile(r"^\{\{(\w+)\}\}$")
IMAGE = re.compile(r"^!\[([^\]]*)\]\(([^)\s]+)\)$")
MODE_COLUMNS = ("Mode", "Corner", "Bandwidth, N = 12", "Bandwidth, N = 16", "Phase margin, N = 12",
                "Phase margin, N = 16", "Lock time", "Jitter (estimate)")


class DatasheetError(ValueError):
    pass


# inputs

def read_text(path, what):
    path = pathlib.Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no {what} here") from None
    except UnicodeDecodeError:
        raise DatasheetError(f"{path}: {what} is not UTF-8 text") from None
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None


def read_toml(path):
    try:
        return tomllib.loads(read_text(path, "TOML file"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None


def read_config(path):
    """Corners and rows, the locked file's first and then the project's own, each row marked with its file."""
    path = pathlib.Path(path)
    data = read_toml(path)
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    root = path.resolve().parents[1]
    parts = [(root / name, read_toml(root / name)) for name in included] + [(path, data)]
    corners, rows = [], {}
    for source, part in parts:
        corners += part.get("corner", [])
        for row in part.get("spec", []):
            name = row.get("name")
            if not isinstance(name, str) or not isinstance(row.get("figure"), str) or "." not in row["figure"]:
                raise DatasheetError(f"{source}: a [[spec]] row without its name or bench.figure")
            if "min" not in row and "max" not in row:
                raise DatasheetError(f"{source}: row {name} has neither min nor max")
            rows[name] = dict(row, locked=source != path)
    if not corners:
        raise DatasheetError(f"{path}: no corners")
    for corner in corners:
        if not {"name", "process", "vdd", "temp"} <= set(corner):
            raise DatasheetError(f"{path}: a corner without its name, process, vdd or temp")
    return corners, rows


def read_values(spec):
    """Every line of values.csv as (row, corner, conditions, value, unit, netlist)."""
    path = pathlib.Path(spec) / "values.csv"
    lines = read_text(path, "values.csv of a signoff run").splitlines()
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
        raise DatasheetError(f"{path}: the header is not {','.join(COLUMNS)}")
    values = []
    for number, record in enumerate(reader, start=2):
        if None in record or any(not record[key] for key in ("row", "where", "value", "netlist")):
            raise DatasheetError(f"{path}:{number}: incomplete line")
        try:
            value = float(record["value"])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {record['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {record['value']!r} is not finite")
        corner, *conditions = record["where"].split()
        values.append((record["row"], corner, tuple(conditions), value, record["unit"], record["netlist"]))
    if not values:
        raise DatasheetError(f"{path}: no figures")
    return values


def read_table(spec):
    """Rows of signoff's table.md as {about: (limit, worst, status)}."""
    path = pathlib.Path(spec) / "table.md"
    lines = [line for line in read_text(path, "table.md of a signoff run").splitlines() if line.startswith("|")]
    if len(lines) < 3 or [cell.strip() for cell in lines[0].strip("|").split("|")][:3] != ["Row", "Limit", "Worst"]:
        raise DatasheetError(f"{path}: no table with the columns Row, Limit, Worst")
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: a table line without its 8 cells: {line}")
        try:
            worst = float(cells[2])
        except ValueError:
            raise DatasheetError(f"{path}: worst figure {cells[2]!r} of '{cells[0]}' is not a number") from None
        table[cells[0]] = (cells[1], worst, cells[7])
    return table


def read_report(spec):
    path = pathlib.Path(spec).parent / "report.json"
    try:
        report = json.loads(read_text(path, "report.json of a signoff run"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or report.get("name") != NAME or not isinstance(report.get("verdict"), str):
        raise DatasheetError(f"{path}: not a signoff report of {NAME}")
    return report


def read_pending(path):
    """Entries of signoff/pending as [(key, text)]."""
    entries = []
    for number, line in enumerate(read_text(path, "list of open items").splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, text = line.strip().partition(" ")
        if not text.strip():
            raise DatasheetError(f"{path}:{number}: open item {key} without its text")
        entries.append((key, text.strip()))
    return entries


def printed(path, name):
    """The last 'name = number' a bench printed in a log, or None when the log or the line is absent."""
    path = pathlib.Path(path)
    if not path.is_file():
        return None
    found = None
    for line in read_text(path, "bench log").splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) == name:
            try:
                found = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: {name} = {match.group(2)!r} is not a number") from None
    return found


def read_modes(path):
    """The modes document without its title and with its headings one level down, or None when it is absent."""
    path = pathlib.Path(path)
    if not path.exists():
        return None
    lines = read_text(path, "modes document").splitlines()

    # a generated page opens with a one-line comment that names its generator
    while lines and (not lines[0].strip() or (lines[0].startswith("<!--") and lines[0].rstrip().endswith("-->"))):
        lines = lines[1:]
    if not lines or not lines[0].startswith("# "):
        raise DatasheetError(f"{path}: does not begin with a '# ' title")
    if not any(line.startswith("|") for line in lines):
        raise DatasheetError(f"{path}: holds no table of the modes")
    body = ["#" + line if line.startswith("#") else line for line in lines[1:]]
    return "\n".join(body).strip("\n")


def run_name(spec, report):
    """Short commit of the tree that holds the run folder, refused when its circuits changed since the run."""
    spec = pathlib.Path(spec).resolve()
    try:
        top = subprocess.run(["git", "-C", str(spec), "rev-parse", "--show-toplevel"], capture_output=True,
                             text=True, check=True).stdout.strip()
        commit = subprocess.run(["git", "-C", top, "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise DatasheetError(f"{spec}: not inside a git tree, so the run has no commit; name it with --run") from None
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError(f"{spec.parent / 'report.json'}: lists no inputs to check against {top}")
    changed = []
    for name, digest in inputs.items():
        try:
            if hashlib.sha256((pathlib.Path(top) / name).read_bytes()).hexdigest() != digest:
                changed.append(name)
        except OSError:
            changed.append(name)
    if changed:
        raise DatasheetError(f"{spec}: the run was made from other circuits than {top} holds at {commit} "
                             f"({', '.join(changed[:3])} changed); run signoff again or name the run with --run")
    return commit


# arithmetic

def margin(value, low=None, high=None):
    """Distance to the nearer limit in the row's unit, negative outside."""
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    if not distances:
        raise DatasheetError("a row with neither min nor max has no margin")
    return min(distances)


def worst(entries, low=None, high=None):
    """The entry (conditions, value, ...) with the least margin; the first of equals wins."""
    if not entries:
        raise DatasheetError("no figures to pick the worst from")
    return min(entries, key=lambda entry: margin(entry[1], low, high))


def fom_db(jitter_ps, power_mw):
    """Jitter-power figure of merit, 10 log10((jitter / 1 s)^2 (power / 1 mW)), in dB."""
    if jitter_ps <= 0 or power_mw <= 0:
        raise DatasheetError(f"no figure of merit from jitter {jitter_ps} ps and power {power_mw} mW")
    return 10 * math.log10((jitter_ps * 1e-12) ** 2 * power_mw)


# text

def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def signed(value):
    text = f"{value:+.3g}"
    return "0" if text in ("+0", "-0") else text


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}" if "min" in row else f"at most {row['max']:g}{unit}"


def signoff_limit_text(row):
    """The limit as signoff's table.md spells it."""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def conditions_text(conditions):
    names = {"temp": "{} C", "wire_scale": "wires x{}", "res_scale": "R x{}", "cap_scale": "C x{}"}
    parts = []
    for condition in conditions:
        name, equals, value = condition.partition("=")
        if not equals:
            raise DatasheetError(f"condition {condition!r} is not NAME=VALUE")
        try:
            value = f"{float(value):g}"
        except ValueError:
            pass
        parts.append(names[name].format(value) if name in names else f"{name}={value}")
    return ", ".join(parts)


def shown(path):
    """A path inside the project relative to its root, any other as given."""
    try:
        return str(pathlib.Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def paragraph(text):
    return textwrap.fill(text, width=118, break_long_words=False, break_on_hyphens=False)


def table(header, lines):
    return "\n".join(["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
                     + ["| " + " | ".join(cells) + " |" for cells in lines])


# sections

def source_text(row, netlists):
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model, estimate" if row["figure"].endswith("jitter_ps") else "model"
    return ", ".join(sorted(netlists))


def corner_figures(row, values):
    """{corner: [(conditions, value, unit, netlist)]} of one row, corners in the order they appear."""
    found = {}
    for name, corner, conditions, value, unit, netlist in values:
        if name == row["name"]:
            if (unit or None) != row.get("unit"):
                raise DatasheetError(f"values.csv: {name} in {unit!r}, the configuration gives {row.get('unit')!r}")
            found.setdefault(corner, []).append((conditions, value, unit, netlist))
    return found


def results(corners, rows, values, run, locked):
    """Results table of the locked or of the project's rows, and the rows missed or missing there."""
    names = [corner["name"] for corner in corners]
    lines, misses, missing = [], [], []
    for name, row in rows.items():
        if row["locked"] != locked:
            continue
        low, high = row.get("min"), row.get("max")
        unit = f" {row['unit']}" if row.get("unit") else ""
        found = corner_figures(row, values)
        stretch = " (stretch)" if row.get("stretch") else ""
        bench = row["figure"].split(".")[0]
        extra = sorted(set(found) - set(row.get("corners", names)))
        if extra:
            raise DatasheetError(f"values.csv: {name} has figures at {', '.join(extra)}, which it does not run at")
        first = True
        for corner in row.get("corners", names):
            label = f"{row.get('about', name)}{stretch}" if first else ""
            first = False
            entries = found.get(corner)
            if not entries:
                lines.append([label, corner, limit_text(row), "missing", "", "", "", f"no figure in the run of {run}"])
                missing.append(f"{name} at {corner}")
                continue
            conditions, value, _, _ = worst(entries, low, high)
            left = margin(value, low, high)
            where = conditions_text(conditions)
            # values.csv keeps one line per distinct figure, so equal samples show once and are not counted
            if sum(1 for entry in entries if entry[0] == conditions) > 1:
                where = (where + ", " if where else "") + "worst sample"
            verdict = ""
            if left < 0:
                verdict = " (missed, stretch)" if stretch else " (**missed**)"
                if not stretch:
                    misses.append(name)
            lines.append([label, corner, limit_text(row), number(value) + unit, signed(left) + unit + verdict,
                          where, source_text(row, {entry[3] for entry in entries}),
                          f"{bench} bench, {run}"])
    header = ("Row", "Corner", "Limit", "Figure", "Margin", "Worst at", "From", "Run")
    return table(header, lines), sorted(set(misses)), missing


def summary(corners, rows, values):
    """One line a row for the README: the worst figure of each corner, and where the row stands."""
    names = [corner["name"] for corner in corners]
    lines = []
    for locked in (True, False):
        for name, row in rows.items():
            if row["locked"] != locked:
                continue
            low, high = row.get("min"), row.get("max")
            unit = f" {row['unit']}" if row.get("unit") else ""
            found = corner_figures(row, values)
            figures, state = [], "met"
            for corner in row.get("corners", names):
                entries = found.get(corner)
                if not entries:
                    figures.append(f"missing ({corner})")
                    state = "**missing**"
                    continue
                conditions, value, _, _ = worst(entries, low, high)
                where = ", ".join(filter(None, [corner, conditions_text(conditions)]))
                figures.append(f"{number(value)} ({where})")
                if margin(value, low, high) < 0 and state == "met":
                    state = "missed"
            if state == "missed":
                state = ("missed, stretch" if row.get("stretch") else
                         "**not met**, out of reach" if row.get("out_of_reach") else "**not met**")
            about = row.get("about", name) + ("" if locked else " (project row)")
            lines.append([about, limit_text(row), "; ".join(figures) + unit if figures else "", state,
                          source_text(row, {entry[3] for entries in found.values() for entry in entries})])
    return table(("Row", "Limit", "Worst figure of each corner", "State", "From"), lines)


README_BEGIN = "<!-- results table: generated by make datasheet; edit noscal7/datasheet.py, not the table -->"
README_END = "<!-- end of results table -->"


def readme_text(text, table_text, run, path):
    """The README with the table between its two markers replaced."""
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1:
        raise DatasheetError(f"{path}: needs exactly one pair of results-table markers")
    if text.index(README_END) < text.index(README_BEGIN):
        raise DatasheetError(f"{path}: the results-table markers are out of order")
    head, rest = text.split(README_BEGIN)
    _, tail = rest.split(README_END)
    block = f"{README_BEGIN}\n\nFigures of the signoff run of {run}.\n\n{table_text}\n\n{README_END}"
    return head + block + tail


def check_against_table(rows, values, signoff_table):
    """Refuse a run whose table.md disagrees with the configuration's limits or with values.csv."""
    abouts = {row.get("about", name): name for name, row in rows.items()}
    for about, (limit, worst_value, status) in signoff_table.items():
        if about not in abouts:
            raise DatasheetError(f"table.md: row '{about}' is not in the configuration")
        row = rows[abouts[about]]
        if limit != signoff_limit_text(row):
            raise DatasheetError(f"table.md: {row['name']} was judged against '{limit}', the configuration gives "
                                 f"'{signoff_limit_text(row)}'")
        entries = [entry for found in corner_figures(row, values).values() for entry in found]
        if not entries:
            raise DatasheetError(f"table.md: {row['name']} has a worst figure but values.csv has none")
        value = worst(entries, row.get("min"), row.get("max"))[1]
        if not math.isclose(value, worst_value, rel_tol=1e-3, abs_tol=1e-6):
            raise DatasheetError(f"table.md: {row['name']} worst {worst_value}, values.csv gives {value}")
        missed = margin(value, row.get("min"), row.get("max")) < 0
        if missed != status.startswith("missed"):
            raise DatasheetError(f"table.md: {row['name']} is '{status}' at {value}")


def conditions_section(corners, rows, config):
    temperatures = {float(corner["temp"]) for corner in corners}
    benches = set()
    for row in rows.values():
        at = row.get("at", {}).get("temp", [])
        temperatures.update(float(value) for value in (at if isinstance(at, list) else [at]))
        if at:
            benches.add(row["figure"].split(".")[0])
    lines = []
    for corner in corners:
        params = corner.get("params", {})
        scale = ", ".join(f"{label} x{params[key]:g}" for key, label in
                          (("res_scale", "R"), ("cap_scale", "C"), ("wire_scale", "wires")) if key in params)
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", scale])
    vdds = [corner["vdd"] for corner in corners]
    names = sorted(benches)
    listed = ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else "".join(names)
    text = (f"The supply runs from {min(vdds):g} to {max(vdds):g} V and the temperature from "
            f"{min(temperatures):g} to {max(temperatures):g} C. The table is generated from the corners of "
            f"`{shown(config)}` and its include. Each corner runs at its own temperature"
            + (f", and the rows of the {listed} benches also at each temperature that they name." if names else "."))
    return paragraph(text) + "\n\n" + table(("Corner", "Process", "Supply", "Temperature", "Passives and wires"), lines)


def modes_section(modes, path, corners):
    if modes is not None:
        return f"The text below is included from `{path}`.\n\n{modes}"
    lines = [[mode, corner["name"]] + ["missing"] * (len(MODE_COLUMNS) - 2)
             for mode in ("cal", "fixed") for corner in corners]
    return paragraph(f"**Missing.** `{path}` is not in this tree, so no figure of either mode is given here. "
                     "Both modes are to be measured at every corner.") + "\n\n" + table(MODE_COLUMNS, lines)


def fom_section(corners, rows, values, spec, run):
    jitter_row = next((row for row in rows.values() if row["figure"] == "model.jitter_ps" and not row.get("stretch")
                       and "at" not in row), None)
    power_row = next((row for row in rows.values() if row["figure"] == "loop.power_mw" and "at" not in row), None)
    if jitter_row is None or power_row is None:
        raise DatasheetError("the configuration has no plain model.jitter_ps or loop.power_mw row")
    jitters = corner_figures(jitter_row, values)
    powers = corner_figures(power_row, values)
    lines = []
    for corner in (corner["name"] for corner in corners):
        jitter = worst(jitters[corner], jitter_row.get("min"), jitter_row.get("max"))[1] if corner in jitters else None
        if corner in powers:
            power = worst(powers[corner], power_row.get("min"), power_row.get("max"))[1]
            power_source = f"`{power_row['name']}` row, loop bench, {run}"
        else:
            log = pathlib.Path(spec) / "loop" / corner / "command.log"
            power = printed(log, "power_mw")
            power_source = (f"`power_mw` printed by the loop bench at {corner} and judged by no row, {run}"
                            if power is not None else f"missing: no `power_mw` in loop/{corner}/command.log")
        figure = f"{fom_db(jitter, power):.1f} dB" if jitter is not None and power is not None else "missing"
        lines.append([corner, f"{number(jitter)} ps" if jitter is not None else "missing",
                      f"{number(power)} mW" if power is not None else "missing", power_source, figure])
    controller = printed(pathlib.Path(spec) / "flow" / "tt" / "command.log", "power_typical_uw")
    note = ("The controller is not included. " + (
        f"The flow bench of the same run estimates it at {number(controller / 1000)} mW at the typical library, "
        "with every input toggling once in ten clock cycles (a vectorless estimate, not a simulated activity)."
        if controller is not None else "The run holds no estimate of the controller's power."))
    return (table(("Corner", "Jitter, model (estimate)", "Power, transistors", "Power from", "FOM (estimate)"),
                  lines) + "\n\n" + paragraph(note))


def open_items(pending, misses, missing, modes):
    listed = {key[len(SPEC_PREFIX):] for key, _ in pending if key.startswith(SPEC_PREFIX)}
    lines = []
    for key, text in pending:
        item = f"row `{key[len(SPEC_PREFIX):]}`" if key.startswith(SPEC_PREFIX) else f"`{key}`"
        lines.append([item, text])
    for name in misses:
        if name not in listed:
            lines.append([f"row `{name}`", "missed in this run and not listed in signoff/pending"])
    for place in missing:
        lines.append([f"row {place.split()[0]}", f"no figure at {place.split()[-1]} in this run"])
    if modes is None:
        lines.append(["`doc/modes.md`", "missing, so the calibration modes above are printed as missing"])
    return table(("Item", "State"), lines)


def figures(text, folder):
    """Every image line of the template, with 'missing' where the file or the line naming its run is absent."""
    lines = text.splitlines()
    out, missing = [], []
    for index, line in enumerate(lines):
        match = IMAGE.match(line.strip())
        if not match:
            out.append(line)
            continue
        following = next((later.strip() for later in lines[index + 1:] if later.strip()), "")
        if not (pathlib.Path(folder) / match.group(2)).is_file():
            out.append(f"**Figure missing:** `doc/{match.group(2)}` ({match.group(1)}) is not in this tree.")
            missing.append(match.group(2))
        elif not following.startswith("Made by"):
            out.append(line)
            out.append("")
            out.append("**Run missing:** no run is recorded for this figure.")
            missing.append(match.group(2))
        else:
            out.append(line)
    return "\n".join(out), missing


def build(arguments, argv):
    spec = pathlib.Path(arguments.spec)
    if not spec.is_dir():
        raise DatasheetError(f"{spec}: no signoff run folder here; run 'signoff run signoff/noscal7.toml' first")
    corners, rows = read_config(arguments.config)
    values = read_values(spec)
    report = read_report(spec)
    unknown = sorted({value[0] for value in values} - set(rows))
    if unknown:
        raise DatasheetError(f"values.csv: rows {', '.join(unknown)} are not in {arguments.config}")
    check_against_table(rows, values, read_table(spec))
    run = arguments.run or run_name(spec, report)
    modes = read_modes(arguments.modes)
    pending = read_pending(arguments.pending)

    locked_table, locked_misses, locked_missing = results(corners, rows, values, run, locked=True)
    project_table, project_misses, project_missing = results(corners, rows, values, run, locked=False)
    command = "python3 -m noscal7.datasheet " + " ".join(shlex.quote(argument) for argument in argv)
    sections = {
        "run": paragraph(f"The tables below are generated by `{command}` from the signoff run of {run} "
                f"(verdict {report['verdict']}). Each figure is the worst of its corner over that "
                "corner's temperatures, wire scales and samples, and the margin is its distance to the nearer "
                "limit in the row's unit, negative when the row is missed."),
        "conditions": conditions_section(corners, rows, arguments.config),
        "results": locked_table,
        "project_results": project_table,
        "modes": modes_section(modes, arguments.modes, corners),
        "fom": fom_section(corners, rows, values, spec, run),
        "open_items": open_items(pending, locked_misses + project_misses, locked_missing + project_missing, modes),
    }

    template = read_text(arguments.template, "datasheet template")
    out, used = [], set()
    for line in template.splitlines():
        match = PLACEHOLDER.match(line.strip())
        if match:
            if match.group(1) not in sections:
                raise DatasheetError(f"{arguments.template}: unknown placeholder {line.strip()}")
            used.add(match.group(1))
            out.append(sections[match.group(1)])
        else:
            out.append(line)
    unused = sorted(set(sections) - used)
    if unused:
        raise DatasheetError(f"{arguments.template}: no place for {', '.join(unused)}")
    text, missing_figures = figures("\n".join(out), pathlib.Path(arguments.out).parent)
    header = (f"<!-- Generated by {command} from {shown(arguments.template)} and the signoff run of {run}. "
              "Edit the template or the generator, not this file. -->\n\n")
    readme = None
    if arguments.readme:
        readme = readme_text(read_text(arguments.readme, "README"), summary(corners, rows, values), run,
                             arguments.readme)
    return header + text.rstrip("\n") + "\n", missing_figures, modes is None, readme


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(
        prog="python3 -m noscal7.datasheet", description=__doc__,
        epilog="Every input must be present and readable, or the datasheet is not written. The one exception is "
               "the modes document: when it is absent, the sheet prints both calibration modes as missing.")
    parser.add_argument("--spec", required=True, help="spec folder of a signoff run (values.csv, table.md, "
                                                      "the bench folders, and report.json beside it)")
    parser.add_argument("--modes", default="doc/modes.md", help="the calibration modes document; may be absent")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--run", help="name of the run, by default the short commit of the tree holding --spec")
    parser.add_argument("--template", default=str(ROOT / "doc" / "datasheet.in.md"))
    parser.add_argument("--config", default=str(ROOT / "signoff" / "noscal7.toml"))
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--readme", help="also rewrite the results table between the markers of this README")
    arguments = parser.parse_args(argv)

    try:
        text, missing_figures, modes_missing, readme = build(arguments, argv)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    pathlib.Path(arguments.out).write_text(text)
    print(f"datasheet: wrote {arguments.out}")
    if readme is not None:
        pathlib.Path(arguments.readme).write_text(readme)
        print(f"datasheet: wrote the results table of {arguments.readme}")
    if modes_missing:
        print(f"datasheet: {arguments.modes} is absent, both modes printed as missing", file=sys.stderr)
    for name in missing_figures:
        print(f"datasheet: figure {name} printed as missing", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
