import pathlib
import shutil

import pytest

from noscal7 import measure, noisepost

CASE = pathlib.Path(__file__).parent / "cases" / "ldo_noise"


def test_largest_first_over_gain():
    pairs = measure.read_raw(CASE / "contributors_1mhz.txt")
    found = noisepost.contributors(pairs, 0.5)
    assert [name for name, _ in found] == ["r.xldo2.rtail", "n.xbias2.nin_ref", "n.xldo2.nin_ctrl", "r.xldo2.rgain"]
    assert [value for _, value in found] == pytest.approx([12e-9, 6e-9, 4e-9, 2e-9])


def test_file_order_does_not_matter():
    forward = noisepost.contributors(measure.read_raw(CASE / "contributors_1mhz.txt"), 0.5)
    backward = noisepost.contributors(measure.read_raw(CASE / "contributors_3mhz.txt"), 0.5)
    assert forward == backward


def test_generators_are_not_devices():
    # nin_ctrl's drain generator (9 nV) is larger than any device total
    found = dict(noisepost.contributors(measure.read_raw(CASE / "contributors_1mhz.txt"), 1.0))
    assert "n.xldo2.nin_ctrl_id" not in found
    assert found["n.xldo2.nin_ctrl"] == pytest.approx(2e-9)


def run_folder(folder):
    """The cases laid out as the ldo bench leaves its run folder, which names the rawfiles .raw."""
    shutil.copytree(CASE, folder)
    for case in folder.glob("contributors_*.txt"):
        case.rename(case.with_suffix(".raw"))
    return folder


def test_report(tmp_path):
    lines = noisepost.report(run_folder(tmp_path / "run"))
    assert lines[0] == ("largest noise at 1 MHz: r.xldo2.rtail 12.00, n.xbias2.nin_ref 6.00, n.xldo2.nin_ctrl 4.00 "
                        "nV/rtHz referred to vctrl")
    assert lines[2].startswith("largest noise at 10 MHz: n.xldo2.nload_o 10.00, r.xldo2.rgain 9.00, "
                               "n.xldo2.nin_ctrl 8.00")


def test_missing_device_fails():
    pairs = [pair for pair in measure.read_raw(CASE / "contributors_1mhz.txt") if pair[0] != "onoise_r.xldo2.rgain"]
    with pytest.raises(ValueError, match="add up"):
        noisepost.contributors(pairs, 0.5)


def test_bad_gain_or_totals_fail():
    pairs = measure.read_raw(CASE / "contributors_1mhz.txt")
    with pytest.raises(ValueError, match="not positive"):
        noisepost.contributors(pairs, 0.0)
    with pytest.raises(ValueError, match="entries of onoise_spectrum"):
        noisepost.contributors([pair for pair in pairs if pair[0] != "onoise_spectrum"], 0.5)
    with pytest.raises(ValueError, match="no device"):
        noisepost.contributors([("onoise_spectrum", 1e-9)], 0.5)


def test_garbled_raw_fails(tmp_path):
    text = (CASE / "contributors_1mhz.txt").read_text()
    cases = {
        "missing": None,
        "number": text.replace("6.000000000000000e-09", "6.0e-0x", 1),
        "short": text.rsplit("\t", 1)[0],
        "points": text.replace("No. Points: 1", "No. Points: 2"),
        "complex": text.replace("Flags: real", "Flags: complex"),
        "empty": "",
    }
    for name, content in cases.items():
        path = tmp_path / f"{name}.raw"
        if content is not None:
            path.write_text(content)
        with pytest.raises(ValueError):
            measure.read_raw(path)


def test_gain_line(tmp_path):
    assert noisepost.read_gain(CASE / "run.log") == 0.5
    for name, content in {"none": "ldo_bw_mhz = 3\n", "twice": "ldo_gain = 0.5\nldo_gain = 0.6\n",
                          "word": "ldo_gain = nan0\n"}.items():
        path = tmp_path / name
        path.write_text(content)
        with pytest.raises(ValueError):
            noisepost.read_gain(path)
    with pytest.raises(ValueError):
        noisepost.read_gain(tmp_path / "absent.log")


def test_main_fails_on_missing_frequency(tmp_path):
    run_folder(tmp_path / "run")
    (tmp_path / "run" / "contributors_10mhz.raw").unlink()
    with pytest.raises(SystemExit) as stop:
        noisepost.main([str(tmp_path / "run")])
    assert "contributors_10mhz.raw" in str(stop.value.code)
