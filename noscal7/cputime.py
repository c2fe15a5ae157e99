"""CPU time of a sign-off run: the whole command, and each bench and corner from the run folders it leaves."""

import argparse
import pathlib
import re
import resource
import subprocess
import sys
import time

CORNERS = ("tt", "ss", "ff")

# Figures that the command benches print for their own CPU time, and the seconds in one unit of each
PRINTED = {"loop_bench_cpu_s": 1.0, "model_bench_cpu_s": 1.0, "cpu_minutes": 60.0, "logic_cpu_s": 1.0,
           "flow_bench_cpu_s": 1.0}
PRINTED_LINE = re.compile(r"^(" + "|".join(PRINTED) + r") = (\S+)\s*$", re.M)


def run(command):
    """Run a command and print its wall time and the CPU time of it and every process it waited for."""
    begun = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        status = subprocess.run(command).returncode
    except OSError as error:
        print(f"cputime: {command[0]}: {error.strerror}", file=sys.stderr)
        return 127
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    print(f"cpu_minutes_of_run = {cpu / 60:.1f}")
    print(f"wall_minutes_of_run = {(time.monotonic() - begun) / 60:.1f}")
    return status


def printed_seconds(text):
    """The bench's own CPU figure from its log, the last one printed, or None when it prints none."""
    found = PRINTED_LINE.findall(text)
    if not found:
        return None
    name, value = found[-1]
    try:
        seconds = float(value) * PRINTED[name]
    except ValueError:
        raise ValueError(f"{name} = {value} is not a number") from None
    if not seconds >= 0:
        raise ValueError(f"{name} = {value} is not a CPU time")
    return seconds


def variant_seconds(folder):
    """CPU seconds of one variant's run and how they were found.

    A command bench that prints its own CPU time gives it. Otherwise the run lasted from the command file that
    signoff writes first to the newest file in the folder, which is the CPU time of a deck bench's single ngspice
    thread where the machine runs no more jobs than it has cores.
    """
    folder = pathlib.Path(folder)
    started = sorted(folder.glob("*.cmd"))
    if not started:
        raise ValueError(f"{folder}: no command file, so no start time")
    log = folder / "command.log"
    if log.is_file():
        try:
            seconds = printed_seconds(log.read_text(errors="replace"))
        except ValueError as error:
            raise ValueError(f"{log}: {error}") from None
        if seconds is not None:
            return seconds, "printed"
    start = min(path.stat().st_mtime for path in started)
    end = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    return end - start, "file times"


def corner_of(variant):
    """The corner of a variant folder: tt, tt_temp_125 and tt_wire_scale_2.0 are all tt."""
    corner = variant.split("_", 1)[0]
    if corner not in CORNERS:
        raise ValueError(f"variant {variant}: no corner {corner}")
    return corner


def table(spec):
    """Seconds by bench and corner, the variant count and how the times were found."""
    spec = pathlib.Path(spec)
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not benches:
        raise ValueError(f"{spec}: no bench folders")
    rows = {}
    for bench in benches:
        variants = sorted(path for path in bench.iterdir() if path.is_dir())
        if not variants:
            raise ValueError(f"{bench}: no variant folders")
        row = {"seconds": dict.fromkeys(CORNERS, 0.0), "variants": len(variants), "how": set()}
        for variant in variants:
            seconds, how = variant_seconds(variant)
            row["seconds"][corner_of(variant.name)] += seconds
            row["how"].add(how)
        rows[bench.name] = row
    return rows


def fault_table(faults):
    """Seconds of each planted fault's run, from the spec folder of the run that signoff makes in its copy."""
    faults = pathlib.Path(faults)
    planted = sorted(path for path in faults.iterdir() if path.is_dir() and not path.name.startswith("clean-")) \
        if faults.is_dir() else []
    if not planted:
        raise ValueError(f"{faults}: no fault folders")
    rows = {}
    for fault in planted:
        spec = fault / "run" / "spec"
        try:
            rows[fault.name] = sum(sum(row["seconds"].values()) for row in table(spec).values())
        except ValueError as error:
            raise ValueError(f"fault {fault.name}: {error}") from None
    return rows


def markdown(rows):
    """The table in CPU minutes, with its sum."""
    lines = ["| Bench | Variants | tt | ss | ff | All | From |", "|---|---|---|---|---|---|---|"]
    total = 0.0
    for name, row in rows.items():
        seconds = row["seconds"]
        whole = sum(seconds.values())
        total += whole
        cells = [f"{seconds[corner] / 60:.1f}" if seconds[corner] else "" for corner in CORNERS]
        lines.append(f"| {name} | {row['variants']} | " + " | ".join(cells)
                     + f" | {whole / 60:.1f} | {', '.join(sorted(row['how']))} |")
    lines.append(f"| sum | | | | | {total / 60:.1f} | |")
    return "\n".join(lines), total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="action", required=True)
    timed = commands.add_parser("run", help="run a command and print its CPU and wall minutes")
    timed.add_argument("command", nargs=argparse.REMAINDER)
    tabled = commands.add_parser("table", help="CPU minutes by bench and corner from a run's spec folder")
    tabled.add_argument("spec", type=pathlib.Path)
    tabled.add_argument("--faults", type=pathlib.Path, help="also the planted faults' runs, from this folder")
    args = parser.parse_args(argv)
    if args.action == "run":
        command = args.command[1:] if args.command[:1] == ["--"] else args.command
        if not command:
            parser.error("run needs a command")
        return run(command)
    try:
        text, total = markdown(table(args.spec))
        faults = fault_table(args.faults) if args.faults else {}
    except (OSError, ValueError) as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    print(f"CPU minutes by bench and corner ({args.spec}):")
    print(text)
    print(f"cpu_minutes_of_benches = {total / 60:.1f}")
    if faults:
        print(f"CPU minutes by planted fault ({args.faults}):")
        print("| Fault | CPU minutes |\n|---|---|")
        for name, seconds in faults.items():
            print(f"| {name} | {seconds / 60:.1f} |")
        print(f"cpu_minutes_of_faults = {sum(faults.values()) / 60:.1f}")
        print(f"cpu_minutes_of_benches_and_faults = {(total + sum(faults.values())) / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
