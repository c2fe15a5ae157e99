import pytest

from noscal7 import crossings

CONFIG = crossings.pathlib.Path(__file__).parent / "cases" / "crossings_config.toml"
COMMAND = "signoff sim signoff/noscal7.toml buffer --corner ss --at temp=-40 --at vdd=0.665 -j 1 --out x"


HEADER = "* run at ss\n.include 7nm_SS.pm\n.temp {temp}\n.param vdd=0.665\n.param wire_scale={wire}\n"


def lay_run(folder, log, status=0, command=COMMAND, out="Not a sign-off. Schematic of buffer; runs in x/spec",
            temp=-40.0, wire=1.0, variant="ss_temp_-40.0_vdd_0.665"):
    stem = folder / "slow_cold" / "buffer"
    run_folder = stem / "spec" / "buffer" / variant
    run_folder.mkdir(parents=True)
    (run_folder / "run.sp").write_text(HEADER.format(temp=temp, wire=wire))
    stem.with_suffix(".command").write_text(command + "\n")
    stem.with_suffix(".status").write_text(f"{status}\n")
    stem.with_suffix(".time").write_text("12.5 0.5\n")
    stem.with_suffix(".out").write_text(out + "\n")
    if log is not None:
        (run_folder / "run.log").write_text("Circuit: * buffer testbench\n" + log)


def results(folder, pending=frozenset()):
    corners, rows = crossings.read_config(CONFIG)
    [(run, verdicts)] = crossings.evaluate(folder, ["slow_cold"], ["buffer"], corners, rows, pending)
    return run, {verdict.row.name: verdict for verdict in verdicts}


def test_pass_and_rows_that_apply(tmp_path):
    lay_run(tmp_path, "duty_pct = 5.02e+01\nf_ghz = 3.5\npower_mw = 2.5\n")
    run, verdicts = results(tmp_path)
    assert list(verdicts) == ["duty"]
    assert verdicts["duty"].result == "pass" and verdicts["duty"].value == 50.2
    assert run.cpu_s == 13.0
    assert crossings.outcome(run, list(verdicts.values())) == "pass"


@pytest.mark.parametrize("duty", [46.9, 53.1])
def test_miss_on_either_side(tmp_path, duty):
    lay_run(tmp_path, f"duty_pct = {duty}\n", status=1, out="row duty, missed on the schematic")
    run, verdicts = results(tmp_path)
    assert verdicts["duty"].result == "miss" and verdicts["duty"].value == duty
    assert crossings.outcome(run, list(verdicts.values())) == "miss"


@pytest.mark.parametrize("values, expected", [((50.0, 53.5), 53.5), ((53.5, 50.0), 53.5), ((46.5, 52.9), 46.5),
                                              ((52.9, 46.5), 46.5)])
def test_worst_of_several_values(tmp_path, values, expected):
    lay_run(tmp_path, "".join(f"duty_pct = {value}\n" for value in values))
    _, verdicts = results(tmp_path)
    assert verdicts["duty"].result == "miss" and verdicts["duty"].value == expected


def test_row_at_one_temperature_applies_there_only(tmp_path):
    lay_run(tmp_path, "duty_pct = 50\nnoise_nv = 3.2\n", command="signoff sim c buffer --corner ss --out x",
            temp=125.0)
    _, verdicts = results(tmp_path)
    assert verdicts["noise_hot"].result == "miss" and verdicts["duty"].result == "pass"
    assert "duty_wire2x" not in verdicts and "power_typical" not in verdicts


def test_missing_run_fails(tmp_path):
    run, verdicts = results(tmp_path)
    assert run.problems == ["not run"]
    assert crossings.outcome(run, list(verdicts.values())) == "failed"


@pytest.mark.parametrize("log", [None, "", "duty_pct = 5o.2\n", "note: ngspice stopped\n",
                                 "Error: no such vector v(n9)\nduty_pct = 50\n"])
def test_crash_or_garbled_log_fails(tmp_path, log):
    lay_run(tmp_path, log, status=1, out="SIGNOFF FAIL")
    run, verdicts = results(tmp_path)
    assert crossings.outcome(run, list(verdicts.values())) == "failed"
    assert verdicts["duty"].result == "failed"


def test_figure_not_a_number_fails(tmp_path):
    lay_run(tmp_path, "duty_pct = nan\nf_ghz = 3.5\n")
    run, verdicts = results(tmp_path)
    assert verdicts["duty"].result == "failed"
    assert crossings.outcome(run, list(verdicts.values())) == "miss"


def test_exit_without_a_judged_row_fails(tmp_path):
    lay_run(tmp_path, "duty_pct = 50\n", status=1, out="ngspice ended early")
    run, _ = results(tmp_path)
    assert crossings.outcome(run, []) == "failed"
    assert "ngspice ended early" in run.problems[0]


def test_interrupted_run_fails(tmp_path):
    lay_run(tmp_path, "duty_pct = 50\n")
    (tmp_path / "slow_cold" / "buffer.status").unlink()
    run, verdicts = results(tmp_path)
    assert crossings.outcome(run, list(verdicts.values())) == "failed"


def test_document_keeps_prose(tmp_path):
    lay_run(tmp_path, "duty_pct = 53.1\n")
    document = tmp_path / "crossings.md"
    document.write_text("# Crossings\n\nWhat we found.\n\n" + crossings.MARKER + "\nold table\n")
    run, verdicts = results(tmp_path)
    crossings.write(document, crossings.render([(run, list(verdicts.values()))]))
    text = document.read_text()
    assert text.startswith("# Crossings\n\nWhat we found.") and "old table" not in text
    assert "| buffer | miss (duty) |" in text and "| duty | 47 to 53 | 53.1 % | miss |" in text


def test_pending_row_still_misses(tmp_path):
    lay_run(tmp_path, "duty_pct = 53.1\n")
    pending = tmp_path / "pending"
    pending.write_text("# open rows\nnoscal7:spec:duty   53.1 % at ss\ncrossing_runs   not run yet\n")
    run, verdicts = results(tmp_path, crossings.read_pending(pending))
    assert verdicts["duty"].result == "miss" and verdicts["duty"].note == "listed in signoff/pending"
    assert crossings.outcome(run, list(verdicts.values())) == "miss"


def test_each_variant_judged_on_its_own(tmp_path):
    lay_run(tmp_path, "duty_pct = 50\n")
    (tmp_path / "slow_cold" / "buffer" / "spec" / "buffer" / "wide").mkdir()
    wide = tmp_path / "slow_cold" / "buffer" / "spec" / "buffer" / "wide"
    (wide / "run.sp").write_text(HEADER.format(temp=-40.0, wire=2.0))
    (wide / "run.log").write_text("duty_pct = 53.4\n")
    corners, rows = crossings.read_config(CONFIG)
    [(run, verdicts)] = crossings.evaluate(tmp_path, ["slow_cold"], ["buffer"], corners, rows)
    found = {(verdict.row.name, verdict.label): (verdict.result, verdict.value) for verdict in verdicts}
    assert found == {("duty", ""): ("pass", 50.0), ("duty", "wire_scale = 2"): ("miss", 53.4),
                     ("duty_wire2x", "wire_scale = 2"): ("miss", 53.4)}


def test_run_folder_without_header_fails(tmp_path):
    lay_run(tmp_path, "duty_pct = 50\n")
    (tmp_path / "slow_cold" / "buffer" / "spec" / "buffer" / "ss_temp_-40.0_vdd_0.665" / "run.sp").write_text("* x\n")
    run, verdicts = results(tmp_path)
    assert crossings.outcome(run, list(verdicts.values())) == "failed"


def test_header_rewritten_for_a_rerun():
    deck = ("* run at ss, 0.665 V, -40 C\n.include /kit/7nm_SS.pm\n.temp -40.0\n.param vdd=0.665\n"
            ".param res_scale=1.2\n.param cap_scale=1.2\nXring a b ring\n.param vdd=0.665\n.param cap_scale=1.2\n")
    text = crossings.rewrite_header(deck, "ff", {"temp": 125.0, "vdd": 0.735, "res_scale": 0.8, "cap_scale": 0.8})
    assert text.splitlines()[1:6] == [".include /kit/7nm_FF.pm", ".temp 125", ".param vdd=0.735",
                                      ".param res_scale=0.8", ".param cap_scale=0.8"]
    assert text.count(".param cap_scale=0.8") == 2 and "1.2" not in text and "Xring a b ring" in text
    with pytest.raises(crossings.CrossingError, match="wire_scale"):
        crossings.rewrite_header(deck, "ff", {"wire_scale": 2.0})


def test_error_in_a_log_fails_despite_exit_zero(tmp_path):
    lay_run(tmp_path, "Error: no such vector v(n9)\nduty_pct = 50\n")
    run, verdicts = results(tmp_path)
    assert crossings.outcome(run, list(verdicts.values())) == "failed"
    assert "no such vector" in run.problems[0]


def test_missing_reference_run_is_not_a_crossing_failure():
    missing = crossings.Run("typical", "ring", problems=["not run"])
    assert crossings.summary_word(missing, []) == "not run"
    missing.crossing = "slow_cold"
    assert crossings.summary_word(missing, []) == "failed, not run"
