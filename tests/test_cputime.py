import os

import pytest

from noscal7 import cputime


def variant(folder, start, end, log=None, deck=False):
    """A run folder whose command file was written at start and whose newest file at end (seconds)."""
    folder.mkdir(parents=True)
    command = folder / ("run.log.cmd" if deck else "command.log.cmd")
    command.write_text("cd x && run\n")
    os.utime(command, (start, start))
    output = folder / ("run.log" if deck else "command.log")
    output.write_text(log or "figure = 1\n")
    os.utime(output, (end, end))
    return folder


def test_printed_figure_wins_over_file_times(tmp_path):
    folder = variant(tmp_path / "tt", 1000, 5000, "x_cpu_s = 3\nloop_bench_cpu_s = 12\nloop_bench_cpu_s = 640\n")
    assert cputime.variant_seconds(folder) == (640.0, "printed")
    folder = variant(tmp_path / "ss", 1000, 5000, "cpu_minutes = 12.5\n")
    assert cputime.variant_seconds(folder) == (750.0, "printed")


def test_deck_runs_take_their_file_times(tmp_path):
    assert cputime.variant_seconds(variant(tmp_path / "tt", 1000, 1240, deck=True)) == (240.0, "file times")
    # a command bench that prints no CPU figure falls back to its file times too
    assert cputime.variant_seconds(variant(tmp_path / "ff", 50, 80, "failures = 0\n")) == (30.0, "file times")


def test_garbled_or_missing_inputs_fail(tmp_path):
    with pytest.raises(ValueError, match="not a number"):
        cputime.variant_seconds(variant(tmp_path / "tt", 0, 1, "model_bench_cpu_s = abc\n"))
    with pytest.raises(ValueError, match="not a CPU time"):
        cputime.variant_seconds(variant(tmp_path / "ss", 0, 1, "cpu_minutes = -2\n"))
    (tmp_path / "bare").mkdir()
    with pytest.raises(ValueError, match="no command file"):
        cputime.variant_seconds(tmp_path / "bare")
    with pytest.raises(ValueError, match="no corner"):
        cputime.corner_of("xx_temp_125")
    with pytest.raises(ValueError, match="no bench folders"):
        cputime.table(tmp_path / "absent")


def test_table_sums_variants_by_corner(tmp_path):
    spec = tmp_path / "spec"
    variant(spec / "ring" / "tt_temp_-40", 0, 100, deck=True)
    variant(spec / "ring" / "tt_temp_125", 0, 200, deck=True)
    variant(spec / "ring" / "ff_wire_scale_2.0", 0, 60, deck=True)
    variant(spec / "model" / "ss", 0, 9999, "model_bench_cpu_s = 300\n")
    rows = cputime.table(spec)
    assert rows["ring"]["seconds"] == {"tt": 300.0, "ss": 0.0, "ff": 60.0}
    assert rows["ring"]["variants"] == 3
    assert rows["model"]["seconds"]["ss"] == 300.0
    text, total = cputime.markdown(rows)
    assert total == 660.0
    assert "| ring | 3 | 5.0 |  | 1.0 | 6.0 | file times |" in text
    assert text.splitlines()[-1] == "| sum | | | | | 11.0 | |"


def test_faults_sum_their_own_runs(tmp_path, capsys):
    faults = tmp_path / "faults"
    variant(faults / "pump_fins" / "run" / "spec" / "pump" / "ss", 0, 30, deck=True)
    variant(faults / "pump_fins" / "run" / "spec" / "pump" / "tt", 0, 20, deck=True)
    variant(faults / "weight" / "run" / "spec" / "model" / "ff", 0, 9999, "model_bench_cpu_s = 240\n")
    variant(faults / "clean-spec" / "run" / "spec" / "model" / "tt", 0, 9999, "model_bench_cpu_s = 900\n")
    assert cputime.fault_table(faults) == {"pump_fins": 50.0, "weight": 240.0}

    variant(tmp_path / "spec" / "flow" / "tt", 0, 9999, "flow_cpu_s = 500\nflow_bench_cpu_s = 540\n")
    assert cputime.main(["table", str(tmp_path / "spec"), "--faults", str(faults)]) == 0
    out = capsys.readouterr().out
    assert "| flow | 1 | 9.0 |  |  | 9.0 | printed |" in out
    assert "| weight | 4.0 |" in out
    assert "cpu_minutes_of_benches_and_faults = 13.8" in out


def test_faults_without_runs_fail(tmp_path, capsys):
    with pytest.raises(ValueError, match="no fault folders"):
        cputime.fault_table(tmp_path / "absent")
    (tmp_path / "faults" / "broken").mkdir(parents=True)
    with pytest.raises(ValueError, match="fault broken: .*no bench folders"):
        cputime.fault_table(tmp_path / "faults")
    variant(tmp_path / "spec" / "flow" / "tt", 0, 10, "flow_bench_cpu_s = 5\n")
    assert cputime.main(["table", str(tmp_path / "spec"), "--faults", str(tmp_path / "faults")]) == 1
    assert "fault broken" in capsys.readouterr().err


def test_run_keeps_the_exit_status(capsys):
    assert cputime.run(["sh", "-c", "exit 3"]) == 3
    assert "cpu_minutes_of_run = " in capsys.readouterr().out
    assert cputime.run(["/nonexistent/command"]) == 127
