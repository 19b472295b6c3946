import json
import os
import subprocess

import numpy as np
import pytest

from vintre import channel

NAMES = tuple(channel.LEGS)
PULSE = dict(width=62.5e-12, edge=10e-12, start=20e-12, amplitude=1.0)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channels")
    assert channel.main([str(folder)]) == 0
    return folder


def run_ngspice(folder, deck):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def spice_runs(folder, built, name, summary):
    """Pulse into channel_NAME and channel_NAME_mod side by side, then an AC sweep of channel_NAME."""
    stop = summary["delay_s"] + 1.5e-9
    source = (f"PULSE(0 {PULSE['amplitude']} {PULSE['start']} {PULSE['edge']} {PULSE['edge']} "
              f"{PULSE['width'] - PULSE['edge']} 1)")
    deck = f"""* {name} channel pulse and AC check
.include {built / f'{name}.spice'}
Vfull src_full 0 {source} AC 1
Rsource_full src_full in_full 50
Xfull in_full out_full channel_{name}
Rload_full out_full 0 50
Vmod src_mod 0 {source}
Rsource_mod src_mod in_mod 50
Xmod in_mod out_mod channel_{name}_mod
Rload_mod out_mod 0 50
.control
tran 0.5p {stop:.6e} 0 0.5p
wrdata pulse.txt v(out_full) v(out_mod)
ac lin 81 100meg 16g
wrdata ac.txt vr(out_full) vi(out_full)
quit
.endc
.end
"""
    run_ngspice(folder, deck)
    pulse = np.loadtxt(folder / "pulse.txt")
    assert pulse[-1, 0] >= 0.999 * stop, "transient ended early"
    ac = np.loadtxt(folder / "ac.txt")
    return pulse[:, 0], pulse[:, 1], pulse[:, 3], ac[:, 0], ac[:, 1] + 1j * ac[:, 3]


@pytest.fixture(scope="module")
def spice(built, tmp_path_factory):
    runs = {}
    for name in NAMES:
        summary = json.loads((built / f"{name}.json").read_text())
        runs[name] = spice_runs(tmp_path_factory.mktemp(f"spice_{name}"), built, name, summary) + (summary,)
    return runs


# Loss

@pytest.mark.parametrize("name", NAMES)
def test_loss_at_8ghz(built, name):
    summary = json.loads((built / f"{name}.json").read_text())
    frequency, response = channel.load_s21(built / f"{name}.npz")
    target = {"short": 6.0, "long": 18.0}[name]
    assert summary["loss_db_8ghz"] == pytest.approx(target, abs=0.3)
    assert channel.loss_db(frequency, response) == pytest.approx(target, abs=0.3)


def test_same_media_serve_both_channels():
    scaled, _ = channel.media()
    assert set(scaled) == {"flex", "twinax"}
    assert scaled["flex"].loss_db_per_m() == pytest.approx(channel.FLEX_LOSS_DB_PER_M, rel=1e-6)


def test_lossless_line_is_a_pure_delay():
    medium = channel.Medium("ideal", eps_eff=2.25, r_dc=0, r_skin=0, tan_delta=0)
    frequency = np.array([0.0, 1e9, 8e9])
    response = channel.leg(medium, 2.0, frequency).s[:, 1, 0]
    assert np.abs(response) == pytest.approx(1, abs=1e-9)
    assert np.angle(response[1]) == pytest.approx(np.angle(np.exp(-2j * np.pi * 1e9 * 2.0 * 1.5 / 299_792_458.0)))


def test_series_resistance_gives_r_over_2z0():
    medium = channel.Medium("resistive", eps_eff=1.0, r_dc=5.0, r_skin=0, tan_delta=0)
    response = channel.leg(medium, 1.0, np.array([0.0, 10e9])).s[:, 1, 0]
    assert np.abs(response[0]) == pytest.approx(100 / 105)
    assert -20 * np.log10(np.abs(response[1])) == pytest.approx(20 / np.log(10) * 5.0 / 100, rel=0.01)


# Pulse response and SPICE form

def test_fft_pulse_through_a_pure_delay():
    frequency = np.linspace(0, 200e9, 20001)
    time, voltage = channel.pulse_response(frequency, np.exp(-2j * np.pi * frequency * 1e-9), **PULSE)
    assert voltage.max() == pytest.approx(0.5, abs=0.01)
    half = time[voltage > 0.25]
    assert half[0] == pytest.approx(1e-9 + 25e-12, abs=1e-12)
    assert half[-1] - half[0] == pytest.approx(62.5e-12, abs=1.5e-12)


@pytest.mark.parametrize("name", NAMES)
def test_spice_pulse_matches_fft(built, spice, name):
    time, full, _, _, _, summary = spice[name]
    frequency, response = channel.load_s21(built / f"{name}.npz")
    fft_time, fft_voltage = channel.pulse_response(frequency, response, **PULSE)

    window = (fft_time > summary["delay_s"] - 0.1e-9) & (fft_time < summary["delay_s"] + 1.4e-9)
    reference = fft_voltage[window]
    simulated = np.interp(fft_time[window], time, full)
    peak = reference.max()

    assert simulated.max() == pytest.approx(peak, rel=0.02)
    assert fft_time[window][simulated.argmax()] == pytest.approx(fft_time[window][reference.argmax()], abs=2e-12)
    assert np.sqrt(np.mean((simulated - reference) ** 2)) < 0.01 * peak


@pytest.mark.parametrize("name", NAMES)
def test_mod_channel_is_the_full_one_shifted(spice, name):
    time, full, mod, _, _, summary = spice[name]
    shift = summary["delay_s"] - summary["delay_mod_s"]
    assert shift / channel.CLOCK_PERIOD == pytest.approx(round(shift / channel.CLOCK_PERIOD), abs=1e-6)
    assert 0 < summary["delay_mod_s"] < channel.CLOCK_PERIOD

    late = time > summary["delay_s"] - 0.1e-9
    shifted = np.interp(time[late] - shift, time, mod)
    assert np.sqrt(np.mean((shifted - full[late]) ** 2)) < 0.005 * full.max()


@pytest.mark.parametrize("name", NAMES)
def test_spice_ac_matches_s21(spice, name):
    _, _, _, frequency, voltage, _ = spice[name]
    spice_db = 20 * np.log10(np.abs(2 * voltage))
    model_db = 20 * np.log10(np.abs(channel.s21(name, frequency)))
    assert np.max(np.abs(spice_db - model_db)) < 0.05


# Bad inputs

def test_unknown_channel_fails(tmp_path):
    with pytest.raises(ValueError, match="unknown channel"):
        channel.write_channel("medium", tmp_path)
    with pytest.raises(ValueError):
        channel.delay("Long")


def test_missing_npz_fails(tmp_path):
    with pytest.raises(ValueError):
        channel.load_s21(tmp_path / "long.npz")


def test_truncated_npz_fails(built, tmp_path):
    whole = (built / "short.npz").read_bytes()
    broken = tmp_path / "short.npz"
    broken.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(ValueError):
        channel.load_s21(broken)


def test_npz_without_s21_fails(tmp_path):
    path = tmp_path / "odd.npz"
    np.savez(path, frequency=np.linspace(0, 1e9, 11), s12=np.ones(11))
    with pytest.raises(ValueError, match="lacks s21"):
        channel.load_s21(path)


def test_npz_with_gain_or_nan_fails(tmp_path):
    frequency = np.linspace(0, 1e9, 11)
    for bad in (np.full(11, 1.5 + 0j), np.where(frequency > 5e8, np.nan, 0.5 + 0j)):
        path = tmp_path / "bad.npz"
        np.savez(path, frequency=frequency, s21=bad)
        with pytest.raises(ValueError):
            channel.load_s21(path)
