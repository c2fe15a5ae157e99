import types

import pytest

from noscal7 import controller, model, model_bench
from noscal7.controller import OUTPUTS

COLUMNS = ["time_s", *OUTPUTS, "status"]
T = 4e-9


def row(time_s, locked=0, lol=0):
    values = dict(band=4, pump_code=30, n_div=16, hold=0, ovr_en=0, ovr_up=1, ck_en=1, azs=0, azh=0, locked=locked,
                  lol=lol, cal_fail=0, frac_mode=0)
    return [time_s, *[values[name] for name in OUTPUTS], None]


def fake_relock(results):
    """run_relock stand-in that hands back one result for each offset, in the order plus, minus."""
    calls = []

    def run(parameters, folder, **settings):
        calls.append((parameters.vcm_offset, folder.name, settings))
        return results[len(calls) - 1]
    return run, calls


def result(relock_s, rows, write_s=6e-6):
    return {"relock_s": relock_s, "first_lock_s": 3.7e-6, "write_s": write_s,
            "record": {"columns": COLUMNS, "rows": rows}}


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


CLEAN = [row(0.0), row(4e-6, locked=1), row(6e-6), row(9.2e-6, locked=1)]


def test_offset_runs_known_answer(monkeypatch, capsys, tmp_path):
    run, calls = fake_relock([result(3.3e-6, CLEAN), result(3.2e-6, CLEAN)])
    monkeypatch.setattr(controller, "run_relock", run)
    model_bench.vcm_offset_relock(model.design_point(), tmp_path)
    printed = figures(capsys.readouterr().out)
    assert [call[0] for call in calls] == [0.05, -0.05]
    assert [call[1] for call in calls] == ["relock_vcm_plus", "relock_vcm_minus"]
    assert calls[0][2]["lock_cycles"] == calls[0][2]["tail_cycles"] == 1500
    assert printed["vcm_offset_mv"] == "50"
    assert printed["relock_vcm_plus_us"] == "3.300" and printed["relock_vcm_minus_us"] == "3.200"
    assert printed["relock_vcm_offset_us"] == "3.300"
    assert printed["unlock_vcm_offset"] == "0" and printed["lol_vcm_offset"] == "0"


def test_offset_runs_worst_in_both_orders(monkeypatch, capsys, tmp_path):
    run, _ = fake_relock([result(3.2e-6, CLEAN), result(3.4e-6, CLEAN)])
    monkeypatch.setattr(controller, "run_relock", run)
    model_bench.vcm_offset_relock(model.design_point(), tmp_path)
    assert figures(capsys.readouterr().out)["relock_vcm_offset_us"] == "3.400"


def test_offset_runs_count_drops_and_lol(monkeypatch, capsys, tmp_path):
    # locked falls 1 us into the tail with lol, besides the fall at the write
    broken = CLEAN + [row(10.2e-6, lol=1), row(10.6e-6, locked=1, lol=1)]
    run, _ = fake_relock([result(3.3e-6, CLEAN), result(3.2e-6, broken)])
    monkeypatch.setattr(controller, "run_relock", run)
    model_bench.vcm_offset_relock(model.design_point(), tmp_path)
    printed = figures(capsys.readouterr().out)
    assert printed["unlock_vcm_minus"] == "1" and printed["lol_vcm_minus"] == "1"
    assert printed["unlock_vcm_offset"] == "1" and printed["lol_vcm_offset"] == "1"


def test_offset_run_without_relock_prints_no_figure(monkeypatch, capsys, tmp_path):
    run, _ = fake_relock([result(3.3e-6, CLEAN), result(None, CLEAN[:3])])
    monkeypatch.setattr(controller, "run_relock", run)
    model_bench.vcm_offset_relock(model.design_point(), tmp_path)
    text = capsys.readouterr().out
    assert "relock_vcm_offset_us" not in figures(text)
    assert "did not relock" in text


def test_offset_run_with_a_garbled_record_fails(monkeypatch, tmp_path):
    run, _ = fake_relock([result(3.3e-6, [[0.0, 1]])])
    monkeypatch.setattr(controller, "run_relock", run)
    with pytest.raises(ValueError):
        model_bench.vcm_offset_relock(model.design_point(), tmp_path)


# Fractional mode

def corner_at(tmp_path, header="* tt\n.param vdd=0.7\n.param wire_scale=1.0\n"):
    (tmp_path / "header.spice").write_text(header)
    return types.SimpleNamespace(folder=tmp_path, header=tmp_path / "header.spice")


def test_fractional_relock_known_answer(monkeypatch, capsys, tmp_path):
    calls = []

    def run(parameters, folder, **settings):
        calls.append((folder.name, settings))
        return {"relock_s": 2.75e-6, "band": 7, "code": 8, "phases": []}
    monkeypatch.setattr(controller, "run_relock", run)
    model_bench.fractional_relock(corner_at(tmp_path), model.design_point(r1_frac=3e3), 21845)
    printed = figures(capsys.readouterr().out)
    assert calls == [("relock_frac21845", {"n_from": 12, "n_to": 14, "fraction": 21845})]
    assert printed["frac21845_relock_us"] == "2.750"
    assert printed["frac21845_relock_band"] == "7"


def test_fractional_relock_without_a_relock_prints_no_figure(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(controller, "run_relock", lambda *_, **__: {"relock_s": None, "band": 7, "code": 8})
    model_bench.fractional_relock(corner_at(tmp_path), model.design_point(r1_frac=3e3), 64)
    text = capsys.readouterr().out
    assert "frac64_relock_us" not in figures(text)
    assert "did not relock" in text


def test_fractional_relock_with_a_garbled_result_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(controller, "run_relock", lambda *_, **__: {"band": 7, "code": 8})
    with pytest.raises(KeyError):
        model_bench.fractional_relock(corner_at(tmp_path), model.design_point(r1_frac=3e3), 64)


def test_fractional_figures_run_both_fractions_and_print_their_cpu(monkeypatch, capsys, tmp_path):
    done = []
    monkeypatch.setattr(model_bench, "fractional_lock", lambda corner, p, estimate, fraction: done.append(fraction))
    monkeypatch.setattr(model_bench, "fractional_relock", lambda corner, p, fraction: done.append(-fraction))
    model_bench.fractional_figures(corner_at(tmp_path), model.design_point(r1_frac=3e3), None)
    assert done == [21845, -21845, 64, -64]
    assert "fractional_cpu_s" in figures(capsys.readouterr().out)


def test_doubled_wires_skip_the_fractional_figures(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(model_bench, "fractional_lock", lambda *_: pytest.fail("ran at doubled wires"))
    corner = corner_at(tmp_path, "* tt wire_scale=2.0\n.param wire_scale=2.0\n")
    model_bench.fractional_figures(corner, model.design_point(r1_frac=3e3), None, model_bench.wire_scale(corner))
    text = capsys.readouterr().out
    assert "fractional_cpu_s" not in text and "no fractional figures" in text


def test_wire_scale_comes_from_the_header(tmp_path):
    assert model_bench.wire_scale(corner_at(tmp_path)) == 1.0
    with pytest.raises(ValueError):
        model_bench.wire_scale(corner_at(tmp_path, "* tt\n.param vdd=0.7\n"))
    with pytest.raises(ValueError):
        model_bench.wire_scale(corner_at(tmp_path, "* tt\n.param wire_scale=two\n"))
