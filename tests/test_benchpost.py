from pathlib import Path

import numpy as np
import pytest

from noscal7 import benchpost
from noscal7.measure import lock_slope, nearest_band, read_wrdata, window_frequency

CASES = Path(__file__).parent / "cases"
STALL = CASES / "ring_stall.txt"
STALL_LEVELS = CASES / "ring_stall_levels.txt"


def ring_record(frequencies, step=2e-12, settle=0.4e-9, window=0.6e-9, swing=0.2, base=0.35, offsets=None, bands=None):
    """Synthetic ring nodes n1 and n2 and vctrl, one level a frequency (None stops the ring).

    With bands, one code a level, the five band bits follow at 0 or 2 base, the supply of the deck.
    """
    offsets = np.linspace(-0.1, 0.1, len(frequencies)) if offsets is None else offsets
    codes = [0] * len(frequencies) if bands is None else bands
    levels = []
    time, phase, amplitude, vctrl, code = [], [], [], [], []
    now, angle = 0.0, 0.3
    for offset, frequency, band in zip(offsets, frequencies, codes):
        stop = now + settle + window
        for t in np.arange(now, stop - step / 2, step):
            if frequency is not None:
                angle += 2 * np.pi * frequency * step
            time.append(t)
            phase.append(angle)
            amplitude.append(0.0 if frequency is None else swing)
            vctrl.append(base + offset)
            code.append(band)
        levels.append((offset, now + settle, stop - step))
        now = stop
    time, phase, amplitude, code = np.array(time), np.array(phase), np.array(amplitude), np.array(code)
    wave = {
        "time": time,
        "v(n1)": 0.3 + amplitude * np.sin(phase),
        "v(n2)": 0.3 + amplitude * np.sin(phase - 2 * np.pi / 3),
        "v(vctrl)": np.array(vctrl),
    }
    if bands is not None:
        for bit in range(4, -1, -1):
            wave[f"v(band{bit})"] = 2 * base * ((code >> bit) & 1)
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

def synthetic_bank(bands=32, rising=True):
    """Mid-rail frequencies stepping 2.5 % from 5.0 GHz, and a gain of 8 GHz/V at 3.5 GHz that grows with the
    frequency (rising) or falls with it."""
    midrail = 5.0 / 1.025 ** np.arange(bands)
    gain = 8.0 * (midrail / 3.5 if rising else 3.5 / midrail)
    return midrail, gain


def curve(bank, band, offset):
    midrail, gain = bank
    return midrail[band] + gain[band] * offset - 10 * offset**2


def sweep_plan(bank):
    """Runs as the deck makes them: the range levels in two groups of bands, then the inner levels at the lock
    bands, with band 0 below mid-rail and band 31 above."""
    lock = {int(np.argmin(np.abs(bank[0] - target))) for target in (3.0, 3.5, 4.0)}
    plan = [(level, list(bands)) for level in (2, 0, 4) for bands in (range(16), range(16, 32))]
    plan += [(1, sorted(lock | {0})), (3, sorted(lock | {31}))]
    return plan


def write_ring_folder(
    folder, stall=None, pushing_band=None, raised_step=0.0, raised_supply=1.01, settled=2.2e-3, rising=True, drop=None
):
    """A ring run folder. stall (band, level) stops the ring in that window, drop leaves it out of the levels file."""
    bank = synthetic_bank(rising=rising)
    levels_text = ["run band offset start stop"]
    for run, (level, bands) in enumerate(sweep_plan(bank)):
        offset = OFFSETS[level]
        frequencies = [None if stall == (band, level) else 1e9 * curve(bank, band, offset) for band in bands]
        wave, levels = ring_record(
            frequencies, step=4e-12, settle=0.1e-9, window=2e-9, offsets=[offset] * len(bands), bands=bands
        )
        write_wave(folder / f"sweep{run:02d}.txt", wave)
        levels_text += [
            f"{run} {band} {value:g} {start:.6e} {stop:.6e}"
            for band, (value, start, stop) in zip(bands, levels)
            if drop != (band, level)
        ]
    (folder / "levels.txt").write_text("\n".join(levels_text) + "\n")

    # Pushing runs: the ring drifts 0.03 % down between the windows, the supply step adds 0.05 % for 1 % at
    # once, and a run from its own operating point at 1.01 vdd runs 0.22 % faster
    midrail = bank[0]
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


@pytest.fixture(scope="module", params=[True, False], ids=["gain_rising", "gain_falling"])
def ring_folder(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring")
    write_ring_folder(folder, rising=request.param)
    return folder, synthetic_bank(rising=request.param)


def test_ring_figures(ring_folder, capsys):
    folder, bank = ring_folder
    benchpost.ring(folder)
    found = figures(capsys.readouterr().out)
    midrail, gain = bank

    assert found["midrail_high_ghz"] == pytest.approx(midrail[0], rel=3e-4)
    assert found["midrail_low_ghz"] == pytest.approx(midrail[31], rel=3e-4)
    assert found["midrail_high_offset_ghz"] == pytest.approx(curve(bank, 0, -0.075), rel=3e-4)
    assert found["midrail_low_offset_ghz"] == pytest.approx(curve(bank, 31, 0.075), rel=3e-4)
    assert found["f_high_ghz"] == pytest.approx(curve(bank, 0, 0.1), rel=3e-4)
    assert found["f_low_ghz"] == pytest.approx(curve(bank, 31, -0.1), rel=3e-4)
    overlap = [curve(bank, band + 1, 0.1) - curve(bank, band, -0.1) for band in range(31)]
    assert found["overlap_min_ghz"] == pytest.approx(min(overlap), abs=2e-3)
    assert found["band_step_max_pct"] == pytest.approx(2.5, abs=0.05)
    assert found["pushing_pct_per_pct"] == pytest.approx(0.22, abs=0.005)
    assert found["pushing_fast_pct_per_pct"] == pytest.approx(0.05, abs=0.005)
    assert found["drift_ppm"] == pytest.approx(-300, abs=10)
    assert found["band_07_ghz"] == pytest.approx(midrail[7], rel=3e-4)
    assert found["f_b07_v4_ghz"] == pytest.approx(curve(bank, 7, 0.1), rel=3e-4)
    assert "f_b07_v3_ghz" not in found
    assert found["vctrl_offset_v1"] == -0.075

    # Lock slopes at the three targets, each in the band nearest at mid-rail
    slopes, lock = [], []
    for target in (3.0, 3.5, 4.0):
        band = int(np.argmin(np.abs(midrail - target)))
        # Solve the curve for the target: gain*v - 10 v^2 = target - midrail
        offset = np.roots([-10, gain[band], midrail[band] - target])
        offset = offset[np.abs(offset) < 0.1][0]
        slopes.append(gain[band] - 20 * offset)
        lock.append(band)
        assert found[f"lock_band_{target:.1f}".replace(".", "p")] == band
        assert found[f"f_b{band:02d}_v1_ghz"] == pytest.approx(curve(bank, band, -0.075), rel=3e-4)
    assert found["kvco_lock_min"] == pytest.approx(min(slopes), rel=2e-3)
    assert found["kvco_lock_max"] == pytest.approx(max(slopes), rel=2e-3)
    assert slopes[0] != pytest.approx(slopes[2], rel=0.05)

    # Secant gain above mid-rail, over the bands that run at vcm + 75 mV
    secants = [gain[band] - 10 * 0.075 for band in (*lock, 31)]
    assert found["kvco_min"] == pytest.approx(min(secants), rel=1e-3)
    assert found["kvco_max"] == pytest.approx(max(secants), rel=1e-3)


@pytest.mark.parametrize("stall", [(17, 2), (0, 1), (31, 4)])
def test_ring_stalled_band(tmp_path, stall):
    write_ring_folder(tmp_path, stall=stall)
    with pytest.raises(ValueError, match=f"band {stall[0]}"):
        benchpost.ring(tmp_path)


@pytest.mark.parametrize("drop", [(12, 2), (0, 0), (31, 4), (0, 1), (31, 3)])
def test_ring_band_without_a_level(tmp_path, drop):
    write_ring_folder(tmp_path, drop=drop)
    with pytest.raises(ValueError, match=f"band {drop[0]} .* no level"):
        benchpost.ring(tmp_path)


@pytest.mark.parametrize("target", [3.0, 3.5, 4.0])
@pytest.mark.parametrize("level", [1, 3])
def test_ring_lock_band_without_an_inner_level(tmp_path, target, level):
    band = int(np.argmin(np.abs(synthetic_bank()[0] - target)))
    write_ring_folder(tmp_path, drop=(band, level))
    with pytest.raises(ValueError, match=f"band {band} \\(nearest {target} GHz"):
        benchpost.ring(tmp_path)


def test_ring_window_holds_another_band(tmp_path):
    write_ring_folder(tmp_path)
    path = tmp_path / "levels.txt"
    lines = path.read_text().splitlines()
    fields = lines[6].split()
    assert fields[:2] == ["0", "5"]
    lines = [line for line in lines if line.split()[:2] != ["0", "6"]]
    lines[6] = " ".join(["0", "6", *fields[2:]])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="window of band 6 holds band 5"):
        benchpost.ring(tmp_path)


def test_ring_run_on_another_level(tmp_path):
    # The top run of bands 16 to 31 claims the level below it
    write_ring_folder(tmp_path)
    path = tmp_path / "levels.txt"
    text = path.read_text().replace("\n5 16 0.1 ", "\n5 16 0.075 ")
    path.write_text(text)
    with pytest.raises(ValueError, match="vctrl"):
        benchpost.ring(tmp_path)


def test_ring_missing_sweep(tmp_path):
    write_ring_folder(tmp_path)
    (tmp_path / "sweep03.txt").unlink()
    with pytest.raises(ValueError, match="sweep03"):
        benchpost.ring(tmp_path)


def test_ring_garbled_sweep(tmp_path):
    write_ring_folder(tmp_path)
    path = tmp_path / "sweep01.txt"
    lines = path.read_text().splitlines()
    lines[300] = " ".join(lines[300].split()[:4])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="sweep01"):
        benchpost.ring(tmp_path)


def test_ring_sweep_without_bits(tmp_path):
    write_ring_folder(tmp_path)
    path = tmp_path / "sweep00.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:4]) for line in lines) + "\n")
    with pytest.raises(ValueError, match="band4"):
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


def test_ring_missing_levels(tmp_path):
    write_ring_folder(tmp_path)
    (tmp_path / "levels.txt").unlink()
    with pytest.raises(ValueError, match="levels.txt"):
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


@pytest.mark.parametrize(
    "text, message",
    [
        ("band offset start stop\n0 0 1e-9 2e-9\n", "header"),
        ("run band offset start stop\n0 0 0 2e-9\n", "fields"),
        ("run band offset start stop\n0 0 zero 1e-9 2e-9\n", "non-numeric"),
        ("run band offset start stop\n0 32 0 1e-9 2e-9\n", "band"),
        ("run band offset start stop\n0 3 0 2e-9 1e-9\n", "window"),
        ("run band offset start stop\n0 3 0.05 1e-9 2e-9\n", "none of"),
        ("run band offset start stop\n0 3 0.1 1e-9 2e-9\n1 3 0.1 1e-9 2e-9\n", "twice"),
    ],
)
def test_windows_garbled(tmp_path, text, message):
    path = tmp_path / "levels.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        benchpost.read_windows(path)


def test_windows_known(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("run band offset start stop\n0 4 -0.075 1e-9 2e-9\n0 5 -7.5e-02 3e-9 4e-9\n2 4 0.1 1e-9 2e-9\n")
    assert benchpost.read_windows(path) == {0: [(4, 1, 1e-9, 2e-9), (5, 1, 3e-9, 4e-9)], 2: [(4, 4, 1e-9, 2e-9)]}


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


def pump_folder(folder, up, down, codes=(1, 24, 27, 31, 32, 63)):
    lines = ["code i_up_ua i_dn_ua"] + [f"{code} {up(code):.6g} {down(code):.6g}" for code in codes]
    (folder / "codes.txt").write_text("\n".join(lines) + "\n")


def binary(lsb, weight32=32):
    return lambda code: lsb * ((code % 32) + weight32 * (code // 32))


def test_pump_linear(tmp_path, capsys):
    pump_folder(tmp_path, binary(1.7), binary(1.6))
    benchpost.pump(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["carry_dnl_lsb"] == pytest.approx(0, abs=1e-5)


def test_pump_half_weight(tmp_path, capsys):
    # 32 drawn as 16: full scale 47 LSB, so the carry step is -15 of 47/63
    pump_folder(tmp_path, binary(1.7, weight32=16), binary(1.6))
    benchpost.pump(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["carry_dnl_up_lsb"] == pytest.approx(-15 * 63 / 47 - 1, rel=1e-4)
    assert found["carry_dnl_dn_lsb"] == pytest.approx(0, abs=1e-5)
    assert found["carry_dnl_lsb"] == pytest.approx(15 * 63 / 47 + 1, rel=1e-4)


def test_pump_worst_side_in_both_orders(tmp_path, capsys):
    pump_folder(tmp_path, binary(1.7, weight32=33), binary(1.6, weight32=30))
    benchpost.pump(tmp_path)
    high = figures(capsys.readouterr().out)
    pump_folder(tmp_path, binary(1.7, weight32=30), binary(1.6, weight32=33))
    benchpost.pump(tmp_path)
    low = figures(capsys.readouterr().out)
    assert high["carry_dnl_lsb"] == pytest.approx(low["carry_dnl_lsb"])
    assert high["carry_dnl_lsb"] == pytest.approx(63 / 61 + 1, rel=1e-4)
    assert high["carry_dnl_up_lsb"] > 0 > high["carry_dnl_dn_lsb"]


def test_pump_swapped_codes(tmp_path, capsys):
    # 31 and 32 exchanged: the step is -1 LSB, a DNL of -2
    currents = binary(1.7)
    swapped = lambda code: currents({31: 32, 32: 31}.get(code, code))
    pump_folder(tmp_path, swapped, currents)
    benchpost.pump(tmp_path)
    assert figures(capsys.readouterr().out)["carry_dnl_up_lsb"] == pytest.approx(-2, rel=1e-4)


def test_pump_missing_code(tmp_path):
    pump_folder(tmp_path, binary(1.7), binary(1.6), codes=(1, 24, 27, 31, 63))
    with pytest.raises(ValueError, match="code 32"):
        benchpost.pump(tmp_path)


def test_pump_current_sign(tmp_path):
    pump_folder(tmp_path, binary(1.7), lambda code: -1.6 * code)
    with pytest.raises(ValueError, match="not positive"):
        benchpost.pump(tmp_path)


def test_pump_garbled(tmp_path):
    (tmp_path / "codes.txt").write_text("code i_up_ua i_dn_ua\n31 51.9 51.7\n32 53.6 nan?\n")
    with pytest.raises(ValueError, match="non-numeric"):
        benchpost.pump(tmp_path)


def test_pump_missing_table(tmp_path):
    with pytest.raises(ValueError, match="codes.txt"):
        benchpost.pump(tmp_path)
