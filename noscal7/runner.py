"""Deck runner: the corner that signoff sets up, ngspice runs in its folder, and their CPU time."""

import pathlib
import re
import resource
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Design point shared by the benches
F_REF = 250e6
BAND_BITS = 5
CODE_BITS = 6
TEST_CODE = 24

# Gain target, held by the controller with four fractional bits (k_target = 90). The design point's K of 4.886
# (code 27 at D = 60.8 and N = 14) left the model's calibrated bandwidth near 8.8 MHz over the corners and
# crossings, so K is raised to 5.625, which centres the spread on 10 MHz.
K_TARGET = 90 / 16

# Counter: both edges of f_vco/16 over 128 reference cycles
GAIN_WINDOW_CYCLES = 128

STEP_TIME_PS = 4.0
# At ff and -40 C a Newton iterate in a divider cell overflows the FinFET model at 4 ps steps (NaN, then "timestep
# too small" at vdd), with or without ck_en; 3 ps runs clean
STEP_TIME_PS_BY_PROCESS = {"ff": 3.0}

# Every stepping method met a NaN from the device model in band 16 at ff, -40 C with the default abstol and
# vntol, as the ring testbench did in band 29 at ss, -40 C. 100 pA and 10 uV are far below reltol's share of
# the ring's milliamperes and its swing.
OSCILLATOR_TOLERANCES = ".option abstol=1e-10 vntol=1e-5"

SPICE_ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|no such command|"
                          r"^Undefined parameter|Unable to open", re.I | re.M)


# Decks that hold the ring's gate-capacitance bank and the auto-zeroed bias block sometimes miss their operating
# point: Newton's direct start fails and the default ten gmin steps meet a NaN from the FinFET model. Such a deck
# runs once more with a hundred gmin steps. The same option in every deck broke others that converge now, so it is
# kept to the retry, and a deck that failed for any other reason is not run again.
OPERATING_POINT_FAILED = re.compile(r"Transient op failed|initial timepoint|operating point could not be simulated", re.I)
OPERATING_POINT_RETRY = ".option gminsteps=100"


class SimulationFailed(RuntimeError):
    pass


def bits(value, width):
    """MSB first, as the ports are ordered."""
    if not 0 <= value < 2 ** width:
        raise ValueError(f"{value} does not fit in {width} bits")
    return [(value >> bit) & 1 for bit in reversed(range(width))]


class Corner:
    """Where a bench runs: the header and netlist that signoff wrote, and the folder to work in."""

    def __init__(self, environment, bench="loop"):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not environment.get(name)]
        if missing:
            raise SystemExit(f"{bench} bench: {', '.join(missing)} not set; run it through "
                             f"'signoff sim signoff/noscal7.toml {bench} --corner tt'")
        self.header = pathlib.Path(environment["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(environment["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(environment["SIGNOFF_DIR"])
        try:
            self.vdd = float(environment["SIGNOFF_VDD"])
        except ValueError:
            raise SystemExit(f"{bench} bench: SIGNOFF_VDD is {environment['SIGNOFF_VDD']!r}, not a number") from None
        self.name = environment.get("SIGNOFF_CORNER", "unnamed")
        self.process = environment.get("SIGNOFF_PROCESS", "")
        self.time_step_ps = STEP_TIME_PS_BY_PROCESS.get(self.process, STEP_TIME_PS)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"{bench} bench: {path} does not exist")

    def includes(self):
        """The first lines of every deck: the corner's header and the blocks' netlist."""
        return f".include {self.header}\n.include {self.netlist}"


def with_retry_option(text):
    """The deck with the operating-point retry's option after its title line."""
    title, newline, rest = text.partition("\n")
    return f"{title}{newline}{OPERATING_POINT_RETRY}\n{rest}"


def _run_once(folder, path, log):
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    return done.returncode, output, [match.group(0).strip() for match in SPICE_ERRORS.finditer(output)]


def run_ngspice(folder, name, text):
    """Write and run one deck in the folder. Returns the log's text and the run's CPU seconds; a failed or aborted
    run raises, because an aborted run can still exit 0. A deck whose operating point failed runs once more with
    more gmin steps, and the first log is kept beside it as NAME_first.log."""
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text)
    begun = child_cpu_seconds()
    code, output, faults = _run_once(folder, path, log)
    if (code != 0 or faults) and OPERATING_POINT_FAILED.search(output):
        log.replace(folder / f"{name}_first.log")
        path.write_text(with_retry_option(text))
        code, output, faults = _run_once(folder, path, log)
        if code != 0 or faults:
            faults = ["operating point failed, and again with " + OPERATING_POINT_RETRY] + faults
    seconds = child_cpu_seconds() - begun
    if code != 0 or faults:
        raise SimulationFailed(f"{name}: ngspice exit {code}, {faults[:2]}; see {log}")
    return output, seconds


def simulate(corner, name, text):
    """Run one deck in the corner's folder, print its CPU time and return the log."""
    output, seconds = run_ngspice(corner.folder, name, text)
    print(f"{name}_cpu_s = {seconds:.1f}")
    return output


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cpu_seconds():
    """CPU time of this bench so far, its own and that of every finished ngspice run."""
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + child_cpu_seconds()
