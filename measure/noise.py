#!/usr/bin/env python3
"""Output noise estimate"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23


class NoiseInputError(ValueError):
    pass


def read_spectrum(path):
    """Read two columns (frequency in Hz, density per root hertz) as written by ngspice wrdata."""
    path = Path(path)
    if not path.is_file():
        raise NoiseInputError(f"{path}: no such spectrum file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise NoiseInputError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) < 2:
            raise NoiseInputError(f"{path}:{number}: needs frequency and density")
        rows.append(values[:2])
    if len(rows) < 10:
        raise NoiseInputError(f"{path}: {len(rows)} rows, too few for a spectrum")
    data = np.array(rows)
    frequency, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)):
        raise NoiseInputError(f"{path}: the spectrum holds nan or inf")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseInputError(f"{path}: frequencies must be positive and rising")
    if np.any(density < 0):
        raise NoiseInputError(f"{path}: a negative noise density")
    return frequency, density


# Blocks of the sampled term, first match wins; names follow "onoise." or "onoise_"
BLOCKS = (
    ("bias", re.compile(r"\.xdut\.x(bias|filter)\.")),
    ("amplifier", re.compile(r"\.xdut\.xamplifier\.")),
    ("skim", re.compile(r"\.xdut\.xskim\.")),
    ("min", re.compile(r"\.xdut\.xinput\.xmin\.")),
    ("input", re.compile(r"\.xdut\.xinput\.")),
    ("mirror", re.compile(r"\.xdut\.xmirror\.")),
    ("memory", re.compile(r"\.xdut\.xmemory\.")),
    ("return", re.compile(r"\.xdut\.xreturn\.")),
    ("integrator", re.compile(r"\.xdut\.x(integrator|shift)")),
    ("shunt", re.compile(r"^onoise_rdetector$")),
)

# The bench's shot-noise branch, kept out of every block
SHOT = "onoise_rshot"


def contributor(name):
    for group, pattern in BLOCKS:
        if pattern.search(name):
            return group
    return "bench"


def read_device_spectra(path):
    """Read a wrdata table with a header of vector names; return frequency and each device's total density.

    A column is a device's total unless its name is another column's name with a suffix
    (the device's own thermal, flicker and resistance parts). Columns that are not finite
    belong to fully-on switches, whose kit noise model gives nan, and are left out.
    """
    path = Path(path)
    if not path.is_file():
        raise NoiseInputError(f"{path}: no such device spectrum file")
    lines = path.read_text().splitlines()
    if not lines:
        raise NoiseInputError(f"{path}: empty")
    names = lines[0].split()
    if not names or names[0] != "frequency" or not any(name.startswith("onoise") for name in names):
        raise NoiseInputError(f"{path}: the first line is not a header of noise vector names")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise NoiseInputError(f"{path}:{number}: {len(words)} columns under a header of {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise NoiseInputError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
    if len(rows) < 10:
        raise NoiseInputError(f"{path}: {len(rows)} rows, too few for a spectrum")
    data = np.array(rows)
    frequency = data[:, 0]
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseInputError(f"{path}: frequencies must be positive and rising")
    devices = [name for name in names if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"]
    known = set(devices)
    totals = {}
    for name in devices:
        parts = [name[:index] for index, char in enumerate(name) if char in "._" and index > 7]
        if any(part in known for part in parts):
            continue
        column = data[:, names.index(name)]
        if not np.all(np.isfinite(column)):
            continue
        if np.any(column < 0):
            raise NoiseInputError(f"{path}: a negative noise density in {name}")
        totals[name] = column
    if not totals:
        raise NoiseInputError(f"{path}: no device spectra")
    return frequency, totals


def contributor_variances(frequency, totals, weight):
    """Held variance of each block, from device densities weighted by the high-pass."""
    variances = {group: 0.0 for group, _ in BLOCKS}
    variances["bench"] = 0.0
    for name, density in totals.items():
        if name == SHOT:
            continue
        variances[contributor(name)] += band_variance(frequency, density * np.sqrt(weight))
    return variances


def integrator_response(frequency, window, capacitance):
    """|H|^2 of integrate-and-hold: a current integrated for window seconds on capacitance farads."""
    shape = np.sinc(frequency * window)
    return (window * shape / capacitance) ** 2


def integrated_variance(frequency, current_density, window, capacitance):
    """Output variance in V^2 of a noise current (A/rtHz) integrated for window seconds on capacitance."""
    power = current_density ** 2 * integrator_response(frequency, window, capacitance)
    return float(np.trapezoid(power, frequency))


def band_variance(frequency, density):
    """Total variance of a spectrum (density per rtHz) over its frequency range."""
    return float(np.trapezoid(density ** 2, frequency))


def correlated_highpass(frequency, delay):
    """Share of gate noise at each frequency that the memory holds as error.

    Noise slower than the delay between sampling and integration is present in both
    and cancels. A first-order high-pass at 1/(2 pi delay) stands for that.
    """
    ratio = 2 * np.pi * frequency * delay
    return ratio ** 2 / (1 + ratio ** 2)


def ktc_variance(capacitance, kelvin):
    return BOLTZMANN * kelvin / capacitance


def held_error_voltage(gate_variance, memory_gm, ratio, window, capacitance):
    """RMS output error of a memory gate error held through integration and returned through 1:ratio."""
    current = math.sqrt(gate_variance) * memory_gm / ratio
    return current * window / capacitance


def read_values(log):
    """Numbers printed as 'name = value' in an ngspice log."""
    path = Path(log)
    if not path.is_file():
        raise NoiseInputError(f"{path}: no ngspice log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    return found


def need(values, name):
    if name not in values or not math.isfinite(values[name]):
        raise NoiseInputError(f"the log prints no finite value for {name}")
    return values[name]


def estimate(folder):
    """Terms of the output noise estimate in volts rms, from the files that benches/noise.sp writes."""
    folder = Path(folder)
    values = read_values(folder / "run.log")
    window = need(values, "window_s")
    integration_cap = need(values, "cint_f")
    hold_cap = need(values, "chold_f")
    memory_cap = need(values, "cmem_f")
    memory_gm = need(values, "memory_gm")
    follower_gain = (need(values, "follower_out_high") - need(values, "follower_out_low")) / 0.1
    if not 0.5 < follower_gain < 1.05:
        raise NoiseInputError(f"follower gain {follower_gain:.4g} from the two operating points is not a source follower's")
    kelvin = need(values, "temp_c") + 273.15

    frequency, current = read_spectrum(folder / "integrate.txt")
    integrated = math.sqrt(integrated_variance(frequency, current, window, integration_cap))

    frequency, gate = read_spectrum(folder / "memorise.txt")
    weight = correlated_highpass(frequency, need(values, "hold_delay_s"))
    held_variance = band_variance(frequency, gate * np.sqrt(weight))

    # take the background's shot noise out of the memorise spectrum
    device_frequency, totals = read_device_spectra(folder / "memorise_devices.txt")
    if len(device_frequency) != len(frequency) or not np.allclose(device_frequency, frequency, rtol=1e-6):
        raise NoiseInputError("memorise_devices.txt and memorise.txt hold different frequencies")
    if SHOT not in totals:
        raise NoiseInputError(f"memorise_devices.txt holds no {SHOT} column, so the shot term cannot be split off")
    shot_variance = band_variance(frequency, totals[SHOT] * np.sqrt(weight))
    if shot_variance > 1.02 * held_variance:
        raise NoiseInputError("the shot branch carries more than the whole memorise spectrum")
    held_variance = max(held_variance - shot_variance, 0.0)

    memory_ktc = ktc_variance(memory_cap, kelvin)
    gate_variance = held_variance + memory_ktc
    sampled = held_error_voltage(gate_variance, memory_gm, 5.0, window, integration_cap)

    # split the sampled term by block
    parts = contributor_variances(frequency, totals, weight)
    named = sum(parts.values())
    if named > 1.02 * held_variance:
        raise NoiseInputError(f"the device spectra add up to {named / held_variance:.3g} times the memorise spectrum")
    parts["rest"] = max(held_variance - named, 0.0)
    parts["ktc"] = memory_ktc
    shares = {
        f"sampled_{group}": held_error_voltage(variance, memory_gm, 5.0, window, integration_cap) * follower_gain
        for group, variance in parts.items()
    }
    shot = held_error_voltage(shot_variance, memory_gm, 5.0, window, integration_cap) * follower_gain

    frequency, follower = read_spectrum(folder / "follower.txt")
    buffer = math.sqrt(band_variance(frequency, follower))

    reset = math.sqrt(ktc_variance(integration_cap, kelvin) + ktc_variance(hold_cap, kelvin))
    terms = {
        "integrated": integrated * follower_gain,
        "sampled": sampled * follower_gain,
        "reset_sample_ktc": reset * follower_gain,
        "follower": buffer,
    }
    terms["output"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    terms["sampled_shot"] = shot
    terms["output_with_shot"] = math.hypot(terms["output"], shot)
    terms.update(shares)
    return terms


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output noise estimate from .noise spectra plus sampled kT/C")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("give the run folder, or set SIGNOFF_DIR")
    try:
        terms = estimate(args.folder)
    except NoiseInputError as error:
        print(f"error: noise estimate: {error}", file=sys.stderr)
        return 2
    for name, value in terms.items():
        label = f"{name}_mv" if name.startswith("output") else f"term_{name}_mv"
        print(f"{label} = {value * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
