from pathlib import Path

import numpy as np
import pytest

from noscal7 import benchpost
from noscal7.measure import lock_slope, nearest_band, read_wrdata, window_frequency

CASES = Path(__file__).parent / "cases"
STALL = CASES / "ring_stall.txt"
STALL_LEVELS = CASES / "ring_stall_levels.txt"


def ring_record(frequencies, step=2e-12, settle=0.4e-9, window=0.6e-9, swing=0.2, base=0.35, offsets=None):
    """Synthetic ring nodes n1 and n2 and vctrl, one level a frequency (None stops the ring)."""
    offsets = np.linspace(-0.1, 0.1, len(frequencies)) if offsets is None else offsets
    levels = []
    time, phase, amplitude, vctrl = [], [], [], []
    now, angle = 0.0, 0.3
    for offset, frequency in zip(offsets, frequencies):
        stop = now + settle + window
        for t in np.arange(now, stop - step / 2, step):
            if frequency is not None:
                angle += 2 * np.pi * frequency * step
            time.append(t)
            phase.append(angle)
            amplitude.append(0.0 if frequency is None else swing)
            vctrl.append(base + offset)
        levels.append((offset, now + settle, stop - step))
        now = stop
    time, phase, amplitude = np.array(time), np.array(phase), np.array(amplitude)
    wave = {
        "time": time,
        "v(n1)": 0.3 + amplitude * np.sin(phase),
        "v(n2)": 0.3 + amplitude * np.sin(phase - 2 * np.pi / 3),
        "v(vctrl)": np.array(vctrl),
    }
    return wave, levels


def write_wave(path, wave):
    names = list(wave)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(wave[name] for name in names)):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


# window_frequency

def test_window_frequency_known():
    wave, levels = ring_record([3.1e9, 4.3e9, 1.7e9], window=0.9e-9)
    difference = wave["v(n1)"] - wave["v(n2)"]
    found = [window_frequency(wave["time"], difference, start, stop) for _, start, stop in levels]
    assert found == pytest.approx([3.1e9, 4.3e9, 1.7e9], rel=2e-4)


def test_window_frequency_uneven_halves():
    # A pair of nodes whose difference spends 40 % of the period above zero
    time = np.arange(0, 3e-9, 1e-12)
    phase = 2 * np.pi * 3.3e9 * time
    value = np.sin(phase) + 0.3
    assert window_frequency(time, value, 0.5e-9, 2.9e-9) == pytest.approx(3.3e9, rel=2e-4)


def test_stalled_level_case():
    wave = read_wrdata(STALL)
    levels = benchpost.read_levels(STALL_LEVELS)[0]
    difference = wave["v(n1)"] - wave["v(n2)"]
    (_, start0, stop0), (_, start1, stop1), (_, start2, stop2) = levels
    assert window_frequency(wave["time"], difference, start0, stop0) == pytest.approx(3.0e9, rel=2e-4)
    assert window_frequency(wave["time"], difference, start2, stop2) == pytest.approx(4.0e9, rel=2e-4)

    # The level after the stall still oscillates, so an unbounded search would find edges there.
    with pytest.raises(ValueError, match="crossings"):
        window_frequency(wave["time"], difference, start1, stop1)
    with pytest.raises(ValueError, match="crossings"):
        benchpost.level_frequencies(wave, levels, "v(vctrl)", "stall case")


def test_ring_stops_inside_window():
    wave, levels = ring_record([3.5e9, None], window=1.2e-9)
    difference = wave["v(n1)"] - wave["v(n2)"]
    with pytest.raises(ValueError, match="without a crossing"):
        window_frequency(wave["time"], difference, levels[0][1], levels[1][2] - 0.01e-9)


def test_stalled_ring_with_ripple():
    # A stopped ring sitting at its balance point, with numerical ripple of 2 mV
    time = np.arange(0, 2e-9, 2e-12)
    value = 0.002 * np.sin(2 * np.pi * 5e9 * time)
    with pytest.raises(ValueError, match="swing"):
        window_frequency(time, value, 0.5e-9, 1.5e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 1e-9), (1e-9, 5e-9), (1.2e-9, 1.1e-9)])
def test_window_outside_record(start, stop):
    wave, _ = ring_record([3.0e9, 3.0e9])
    with pytest.raises(ValueError):
        window_frequency(wave["time"], wave["v(n1)"] - wave["v(n2)"], start, stop)


def test_window_wrong_level():
    wave, levels = ring_record([3.0e9, 3.5e9, 4.0e9])
    swapped = [levels[0], levels[2], levels[1]]
    swapped = [(value, start, stop) for (value, _, _), (_, start, stop) in zip(levels, swapped)]
    with pytest.raises(ValueError, match="meant for"):
        benchpost.level_frequencies(wave, swapped, "v(vctrl)", "swapped")


# nearest_band and lock_slope

def test_nearest_band():
    midrail = np.array([4.6, 4.2, 3.9, 3.6, 3.3, 3.05, 2.8])
    assert nearest_band(midrail, 3.5) == 3
    assert nearest_band(midrail[::-1], 3.5) == 3
    assert nearest_band(midrail, 3.0) == 5
    assert nearest_band(midrail, 9.0) == 0
    with pytest.raises(ValueError):
        nearest_band([], 3.5)


OFFSETS = np.array([-0.1, -0.075, 0.0, 0.075, 0.1])


@pytest.mark.parametrize("gain, curvature, target", [(8.0, -20.0, 3.55), (12.0, 15.0, 3.2), (6.0, 0.0, 3.43)])
def test_lock_slope_parabola(gain, curvature, target):
    frequencies = 3.4 + gain * OFFSETS + curvature * OFFSETS**2
    offset, slope = lock_slope(OFFSETS, frequencies, target)
    assert 3.4 + gain * offset + curvature * offset**2 == pytest.approx(target, abs=1e-9)
    assert slope == pytest.approx(gain + 2 * curvature * offset, rel=1e-9)


def test_lock_slope_outside_band():
    frequencies = 3.4 + 8.0 * OFFSETS
    with pytest.raises(ValueError, match="does not rise through"):
        lock_slope(OFFSETS, frequencies, 4.4)
    with pytest.raises(ValueError, match="does not rise through"):
        lock_slope(OFFSETS, frequencies[::-1], 3.4)
    with pytest.raises(ValueError):
        lock_slope(OFFSETS[::-1], frequencies, 3.4)


# whole ring run folder

def synthetic_bank(bands=32):
    """Mid-rail frequencies stepping 4 % from 5.0 GHz, gain 8 GHz/V times f/3.5 GHz, mild curvature."""
    midrail = 5.0 / 1.04 ** np.arange(bands)
    gain = 8.0 * midrail / 3.5
    return midrail, gain


def write_ring_folder(folder, stall=None, pushing_band=None, raised_step=0.0, raised_supply=1.01, settled=2.2e-3):
    midrail, gain = synthetic_bank()
    levels_text = ["band offset start stop"]
    for band in range(32):
        frequencies = [
            None if stall == (band, level) else 1e9 * (midrail[band] + gain[band] * offset - 10 * offset**2)
            for level, offset in enumerate(OFFSETS)
        ]
        wave, levels = ring_record(frequencies, step=4e-12, settle=0.1e-9, window=1.5e-9, offsets=OFFSETS)
        write_wave(folder / f"band{band:02d}.txt", wave)
        levels_text += [f"{band} {value:g} {start:.6e} {stop:.6e}" for value, start, stop in levels]
    (folder / "levels.txt").write_text("\n".join(levels_text) + "\n")

    # Pushing runs: the ring drifts 0.03 % down between the windows, the supply step adds 0.05 % for 1 % at
    # once, and a run from its own operating point at 1.01 vdd runs 0.22 % faster
    band = int(np.argmin(np.abs(midrail - 3.5))) if pushing_band is None else pushing_band
    start = 1e9 * midrail[band]
    drifted = start * (1 - 3e-4)
    runs = [
        ("pushing.txt", start, drifted * 1.0005, 1.0, 0.007),
        ("pushing_high.txt", start * (1 + settled), drifted * (1 + settled), raised_supply, raised_step),
    ]
    for name, first, second, supply, step in runs:
        wave, levels = ring_record([first, second], step=4e-12, settle=0.1e-9, window=1.5e-9, offsets=[0, 0])
        wave["v(vdd)"] = np.where(wave["time"] < levels[1][1] - 0.05e-9, 0.7 * supply, 0.7 * supply + step)
        del wave["v(vctrl)"]
        write_wave(folder / name, wave)
    (folder / "pushing_levels.txt").write_text(
        "band step start stop\n" + "".join(f"{band} {value} {start:.6e} {stop:.6e}\n" for value, (_, start, stop) in zip([0, 0.01], levels))
    )


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


@pytest.fixture(scope="module")
def ring_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring")
    write_ring_folder(folder)
    return folder


def test_ring_figures(ring_folder, capsys):
    benchpost.ring(ring_folder)
    found = figures(capsys.readouterr().out)
    midrail, gain = synthetic_bank()

    def curve(band, offset):
        return midrail[band] + gain[band] * offset - 10 * offset**2

    assert found["midrail_high_ghz"] == pytest.approx(midrail[0], rel=3e-4)
    assert found["midrail_low_ghz"] == pytest.approx(midrail[31], rel=3e-4)
    assert found["midrail_high_offset_ghz"] == pytest.approx(curve(0, -0.075), rel=3e-4)
    assert found["midrail_low_offset_ghz"] == pytest.approx(curve(31, 0.075), rel=3e-4)
    assert found["f_high_ghz"] == pytest.approx(curve(0, 0.1), rel=3e-4)
    assert found["f_low_ghz"] == pytest.approx(curve(31, -0.1), rel=3e-4)
    overlap = [curve(band + 1, 0.1) - curve(band, -0.1) for band in range(31)]
    assert found["overlap_min_ghz"] == pytest.approx(min(overlap), abs=2e-3)
    assert found["band_step_max_pct"] == pytest.approx(4.0, abs=0.05)
    assert found["kvco_min"] == pytest.approx(gain[31] - 10 * 0.075, rel=1e-3)
    assert found["kvco_max"] == pytest.approx(gain[0] - 10 * 0.075, rel=1e-3)
    assert found["pushing_pct_per_pct"] == pytest.approx(0.22, abs=0.005)
    assert found["pushing_fast_pct_per_pct"] == pytest.approx(0.05, abs=0.005)
    assert found["drift_ppm"] == pytest.approx(-300, abs=10)
    assert found["band_07_ghz"] == pytest.approx(midrail[7], rel=3e-4)
    assert found["f_b07_v4_ghz"] == pytest.approx(curve(7, 0.1), rel=3e-4)
    assert found["vctrl_offset_v1"] == -0.075

    # Lock slopes at the three targets, each in the band nearest at mid-rail
    slopes = []
    for target in (3.0, 3.5, 4.0):
        band = int(np.argmin(np.abs(midrail - target)))
        # Solve the curve for the target: gain*v - 10 v^2 = target - midrail
        offset = np.roots([-10, gain[band], midrail[band] - target])
        offset = offset[np.abs(offset) < 0.1][0]
        slopes.append(gain[band] - 20 * offset)
        assert found[f"lock_band_{target:.1f}".replace(".", "p")] == band
    assert found["kvco_lock_min"] == pytest.approx(min(slopes), rel=2e-3)
    assert found["kvco_lock_max"] == pytest.approx(max(slopes), rel=2e-3)


def test_ring_stalled_band(tmp_path):
    write_ring_folder(tmp_path, stall=(17, 2))
    with pytest.raises(ValueError, match="band 17"):
        benchpost.ring(tmp_path)


def test_ring_pushing_in_wrong_band(tmp_path):
    write_ring_folder(tmp_path, pushing_band=3)
    with pytest.raises(ValueError, match="nearest"):
        benchpost.ring(tmp_path)


def test_ring_pushing_raised_run_stepped(tmp_path):
    write_ring_folder(tmp_path, raised_step=0.007)
    with pytest.raises(ValueError, match="raised supply"):
        benchpost.ring(tmp_path)


def test_ring_pushing_settled_slower(tmp_path, capsys):
    write_ring_folder(tmp_path, settled=-1.3e-3)
    benchpost.ring(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["pushing_pct_per_pct"] == pytest.approx(-0.13, abs=0.005)
    assert found["pushing_fast_pct_per_pct"] == pytest.approx(0.05, abs=0.005)


def test_ring_pushing_without_raised_run(tmp_path):
    write_ring_folder(tmp_path)
    (tmp_path / "pushing_high.txt").unlink()
    with pytest.raises((ValueError, FileNotFoundError)):
        benchpost.ring(tmp_path)


def test_ring_pushing_raised_run_garbled(tmp_path):
    write_ring_folder(tmp_path)
    path = tmp_path / "pushing_high.txt"
    lines = path.read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        benchpost.ring(tmp_path)


@pytest.mark.parametrize("supply", [1.0, 1.02, 0.99])
def test_ring_pushing_raised_run_at_wrong_supply(tmp_path, supply):
    write_ring_folder(tmp_path, raised_supply=supply)
    with pytest.raises(ValueError, match="not a step"):
        benchpost.ring(tmp_path)


def test_ring_missing_band(tmp_path):
    write_ring_folder(tmp_path)
    (tmp_path / "band30.txt").unlink()
    with pytest.raises((ValueError, FileNotFoundError)):
        benchpost.ring(tmp_path)


def test_main_fails_on_stall(tmp_path):
    write_ring_folder(tmp_path, stall=(0, 0))
    with pytest.raises(SystemExit) as failure:
        benchpost.main(["ring", str(tmp_path)])
    assert "band 0" in str(failure.value.code)


def test_levels_garbled(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("band offset start stop\n0 0.1 2e-9\n")
    with pytest.raises(ValueError, match="fields"):
        benchpost.read_levels(path)
    path.write_text("0 0.1 1e-9 2e-9\n")
    with pytest.raises(ValueError, match="header"):
        benchpost.read_levels(path)
    path.write_text("band offset start stop\n0 0.1 3e-9 2e-9\n")
    with pytest.raises(ValueError, match="window"):
        benchpost.read_levels(path)
    with pytest.raises(ValueError):
        benchpost.read_levels(tmp_path / "absent.txt")


# buffer duty

def buffer_folder(folder, duty, frequency=4.0e9, swap=False):
    # High while the cosine of the phase is above cos(pi*duty), with edges of about 10 ps
    time = np.arange(0, 7e-9, 1e-12)
    shape = np.tanh((np.cos(2 * np.pi * frequency * time) - np.cos(np.pi * duty)) / 0.05)
    wave = {
        "time": time,
        "v(ck_out)": 0.35 - 0.35 * shape if swap else 0.35 + 0.35 * shape,
        "v(half)": np.full(time.size, 0.35),
        "v(vdd_buf)": np.full(time.size, 0.7),
        "i(vbuf)": np.full(time.size, -1e-3),
    }
    write_wave(folder / "buffer.txt", wave)


@pytest.mark.parametrize("duty", [0.47, 0.52])
def test_buffer_duty(tmp_path, capsys, duty):
    buffer_folder(tmp_path, duty)
    benchpost.buffer(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["duty_pct"] == pytest.approx(100 * duty, abs=0.05)
    assert found["f_ghz"] == pytest.approx(4.0, rel=1e-4)
    assert found["power_mw"] == pytest.approx(0.7, rel=1e-6)


def test_buffer_inverted(tmp_path, capsys):
    buffer_folder(tmp_path, 0.47, swap=True)
    benchpost.buffer(tmp_path)
    assert figures(capsys.readouterr().out)["duty_pct"] == pytest.approx(53.0, abs=0.05)


def test_buffer_stopped(tmp_path):
    buffer_folder(tmp_path, 0.5, frequency=1.0e9)
    with pytest.raises(ValueError, match="rising edges"):
        benchpost.buffer(tmp_path)
