"""TEST-mode tester routine"""

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tester"))
import bench_readings  # noqa: E402
import readings  # noqa: E402

HEADER = ",".join(readings.COLUMNS)

# Tolerances of the known-model tests, far inside a factor of 2 or a swapped sign
ERROR_TOLERANCE_NA = 0.01
VSKIM_TOLERANCE_V = 1e-4
GAIN_TOLERANCE = 1e-3


# known model: the gain, a memory error, and a square-law removal above a threshold
def removal_na(model, vskim_v):
    return model["k"] * (vskim_v - model["threshold"]) ** 2


def model_lines(model, settings, order=None):
    """Readings of frames 2 on: plain and step frames alternate in the normal frames, the
    SUB-open frames take the skim settings in turn."""
    gain, error, background, step = model["gain"], model["error"], model["background"], model["step"]
    memorise = settings[0]
    order = order or list(range(len(settings)))
    lines = [HEADER]
    frame = 2
    for position in range(len(order)):
        plain = gain * error
        stepped = gain * (error + step)
        normal_mv = plain if position % 2 == 0 else stepped
        normal_step = 0 if position % 2 == 0 else step
        lines.append(f"{frame},normal,{memorise:.6f},{background:.4f},{normal_step:.4f},{normal_mv:.4f}")
        setting = settings[order[position]]
        open_mv = gain * (background - removal_na(model, setting))
        lines.append(f"{frame + 1},sub_open,{setting:.6f},{background:.4f},0,{open_mv:.4f}")
        frame += 2
    return lines


def write(tmp_path, lines, name="readings.csv"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def expected_vskim(model, background):
    return model["threshold"] + math.sqrt(background / 2 / model["k"])


MODELS = [
    dict(gain=2.935, error=1.2, background=501.1, step=197.5, k=271.3, threshold=1.05),
    dict(gain=2.59, error=-1.7, background=461.7, step=180.8, k=240.0, threshold=1.10),
    dict(gain=3.33, error=3.2, background=554.1, step=219.3, k=300.0, threshold=1.00),
    dict(gain=2.80, error=0.0, background=820.0, step=400.0, k=280.0, threshold=0.90),
]


@pytest.mark.parametrize("model", MODELS)
def test_known_model_is_recovered(tmp_path, model):
    print(f"model: {model}")
    settings = [2.01, 2.22, 2.40]
    path = write(tmp_path, model_lines(model, settings))
    low = removal_na(model, settings[0])
    high = removal_na(model, settings[-1])
    background = (low + high)
    result = readings.analyse(path, background)
    assert result.gain_mv_per_na == pytest.approx(model["gain"], rel=GAIN_TOLERANCE)
    assert result.memory_error_na == pytest.approx(model["error"], abs=ERROR_TOLERANCE_NA)
    assert result.vskim_v == pytest.approx(expected_vskim(model, background), abs=VSKIM_TOLERANCE_V)
    assert result.background_na == pytest.approx(model["background"])


def test_tolerances_catch_a_factor_of_two_and_a_swapped_sign(tmp_path):
    model = dict(MODELS[0], error=2.0)
    path = write(tmp_path, model_lines(model, [2.01, 2.22]))
    result = readings.analyse(path, 600)
    for wrong in (2 * model["error"], model["error"] / 2, -model["error"]):
        assert abs(result.memory_error_na - wrong) > 10 * ERROR_TOLERANCE_NA
    assert result.memory_error_na == pytest.approx(2.0, abs=ERROR_TOLERANCE_NA)


@pytest.mark.parametrize("error", [2.5, -2.5])
def test_memory_error_keeps_its_sign(tmp_path, error):
    model = dict(MODELS[0], error=error)
    result = readings.analyse(write(tmp_path, model_lines(model, [2.01, 2.22])), 600)
    assert result.memory_error_na == pytest.approx(error, abs=ERROR_TOLERANCE_NA)


@pytest.mark.parametrize("scale, message", [(2.0, "outside 2 to 4 mV/nA"), (0.5, "outside 2 to 4 mV/nA")])
def test_swings_off_by_a_factor_of_two_are_refused(tmp_path, scale, message):
    model = dict(MODELS[0], gain=scale * MODELS[0]["gain"])
    path = write(tmp_path, model_lines(model, [2.01, 2.22]))
    with pytest.raises(readings.ReadingsError, match=message):
        readings.analyse(path, 600)


def test_swapped_step_sign_is_refused(tmp_path):
    lines = model_lines(MODELS[0], [2.01, 2.22])
    lines[3] = lines[3].replace(",197.5000,", ",-197.5000,")
    with pytest.raises(readings.ReadingsError, match="gain -"):
        readings.analyse(write(tmp_path, lines), 600)


def test_skim_settings_in_both_orders_agree(tmp_path):
    model = MODELS[0]
    settings = [2.01, 2.22, 2.40]
    rising = readings.analyse(write(tmp_path, model_lines(model, settings, [0, 1, 2]), "rising.csv"), 640)
    falling = readings.analyse(write(tmp_path, model_lines(model, settings, [0, 2, 1]), "falling.csv"), 640)
    assert rising.vskim_v == pytest.approx(falling.vskim_v, abs=1e-9)
    assert rising.vskim_v == pytest.approx(expected_vskim(model, 640), abs=VSKIM_TOLERANCE_V)


def test_hand_worked_readings():
    result = readings.analyse(CASES / "readings_good.csv", 600)
    gain = (590 - 3.0) / 200
    assert result.gain_mv_per_na == pytest.approx(gain)
    assert result.memory_error_na == pytest.approx(3.0 / gain)
    low, high = 500 - 700 / gain, 500 - 410 / gain
    share = (math.sqrt(300) - math.sqrt(low)) / (math.sqrt(high) - math.sqrt(low))
    assert result.vskim_v == pytest.approx(2.01 + share * 0.21)


@pytest.mark.parametrize("background, message", [
    (1400, "lies outside the removal read"),
    (400, "lies outside the removal read"),
    (float("nan"), "not a finite number"),
    (20, "outside 50 to 1500"),
])
def test_skim_target_outside_the_readings_is_refused(background, message):
    with pytest.raises(readings.ReadingsError, match=message):
        readings.analyse(CASES / "readings_good.csv", background)


# every malformed case and a part of the error it must give
MALFORMED = {
    "readings_bad_missing_column.csv": "is not 'frame,kind",
    "readings_bad_missing_value.csv": "no reading for out_mv",
    "readings_bad_short_row.csv": "5 fields, expected 6",
    "readings_bad_missing_frame_kind.csv": "no normal frame with a step",
    "readings_bad_no_plain_frame.csv": "no normal frame without a step",
    "readings_bad_one_skim_setting.csv": "fewer than two skim settings",
    "readings_bad_repeated.csv": "frame 4 is repeated",
    "readings_bad_out_of_order.csv": "out of order",
    "readings_bad_non_numeric.csv": "'7OO' is not a number",
    "readings_bad_nan.csv": "not a finite number",
    "readings_bad_out_of_range_out.csv": "out_mv 700000 is outside",
    "readings_bad_out_of_range_background.csv": "background_na 500000 is outside",
    "readings_bad_out_of_range_vskim.csv": "vskim_v -2.22 is outside",
    "readings_bad_early_frame.csv": "read from frame 2 on",
    "readings_bad_wrong_kind.csv": "frame 3 is a sub_open frame",
    "readings_bad_unknown_kind.csv": "neither normal nor sub_open",
    "readings_bad_fractional_frame.csv": "'3.5' is not a whole number",
    "readings_bad_small_step.csv": "under the 20 nA",
    "readings_bad_step_in_sub_open.csv": "a step in a sub_open frame",
    "readings_bad_mixed_background.csv": "one background",
    "readings_bad_mixed_setting.csv": "one setting",
    "readings_bad_doubled_out.csv": "gain 5.87 mV/nA is outside",
    "readings_bad_swapped_out_sign.csv": "out_mv -700 is outside",
    "readings_bad_swapped_step_sign.csv": "gain -2.935 mV/nA is outside",
    "readings_bad_swapped_skim.csv": "removal falls",
    "readings_bad_empty.csv": "no header and no readings",
    "readings_bad_header_only.csv": "a header and no readings",
    "readings_bad_no_header.csv": "header '2,normal",
}


def test_every_malformed_case_has_an_expected_error():
    assert sorted(path.name for path in CASES.glob("readings_bad_*.csv")) == sorted(MALFORMED)


@pytest.mark.parametrize("name", sorted(MALFORMED))
def test_malformed_readings_are_refused(name):
    print(f"case {name}")
    with pytest.raises(readings.ReadingsError, match=re.escape(MALFORMED[name])):
        readings.analyse(CASES / name, 600)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(readings.ReadingsError, match="no such readings file"):
        readings.analyse(tmp_path / "absent.csv", 600)


def test_command_prints_figures_or_fails(capsys):
    assert readings.main([str(CASES / "readings_good.csv"), "--background", "600"]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"^memory_error_na = 1\.022", printed, re.MULTILINE)
    assert re.search(r"^vskim_v = 2\.09", printed, re.MULTILINE)
    assert readings.main([str(CASES / "readings_bad_nan.csv"), "--background", "600"]) == 1
    captured = capsys.readouterr()
    assert "memory_error_na" not in captured.out
    assert "error:" in captured.err


# readings that the TEST bench printed, against the error probed at XIN in the same run
BENCH_CASES = sorted(CASES.glob("test_mode_*.csv"))


def probed_error(path):
    found = re.findall(r"^# probed_error_na = (\S+)$", path.read_text(), re.MULTILINE)
    assert len(found) == 1, f"{path.name}: no single probed_error_na line"
    return float(found[0])


def test_bench_cases_are_present():
    assert BENCH_CASES, "no readings of the test_mode bench in tests/cases"


@pytest.mark.parametrize("path", BENCH_CASES, ids=[path.stem for path in BENCH_CASES])
def test_bench_readings_agree_with_the_probe(path):
    result = readings.analyse(path, 600)
    probed = probed_error(path)
    allowed = max(0.005 * result.background_na, 0.5)
    print(f"{path.name}: routine {result.memory_error_na:.3f} nA, probed {probed:.3f} nA, allowed {allowed:.3f} nA")
    assert abs(result.memory_error_na - probed) <= allowed


# the bench's post script
def write_tables(directory, rows=None, probe=None):
    rows = rows if rows is not None else [
        " frame vskim_v background_na step_na out_mv",
        " 2.0 2.01 500.0 0.0 3.0",
        " 3.0 2.01 500.0 0.0 700.0",
        " 4.0 2.01 500.0 200.0 590.0",
        " 5.0 2.22 500.0 0.0 410.0",
    ]
    probe = probe if probe is not None else [" row probed_error_na vskim_check_v", " 0.0 0.9 2.10"]
    (directory / "readings.txt").write_text("\n".join(rows) + "\n")
    (directory / "probe.txt").write_text("\n".join(probe) + "\n")


def test_post_script_writes_the_readings_and_runs_the_routine(tmp_path, capsys):
    write_tables(tmp_path)
    assert bench_readings.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    written = (tmp_path / "readings.csv").read_text()
    assert "3,sub_open,2.010000,500.0000,0.0000,700.0000" in written
    assert "# probed_error_na = 0.900000" in written
    assert re.search(r"^routine_error_na = 1\.022", printed, re.MULTILINE)
    difference = abs(3.0 / 2.935 - 0.9) / 2.5
    ratio = float(re.search(r"^routine_error_difference_ratio = (\S+)$", printed, re.MULTILINE).group(1))
    assert ratio == pytest.approx(difference, rel=1e-4)


@pytest.mark.parametrize("rows, message", [
    ([" frame vskim_v background_na step_na", " 2.0 2.01 500.0 0.0"], "columns"),
    ([" frame vskim_v background_na step_na out_mv", " 2.0 2.01 500.0 0.0 x"], "not a row of numbers"),
    ([" frame vskim_v background_na step_na out_mv", " 2.0 2.01 500.0 0.0 3.0"], "1 rows, expected 4"),
    ([], "empty"),
])
def test_post_script_refuses_a_garbled_table(tmp_path, capsys, rows, message):
    write_tables(tmp_path, rows=rows)
    assert bench_readings.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "routine_error_na" not in captured.out


def test_post_script_refuses_a_missing_table(tmp_path, capsys):
    assert bench_readings.main([str(tmp_path)]) == 1
    assert "no such table" in capsys.readouterr().err
