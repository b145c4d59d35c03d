"""Noise estimate"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import noise  # noqa: E402


def write_spectrum(path, frequency, density):
    path.write_text("".join(f" {f:.9e} {d:.9e}\n" for f, d in zip(frequency, density)))


def test_white_current_integrates_to_t_over_2c2():
    window, capacitance, density = 10e-6, 3.3e-12, 1e-13
    frequency = np.linspace(1.0, 1e8, 400_001)
    variance = noise.integrated_variance(frequency, np.full_like(frequency, density), window, capacitance)
    expected = density ** 2 * window / (2 * capacitance ** 2)
    assert variance == pytest.approx(expected, rel=0.01)


def test_response_falls_to_zero_at_the_window_frequency():
    window, capacitance = 10e-6, 3.3e-12
    response = noise.integrator_response(np.array([1.0, 1 / window]), window, capacitance)
    assert response[0] == pytest.approx((window / capacitance) ** 2, rel=1e-6)
    assert response[1] < 1e-20 * response[0]


def test_ktc_of_one_picofarad_at_300_kelvin():
    assert math.sqrt(noise.ktc_variance(1e-12, 300.0)) == pytest.approx(64.36e-6, rel=1e-3)


def test_held_error_returns_one_fifth():
    volts = noise.held_error_voltage(1e-8, 1e-5, 5.0, 10e-6, 3.3e-12)
    assert volts == pytest.approx(0.606e-3, rel=1e-3)
    assert noise.held_error_voltage(1e-8, 1e-5, 1.0, 10e-6, 3.3e-12) == pytest.approx(5 * volts)


def make_run(folder, temperature="27"):
    frequency = np.logspace(1, 9, 801)
    write_spectrum(folder / "integrate.txt", frequency, np.full_like(frequency, 1e-14))
    write_spectrum(folder / "memorise.txt", frequency, np.zeros_like(frequency))
    write_spectrum(folder / "follower.txt", frequency, np.zeros_like(frequency))
    (folder / "run.log").write_text(
        "window_s = 1.000000e-05\ncint_f = 3.300000e-12\nchold_f = 3.000000e-13\ncmem_f = 1.000000e-12\n"
        f"memory_gm = 1.000000e-05\nhold_delay_s = 6.5e-06\nfollower_out_low = 2.0\nfollower_out_high = 2.1\ntemp_c = {temperature}\n")


def test_estimate_adds_the_terms_in_quadrature(tmp_path):
    make_run(tmp_path)
    terms = noise.estimate(tmp_path)
    kelvin = 300.15
    memory = math.sqrt(noise.ktc_variance(1e-12, kelvin)) * 1e-5 / 5 * 10e-6 / 3.3e-12
    reset = math.sqrt(noise.ktc_variance(3.3e-12, kelvin) + noise.ktc_variance(0.3e-12, kelvin))
    assert terms["sampled"] == pytest.approx(memory, rel=1e-6)
    assert terms["reset_sample_ktc"] == pytest.approx(reset, rel=1e-6)
    total = math.sqrt(sum(terms[name] ** 2 for name in ("integrated", "sampled", "reset_sample_ktc", "follower")))
    assert terms["output"] == pytest.approx(total)
    assert terms["output"] > terms["sampled"] > terms["integrated"] > 0


def test_hotter_run_is_noisier(tmp_path):
    cold, hot = tmp_path / "cold", tmp_path / "hot"
    cold.mkdir()
    hot.mkdir()
    make_run(cold, "0")
    make_run(hot, "70")
    assert noise.estimate(hot)["reset_sample_ktc"] > noise.estimate(cold)["reset_sample_ktc"]
    assert noise.estimate(cold)["reset_sample_ktc"] < noise.estimate(hot)["reset_sample_ktc"]


def test_missing_spectrum_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "memorise.txt").unlink()
    with pytest.raises(noise.NoiseInputError, match="no such spectrum"):
        noise.estimate(tmp_path)
    assert noise.main([str(tmp_path)]) == 2


def test_garbled_spectrum_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "integrate.txt").write_text("1.0 2e-14\nfrequency density\n" * 20)
    with pytest.raises(noise.NoiseInputError, match="not a row of numbers"):
        noise.estimate(tmp_path)


def test_nan_and_negative_spectra_fail(tmp_path):
    frequency = np.logspace(1, 6, 50)
    density = np.full_like(frequency, 1e-14)
    density[7] = np.nan
    write_spectrum(tmp_path / "nan.txt", frequency, density)
    with pytest.raises(noise.NoiseInputError, match="nan"):
        noise.read_spectrum(tmp_path / "nan.txt")
    density[7] = -1e-14
    write_spectrum(tmp_path / "negative.txt", frequency, density)
    with pytest.raises(noise.NoiseInputError, match="negative"):
        noise.read_spectrum(tmp_path / "negative.txt")


def test_missing_log_value_fails(tmp_path):
    make_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("memory_gm", "memory_gx"))
    with pytest.raises(noise.NoiseInputError, match="memory_gm"):
        noise.estimate(tmp_path)


def test_follower_gain_out_of_range_fails(tmp_path):
    make_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("follower_out_high = 2.1", "follower_out_high = 1.9"))
    with pytest.raises(noise.NoiseInputError, match="follower gain"):
        noise.estimate(tmp_path)


def test_highpass_passes_fast_noise_and_blocks_slow():
    delay = 6.5e-6
    corner = 1 / (2 * math.pi * delay)
    weights = noise.correlated_highpass(np.array([corner / 100, corner, corner * 100]), delay)
    assert weights[0] == pytest.approx(1e-4, rel=1e-3)
    assert weights[1] == pytest.approx(0.5)
    assert weights[2] == pytest.approx(1, rel=1e-3)


def test_white_gate_noise_above_the_corner_is_held(tmp_path):
    make_run(tmp_path)
    frequency = np.logspace(1, 8, 2001)
    write_spectrum(tmp_path / "memorise.txt", frequency, np.full_like(frequency, 1e-9))
    terms = noise.estimate(tmp_path)
    corner = 1 / (2 * math.pi * 6.5e-6)
    variance = 1e-18 * (1e8 - corner * math.atan(1e8 / corner)) + noise.ktc_variance(1e-12, 300.15)
    expected = math.sqrt(variance) * 1e-5 / 5 * 10e-6 / 3.3e-12
    assert terms["sampled"] == pytest.approx(expected, rel=0.01)
