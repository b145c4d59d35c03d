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


PAIR = "onoise.m.xdut.xamplifier.xpinxin.msky130_fd_pr__pfet_g5v0d10v5"
SINK = "onoise.m.xdut.xamplifier.xnsinkl.msky130_fd_pr__nfet_g5v0d10v5"
MIN = "onoise.m.xdut.xinput.xmin.msky130_fd_pr__nfet_g5v0d10v5"
SWITCH = "onoise.m.xdut.xmemory.xsn.msky130_fd_pr__nfet_g5v0d10v5"
RESISTOR = "onoise_r.xdut.xbias.xrcore.rbody"
FILTER = "onoise_r.xdut.xfilter.xrfilter.rbody"
SHUNT = "onoise_rdetector"
BENCH = "onoise_rref_source"
SHOT = "onoise_rshot"


def write_devices(path, frequency, columns):
    """Write a table as ngspice wrdata does with wr_vecnames and wr_singlescale."""
    names = ["frequency", "inoise_spectrum", *columns, "onoise_spectrum"]
    rows = [" ".join(names)]
    for index, f in enumerate(frequency):
        values = [f, 0.0, *(density[index] for density in columns.values()), 0.0]
        rows.append(" ".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


def make_run(folder, temperature="27", devices=None, cint="3.300000e-12", cmem="1.000000e-12"):
    frequency = np.logspace(1, 9, 801)
    write_spectrum(folder / "integrate.txt", frequency, np.full_like(frequency, 1e-14))
    devices = dict(devices or {MIN: np.zeros_like(frequency)})
    devices.setdefault(SHOT, np.zeros_like(frequency))
    write_devices(folder / "memorise_devices.txt", frequency, devices)
    gate = np.sqrt(sum(density ** 2 for name, density in devices.items()
                       if not name.endswith((".1overf", ".id", "_thermal", "_1overf")) and np.all(np.isfinite(density))))
    write_spectrum(folder / "memorise.txt", frequency, gate)
    write_spectrum(folder / "follower.txt", frequency, np.zeros_like(frequency))
    (folder / "run.log").write_text(
        f"window_s = 1.000000e-05\ncint_f = {cint}\nchold_f = 3.000000e-13\ncmem_f = {cmem}\n"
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
    frequency = np.logspace(1, 8, 2001)
    make_run(tmp_path)
    write_spectrum(tmp_path / "memorise.txt", frequency, np.full_like(frequency, 1e-9))
    write_devices(tmp_path / "memorise_devices.txt", frequency, {MIN: np.full_like(frequency, 1e-9), SHOT: np.zeros_like(frequency)})
    terms = noise.estimate(tmp_path)
    corner = 1 / (2 * math.pi * 6.5e-6)
    variance = 1e-18 * (1e8 - corner * math.atan(1e8 / corner)) + noise.ktc_variance(1e-12, 300.15)
    expected = math.sqrt(variance) * 1e-5 / 5 * 10e-6 / 3.3e-12
    assert terms["sampled"] == pytest.approx(expected, rel=0.01)


def held_white(density, delay=6.5e-6, top=1e9):
    """Held variance of a white gate density from 10 Hz to top behind the high-pass."""
    corner = 1 / (2 * math.pi * delay)
    return density ** 2 * ((top - 10) - corner * (math.atan(top / corner) - math.atan(10 / corner)))


def sampled_volts(variance):
    return math.sqrt(variance) * 1e-5 / 5 * 10e-6 / 3.3e-12


def test_split_names_each_block(tmp_path):
    frequency = np.logspace(1, 9, 801)
    white = np.ones_like(frequency)
    devices = {
        PAIR: 3e-9 * white,
        PAIR + ".1overf": 1e-9 * white,
        PAIR + ".id": 2.8e-9 * white,
        SINK: 4e-9 * white,
        MIN: 2e-9 * white,
        RESISTOR: 1e-9 * white,
        RESISTOR + "_thermal": 1e-9 * white,
        FILTER: 2e-9 * white,
        SHUNT: 6e-9 * white,
        BENCH: 0.5e-9 * white,
        SWITCH: np.full_like(frequency, np.nan),
    }
    make_run(tmp_path, devices=devices)
    terms = noise.estimate(tmp_path)
    print("split:", {name: f"{value * 1e3:.4g} mV" for name, value in terms.items() if name.startswith("sampled")})
    assert terms["sampled_amplifier"] == pytest.approx(sampled_volts(held_white(5e-9)), rel=0.01)
    assert terms["sampled_min"] == pytest.approx(sampled_volts(held_white(2e-9)), rel=0.01)
    assert terms["sampled_bias"] == pytest.approx(sampled_volts(held_white(math.sqrt(5) * 1e-9)), rel=0.01)
    assert terms["sampled_shunt"] == pytest.approx(sampled_volts(held_white(6e-9)), rel=0.01)
    assert terms["sampled_bench"] == pytest.approx(sampled_volts(held_white(0.5e-9)), rel=0.01)
    assert terms["sampled_rest"] == pytest.approx(0, abs=1e-9)
    assert terms["sampled_mirror"] == 0
    assert terms["sampled_ktc"] == pytest.approx(sampled_volts(noise.ktc_variance(1e-12, 300.15)), rel=1e-6)
    shares = [value for name, value in terms.items() if name.startswith("sampled_") and name != "sampled_shot"]
    assert math.sqrt(sum(value ** 2 for value in shares)) == pytest.approx(terms["sampled"], rel=1e-3)


def test_shot_noise_is_its_own_term(tmp_path):
    frequency = np.logspace(1, 9, 801)
    white = np.ones_like(frequency)
    make_run(tmp_path, devices={MIN: 2e-9 * white, SHOT: 4e-9 * white})
    terms = noise.estimate(tmp_path)
    print("shot:", f"{terms['sampled_shot'] * 1e3:.4g} mV", "sampled:", f"{terms['sampled'] * 1e3:.4g} mV")
    assert terms["sampled_shot"] == pytest.approx(sampled_volts(held_white(4e-9)), rel=0.01)
    gate = held_white(2e-9) + noise.ktc_variance(1e-12, 300.15)
    assert terms["sampled"] == pytest.approx(sampled_volts(gate), rel=0.01)
    assert terms["output_with_shot"] == pytest.approx(math.hypot(terms["output"], terms["sampled_shot"]), rel=1e-9)
    assert terms["output_with_shot"] > terms["output"]


def test_missing_shot_column_fails(tmp_path):
    make_run(tmp_path)
    frequency = np.logspace(1, 9, 801)
    write_devices(tmp_path / "memorise_devices.txt", frequency, {MIN: np.zeros_like(frequency)})
    with pytest.raises(noise.NoiseInputError, match="onoise_rshot"):
        noise.estimate(tmp_path)


def test_capacitances_come_from_the_log(tmp_path):
    nominal, low = tmp_path / "nominal", tmp_path / "low"
    nominal.mkdir()
    low.mkdir()
    make_run(nominal)
    make_run(low, cint="1.650000e-12", cmem="2.500000e-13")
    reference, halved = noise.estimate(nominal), noise.estimate(low)
    assert halved["integrated"] == pytest.approx(2 * reference["integrated"], rel=1e-6)
    assert halved["sampled_ktc"] == pytest.approx(4 * reference["sampled_ktc"], rel=1e-6)


def test_split_puts_unnamed_noise_in_the_rest(tmp_path):
    frequency = np.logspace(1, 9, 801)
    make_run(tmp_path, devices={SINK: np.full_like(frequency, 4e-9)})
    write_spectrum(tmp_path / "memorise.txt", frequency, np.full_like(frequency, 5e-9))
    terms = noise.estimate(tmp_path)
    assert terms["sampled_amplifier"] == pytest.approx(sampled_volts(held_white(4e-9)), rel=0.01)
    assert terms["sampled_rest"] == pytest.approx(sampled_volts(held_white(3e-9)), rel=0.01)


def test_devices_above_the_total_fail(tmp_path):
    frequency = np.logspace(1, 9, 801)
    make_run(tmp_path, devices={SINK: np.full_like(frequency, 4e-9)})
    write_spectrum(tmp_path / "memorise.txt", frequency, np.full_like(frequency, 2e-9))
    with pytest.raises(noise.NoiseInputError, match="add up to"):
        noise.estimate(tmp_path)


def test_missing_device_spectra_fail(tmp_path):
    make_run(tmp_path)
    (tmp_path / "memorise_devices.txt").unlink()
    with pytest.raises(noise.NoiseInputError, match="no such device spectrum"):
        noise.estimate(tmp_path)
    assert noise.main([str(tmp_path)]) == 2


def test_garbled_device_spectra_fail(tmp_path):
    make_run(tmp_path)
    path = tmp_path / "memorise_devices.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(noise.NoiseInputError, match="header"):
        noise.estimate(tmp_path)
    lines[5] = lines[5].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(noise.NoiseInputError, match="columns under a header"):
        noise.estimate(tmp_path)


def test_device_spectra_on_other_frequencies_fail(tmp_path):
    make_run(tmp_path)
    frequency = np.logspace(1, 8, 801)
    write_devices(tmp_path / "memorise_devices.txt", frequency, {MIN: np.zeros_like(frequency), SHOT: np.zeros_like(frequency)})
    with pytest.raises(noise.NoiseInputError, match="different frequencies"):
        noise.estimate(tmp_path)


def test_blocks_follow_the_instance_paths():
    assert noise.contributor("onoise.m.xdut.xamplifier.xpinref.msky130_fd_pr__pfet_g5v0d10v5") == "amplifier"
    assert noise.contributor("onoise_r.xdut.xamplifier.xrzero.rbody") == "amplifier"
    assert noise.contributor("onoise.m.xdut.xbias.xncore1.msky130_fd_pr__nfet_g5v0d10v5") == "bias"
    assert noise.contributor("onoise_r.xdut.xfilter.xrfilter.rbody") == "bias"
    assert noise.contributor("onoise.m.xdut.xinput.xmin.msky130_fd_pr__nfet_g5v0d10v5") == "min"
    assert noise.contributor("onoise.m.xdut.xinput.xminus.msky130_fd_pr__nfet_g5v0d10v5") == "input"
    assert noise.contributor("onoise.m.xdut.xmirror.xm3.msky130_fd_pr__pfet_g5v0d10v5") == "mirror"
    assert noise.contributor("onoise.m.xdut.xskim.xpout.msky130_fd_pr__pfet_g5v0d10v5") == "skim"
    assert noise.contributor("onoise.m.xdut.xmemory.x21.msky130_fd_pr__nfet_g5v0d10v5") == "memory"
    assert noise.contributor("onoise.m.xdut.xreturn.x14.msky130_fd_pr__pfet_g5v0d10v5") == "return"
    assert noise.contributor("onoise_rdetector") == "shunt"
    assert noise.contributor("onoise_rdetector_return") == "bench"
    assert noise.contributor("onoise.m.xsetting.xreplica.xpout.msky130_fd_pr__pfet_g5v0d10v5") == "bench"
