#!/usr/bin/env python3
"""TEST-mode tester readings"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ("frame", "kind", "vskim_v", "background_na", "step_na", "out_mv")
FIRST_FRAME = 2

# Accepted range of each reading, in the column's unit
RANGES = {
    "vskim_v": (0.0, 5.5),
    "background_na": (50.0, 1500.0),
    "step_na": (-1000.0, 1000.0),
    "out_mv": (-500.0, 2000.0),
}

# A step under 20 nA gives no usable gain, the least signal of the specification
SMALLEST_STEP_NA = 20.0

# 10 us on 3.3 pF through the follower, with the capacitors' spread over the corners
# (2.6 to 3.4 mV/nA); a factor of 2 or a swapped sign falls outside.
GAIN_RANGE_MV_PER_NA = (2.0, 4.0)

SETTING_TOLERANCE_V = 1e-3
BACKGROUND_TOLERANCE = 0.01


class ReadingsError(ValueError):
    """Readings that cannot be used; nothing is returned from them."""


@dataclass(frozen=True)
class Reading:
    line: int
    frame: int
    kind: str
    vskim_v: float
    background_na: float
    step_na: float
    out_mv: float


@dataclass(frozen=True)
class TesterResult:
    memory_error_na: float
    vskim_v: float
    gain_mv_per_na: float
    background_na: float
    removal_na: tuple


def expected_kind(frame):
    """Frame kind that the sequencer's TEST parity gives, with TEST high from enable."""
    return "normal" if frame % 2 == 0 else "sub_open"


def parse_number(text, column, where):
    try:
        value = float(text)
    except ValueError:
        raise ReadingsError(f"{where}: {column} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReadingsError(f"{where}: {column} '{text}' is not a finite number")
    low, high = RANGES[column]
    if not low <= value <= high:
        raise ReadingsError(f"{where}: {column} {value:g} is outside {low:g} to {high:g}")
    return value


def parse_row(fields, number, where):
    if len(fields) != len(COLUMNS):
        raise ReadingsError(f"{where}: {len(fields)} fields, expected {len(COLUMNS)} ({','.join(COLUMNS)})")
    for column, text in zip(COLUMNS, fields):
        if text == "":
            raise ReadingsError(f"{where}: no reading for {column}")

    frame_text, kind = fields[0], fields[1]
    if not frame_text.isdigit():
        raise ReadingsError(f"{where}: frame '{frame_text}' is not a whole number")
    frame = int(frame_text)
    if frame < FIRST_FRAME:
        raise ReadingsError(f"{where}: frame {frame} is read before the channel has settled; read from frame {FIRST_FRAME} on")
    if kind not in ("normal", "sub_open"):
        raise ReadingsError(f"{where}: kind '{kind}' is neither normal nor sub_open")
    if kind != expected_kind(frame):
        raise ReadingsError(f"{where}: frame {frame} is a {expected_kind(frame)} frame in the TEST sequence, not {kind}")

    vskim_v, background_na, step_na, out_mv = (
        parse_number(text, column, where) for column, text in zip(COLUMNS[2:], fields[2:])
    )
    if step_na != 0 and abs(step_na) < SMALLEST_STEP_NA:
        raise ReadingsError(f"{where}: step_na {step_na:g} is under the {SMALLEST_STEP_NA:g} nA that a gain needs")
    if step_na != 0 and kind == "sub_open":
        raise ReadingsError(f"{where}: a step in a sub_open frame; steps go in normal frames")
    return Reading(number, frame, kind, vskim_v, background_na, step_na, out_mv)


def read_readings(path):
    """Read a CSV of tester readings, one frame a row, and check every reading."""
    path = Path(path)
    if not path.is_file():
        raise ReadingsError(f"{path}: no such readings file")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ReadingsError(f"{path}: cannot be read ({error})") from None

    readings = []
    header_seen = False
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = [field.strip() for field in stripped.split(",")]

        # check the header
        if not header_seen:
            if tuple(fields) != COLUMNS:
                raise ReadingsError(f"{where}: header '{stripped}' is not '{','.join(COLUMNS)}'")
            header_seen = True
            continue

        # check the row and its order
        reading = parse_row(fields, number, where)
        if readings and reading.frame == readings[-1].frame:
            raise ReadingsError(f"{where}: frame {reading.frame} is repeated")
        if readings and reading.frame < readings[-1].frame:
            raise ReadingsError(f"{where}: frame {reading.frame} comes after frame {readings[-1].frame}, out of order")
        readings.append(reading)

    if not header_seen:
        raise ReadingsError(f"{path}: no header and no readings")
    if not readings:
        raise ReadingsError(f"{path}: a header and no readings")
    return readings


def group_settings(points):
    """Average (vskim_v, value) pairs whose settings lie within the tolerance, in rising vskim_v."""
    groups = []
    for vskim_v, value in sorted(points):
        if groups and vskim_v - groups[-1][0][-1] <= SETTING_TOLERANCE_V:
            groups[-1][0].append(vskim_v)
            groups[-1][1].append(value)
        else:
            groups.append(([vskim_v], [value]))
    return [(sum(settings) / len(settings), sum(values) / len(values)) for settings, values in groups]


def skim_setting(removal, target_na):
    """VDD less VSKIM at which the removal reaches the target.

    The square root of the current is interpolated between the two settings that
    bracket the target, as the skim's long PMOS runs in strong inversion.
    """
    low_na, high_na = removal[0][1], removal[-1][1]
    if not low_na <= target_na <= high_na:
        raise ReadingsError(
            f"half the background, {target_na:g} nA, lies outside the removal read ({low_na:.1f} to {high_na:.1f} nA)"
        )
    for (v_low, i_low), (v_high, i_high) in zip(removal, removal[1:]):
        if i_low <= target_na <= i_high:
            share = (math.sqrt(target_na) - math.sqrt(i_low)) / (math.sqrt(i_high) - math.sqrt(i_low))
            return v_low + share * (v_high - v_low)
    raise ReadingsError(f"no pair of settings brackets {target_na:g} nA")


def evaluate(readings, background_na):
    """Memory error and the skim setting for half of background_na, from checked readings."""
    if not (isinstance(background_na, (int, float)) and math.isfinite(background_na)):
        raise ReadingsError(f"background {background_na!r} is not a finite number of nA")
    low, high = RANGES["background_na"]
    if not low <= background_na <= high:
        raise ReadingsError(f"background {background_na:g} nA is outside {low:g} to {high:g} nA")

    # check that one setting and one background hold through the file
    normal = [reading for reading in readings if reading.kind == "normal"]
    sub_open = [reading for reading in readings if reading.kind == "sub_open"]
    if not normal:
        raise ReadingsError("no normal frame")
    setting = normal[0].vskim_v
    for reading in normal:
        if abs(reading.vskim_v - setting) > SETTING_TOLERANCE_V:
            raise ReadingsError(
                f"line {reading.line}: normal frame {reading.frame} at vskim_v {reading.vskim_v:g}, not {setting:g};"
                " every normal frame must memorise at one setting"
            )
    first = readings[0]
    for reading in readings:
        if abs(reading.background_na - first.background_na) > BACKGROUND_TOLERANCE * first.background_na:
            raise ReadingsError(
                f"line {reading.line}: background_na {reading.background_na:g} is more than"
                f" {100 * BACKGROUND_TOLERANCE:g} % from frame {first.frame}'s {first.background_na:g};"
                " every frame must be forced at one background"
            )
    forced = sum(reading.background_na for reading in readings) / len(readings)

    # find the frames of each kind
    plain = [reading for reading in normal if reading.step_na == 0]
    stepped = [reading for reading in normal if reading.step_na != 0]
    if not plain:
        raise ReadingsError("no normal frame without a step, so no memory error")
    if not stepped:
        raise ReadingsError("no normal frame with a step, so no gain")
    if len(group_settings([(reading.vskim_v, 0.0) for reading in sub_open])) < 2:
        raise ReadingsError("sub_open frames at fewer than two skim settings, so no skim setting")

    # gain from the steps, memory error from the plain frames
    plain_mv = sum(reading.out_mv for reading in plain) / len(plain)
    gain = sum((reading.out_mv - plain_mv) / reading.step_na for reading in stepped) / len(stepped)
    low, high = GAIN_RANGE_MV_PER_NA
    if not low <= gain <= high:
        raise ReadingsError(f"gain {gain:.4g} mV/nA is outside {low:g} to {high:g} mV/nA: a wrong unit, sign or step")
    memory_error_na = plain_mv / gain

    # current taken ahead of the memory at each skim setting
    removal = group_settings(
        [(reading.vskim_v, reading.background_na - reading.out_mv / gain) for reading in sub_open]
    )
    for vskim_v, removed_na in removal:
        if removed_na <= 0:
            raise ReadingsError(f"removal at vskim_v {vskim_v:g} is {removed_na:.1f} nA, not positive")
    for (v_low, i_low), (v_high, i_high) in zip(removal, removal[1:]):
        if i_high <= i_low:
            raise ReadingsError(
                f"removal falls from {i_low:.1f} to {i_high:.1f} nA as vskim_v rises from {v_low:g} to {v_high:g}"
            )

    vskim_v = skim_setting(removal, background_na / 2)
    return TesterResult(memory_error_na, vskim_v, gain, forced, tuple(removal))


def analyse(path, background_na):
    """Read one CSV of tester readings and return the memory error and the skim setting."""
    checked = read_readings(path)
    try:
        return evaluate(checked, background_na)
    except ReadingsError as error:
        raise ReadingsError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Memory error and coarse-skim setting from TEST-mode readings")
    parser.add_argument("readings", help="CSV of tester readings")
    parser.add_argument("--background", type=float, required=True, help="background in nA to set the skim to half of")
    arguments = parser.parse_args(argv)

    print(f"reading {arguments.readings}", file=sys.stderr)
    try:
        result = analyse(arguments.readings, arguments.background)
    except ReadingsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"gain_mv_per_na = {result.gain_mv_per_na:.6g}")
    print(f"memory_error_na = {result.memory_error_na:.6g}")
    for vskim_v, removed_na in result.removal_na:
        print(f"removal at vskim_v {vskim_v:.6g}: {removed_na:.6g} nA")
    print(f"vskim_v = {result.vskim_v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
