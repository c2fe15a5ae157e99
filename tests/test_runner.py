import pytest

from noscal7 import runner


def test_bits_msb_first():
    assert runner.bits(6, 5) == [0, 0, 1, 1, 0]
    assert runner.bits(17, 6) == [0, 1, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        runner.bits(32, 5)
    with pytest.raises(ValueError):
        runner.bits(-1, 5)


def environment(tmp_path, **changes):
    for name in ("header.spice", "netlist.spice"):
        (tmp_path / name).write_text("* empty\n")
    values = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"),
              "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "ff", "SIGNOFF_PROCESS": "ff"}
    return values | changes


def test_corner_needs_signoff_environment(tmp_path):
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER"):
        runner.Corner({"SIGNOFF_DIR": str(tmp_path)})
    with pytest.raises(SystemExit, match="does not exist"):
        runner.Corner(environment(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "none.spice")))
    with pytest.raises(SystemExit, match="not a number"):
        runner.Corner(environment(tmp_path, SIGNOFF_VDD="0,7"))


def test_corner_step_follows_the_process(tmp_path):
    fast = runner.Corner(environment(tmp_path))
    typical = runner.Corner(environment(tmp_path, SIGNOFF_PROCESS="tt", SIGNOFF_CORNER="tt"))
    assert (fast.time_step_ps, typical.time_step_ps) == (3.0, 4.0)
    assert fast.includes().splitlines() == [f".include {tmp_path / 'header.spice'}",
                                            f".include {tmp_path / 'netlist.spice'}"]


DIVIDER = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
print v(b)
quit
.endc
.end
"""


def test_simulate_returns_the_log_and_its_time(tmp_path, capsys):
    corner = runner.Corner(environment(tmp_path))
    log = runner.simulate(corner, "divider", DIVIDER)
    assert "v(b) = 7.500000e-01" in log
    assert (tmp_path / "divider.sp").is_file() and (tmp_path / "divider.log").is_file()
    assert capsys.readouterr().out.startswith("divider_cpu_s = ")


def test_simulate_raises_on_an_aborted_or_broken_deck(tmp_path):
    corner = runner.Corner(environment(tmp_path))
    with pytest.raises(runner.SimulationFailed, match="broken"):
        runner.simulate(corner, "broken", DIVIDER.replace("r2 b 0 3k", "r2 b 0 {missing}"))
    with pytest.raises(runner.SimulationFailed, match="missing_file"):
        runner.simulate(corner, "missing_file", ".include nowhere.sp\n" + DIVIDER)


# two sources that disagree across one node have no operating point
NO_OPERATING_POINT = """* no operating point
v1 a 0 1
v2 a 0 2
r1 a 0 1k
.tran 1n 10n
.control
run
quit
.endc
.end
"""


def test_retry_option_follows_the_title_line():
    text = runner.with_retry_option("* title\n.include x\n.end\n")
    assert text.splitlines() == ["* title", runner.OPERATING_POINT_RETRY, ".include x", ".end"]


def test_a_failed_operating_point_runs_once_more_and_then_raises(tmp_path):
    corner = runner.Corner(environment(tmp_path))
    with pytest.raises(runner.SimulationFailed, match="again with"):
        runner.simulate(corner, "loop", NO_OPERATING_POINT)
    assert (tmp_path / "loop_first.log").is_file()
    assert runner.OPERATING_POINT_RETRY in (tmp_path / "loop.sp").read_text()


def test_other_failures_are_not_run_again(tmp_path):
    corner = runner.Corner(environment(tmp_path))
    with pytest.raises(runner.SimulationFailed, match="broken"):
        runner.simulate(corner, "broken", DIVIDER.replace("r2 b 0 3k", "r2 b 0 {missing}"))
    assert not (tmp_path / "broken_first.log").exists()
    assert runner.OPERATING_POINT_RETRY not in (tmp_path / "broken.sp").read_text()


def test_the_retry_result_is_returned(tmp_path, monkeypatch):
    corner = runner.Corner(environment(tmp_path))
    calls = []

    def fake(folder, path, log):
        calls.append(path.read_text())
        if len(calls) == 1:
            log.write_text("Error: Transient op failed, timestep too small\n")
            return 0, log.read_text(), ["Error"]
        log.write_text("v(b) = 7.5e-01\n")
        return 0, log.read_text(), []

    monkeypatch.setattr(runner, "_run_once", fake)
    log = runner.simulate(corner, "divider", DIVIDER)
    assert log == "v(b) = 7.5e-01\n"
    assert len(calls) == 2 and runner.OPERATING_POINT_RETRY not in calls[0] and runner.OPERATING_POINT_RETRY in calls[1]
