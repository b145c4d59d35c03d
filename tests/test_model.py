"""Channel model and its bench"""

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import bench  # noqa: E402
import heskim_model as model  # noqa: E402

NANO = 1e-9
BACKGROUND, SKIM, KEEPALIVE, TRICKLE = 300 * NANO, 150 * NANO, 100 * NANO, 50 * NANO


def single(**errors):
    """Residual in nA with one error and the rest ideal, at 300 nA with the skim at half."""
    return model.residual(BACKGROUND, SKIM, KEEPALIVE, TRICKLE, model.Errors(**errors)) / NANO


def test_ideal_channel_leaves_no_residual():
    assert single() == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("errors, expected", [
    ({"x5_ratio": 1.01}, -1.40),                 # 1 % of the 140 nA in MIN while memorising
    ({"x5_ratio": 0.99}, +1.40),
    ({"switch_charge": 5 * NANO}, -1.0),          # a fifth of the held error
    ({"drain_coupling": -5 * NANO}, +1.0),
    ({"memory_settling": -10 * NANO}, +2.0),
    ({"memory_droop": 2.5 * NANO}, -0.5),
    ({"memory_rest": 1 * NANO}, -0.2),
    ({"return_ratio": 0.201}, -0.69975),          # worked by hand in the design notes' units
    ({"trickle_integrate": 52 * NANO}, -0.4),
    ({"return_settling": 1 * NANO}, -1.0),
    ({"x1_ratio": 1.01}, +1.0),                   # 1 % of the 100 nA keep-alive left in MIN
    ({"keepalive_copy": 99 * NANO}, +1.0),
    ({"input_settling": 0.3 * NANO}, +0.3),
])
def test_each_error_alone_has_its_known_share(errors, expected):
    assert single(**errors) == pytest.approx(expected, abs=2e-3)


def test_terms_add_up_to_the_residual_and_match_each_error_alone():
    errors = model.Errors(x5_ratio=1.01, switch_charge=5 * NANO, return_ratio=0.2, trickle_integrate=52 * NANO,
                          x1_ratio=1.0, keepalive_copy=99 * NANO)
    shares = model.terms(BACKGROUND, SKIM, KEEPALIVE, TRICKLE, errors)
    total = model.residual(BACKGROUND, SKIM, KEEPALIVE, TRICKLE, errors)
    assert set(shares) == set(model.TERMS)
    assert sum(shares.values()) == pytest.approx(total, abs=1e-15)
    assert shares["x5_ratio"] / NANO == pytest.approx(-1.40, abs=2e-3)
    assert shares["switch_charge"] / NANO == pytest.approx(-1.0, abs=2e-3)
    assert shares["keepalive"] / NANO == pytest.approx(+1.0, abs=2e-3)
    assert shares["memory_settling"] == 0


def blocks(**changes):
    values = dict(background=BACKGROUND, skim=SKIM, x5_ratio=1.0, x1_ratio=1.0, keepalive_sink=KEEPALIVE,
                  keepalive_copy=KEEPALIVE, return_memorise=0.2 * TRICKLE, return_held=0.2 * (700 * NANO + TRICKLE),
                  held_reference=700 * NANO, return_ratio=0.2, memory_gm=5e-6, memory_gate=1.0, stored_reference=700 * NANO)
    values.update(changes)
    return model.Blocks(**values)


def frame(**changes):
    values = dict(gate_h9=1.0, gate_open=1.0, gate_sub=1.0, gate_integrate=1.0, held=700 * NANO,
                  return_integrate=150 * NANO, x1_integrate=KEEPALIVE)
    values.update(changes)
    return model.Frame(**values)


def test_memory_steps_become_held_current_through_gm():
    parts = model.memory_parts(blocks(), frame(gate_h9=0.999, gate_open=1.0, gate_sub=1.001, gate_integrate=1.001,
                                               held=705 * NANO), 700 * NANO)
    assert parts["memory_settling"] / NANO == pytest.approx(-5.0)
    assert parts["switch_charge"] / NANO == pytest.approx(+5.0)
    assert parts["drain_coupling"] / NANO == pytest.approx(+5.0)
    assert parts["memory_droop"] == pytest.approx(0, abs=1e-18)
    assert parts["memory_rest"] / NANO == pytest.approx(0.0, abs=1e-9)


def test_settled_gate_follows_the_stored_current():
    parts = model.memory_parts(blocks(), frame(gate_h9=1.001, held=705 * NANO), 705 * NANO)
    assert parts["memory_settling"] == pytest.approx(0, abs=1e-15)


def test_model_residual_of_block_and_frame_figures_is_x1_less_the_copy():
    block = blocks(x5_ratio=1.004, keepalive_copy=99.5 * NANO, return_ratio=0.2002)
    measured = frame(gate_h9=0.9995, gate_open=1.0003, gate_sub=1.0005, gate_integrate=1.0006, held=702 * NANO,
                     return_integrate=150.6 * NANO, x1_integrate=99.2 * NANO)
    total, shares = model.model_residual(block, measured)
    assert total / NANO == pytest.approx(99.2 - 99.5, abs=1e-6)
    assert sum(shares.values()) == pytest.approx(total, abs=1e-15)


def test_agreement_takes_the_larger_of_half_a_percent_and_half_a_nanoamp():
    assert model.agreement_ratio(100 * NANO, 1.0 * NANO, 0.5 * NANO) == pytest.approx(1.0)
    assert model.agreement_ratio(50 * NANO, 1.0 * NANO, 0.5 * NANO) == pytest.approx(1.0)
    assert model.agreement_ratio(1000 * NANO, -3 * NANO, -5.5 * NANO) == pytest.approx(0.5)
    assert model.agreement_ratio(200 * NANO, -1 * NANO, 1 * NANO) == pytest.approx(2.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_agreement_in_either_order(order):
    points = [(100 * NANO, 0.2 * NANO, 0.0), (1000 * NANO, 1 * NANO, -3 * NANO)][::order]
    ratio, background = model.worst_agreement(points)
    assert ratio == pytest.approx(0.8)
    assert background == 1000 * NANO


def test_no_background_to_compare_fails():
    with pytest.raises(model.ModelInputError):
        model.worst_agreement([])


def test_sampled_noise_of_one_picofarad():
    assert model.sampled_noise(5e-6, 300.0) == pytest.approx(64.36e-6 * 5e-6 * 0.2, rel=1e-3)


def test_dark_currents_have_exactly_the_asked_spread():
    darks = model.dark_currents(BACKGROUND, 0.08, 16, seed=7)
    assert darks.mean() == pytest.approx(BACKGROUND)
    assert darks.std() == pytest.approx(0.08 * BACKGROUND)
    assert np.array_equal(darks, model.dark_currents(BACKGROUND, 0.08, 16, seed=7))
    assert not np.array_equal(darks, model.dark_currents(BACKGROUND, 0.08, 16, seed=8))


def pixel(**changes):
    values = dict(skim=SKIM, x5_ratio=1.0, x1_ratio=1.0, keepalive_sink=KEEPALIVE, keepalive_copy=KEEPALIVE,
                  return_memorise=0.2 * TRICKLE, return_held=0.2 * (700 * NANO + TRICKLE), held_reference=700 * NANO,
                  return_ratio=0.2, memory_offset=0.0)
    values.update(changes)
    return model.Pixel(**values)


NO_DYNAMICS = dict.fromkeys(("memory_settling", "switch_charge", "drain_coupling", "memory_droop", "memory_rest",
                             "return_settling", "input_settling"), 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_fpn_reduction_of_known_pixels(order):
    darks = np.array([276, 324, 276, 324]) * NANO
    pixels = [pixel(keepalive_copy=(KEEPALIVE + offset * NANO)) for offset in (1, -1, -1, 1)]
    reduction, without, with_suppression = model.fpn_reduction(pixels[::order], darks[::order], lambda dark: NO_DYNAMICS)
    assert with_suppression / NANO == pytest.approx(1.0)
    assert without / NANO == pytest.approx(24.0, rel=0.01)
    assert reduction == pytest.approx(24.0, rel=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_dark_fpn_reduction_of_known_spread(order):
    darks = (np.array([276, 324, 276, 324]) * NANO)[::order]
    reduction, spread = model.dark_fpn_reduction(darks, 4 * NANO)
    assert spread / NANO == pytest.approx(24.0)
    assert reduction == pytest.approx(6.0)


@pytest.mark.parametrize("darks, with_suppression", [([300 * NANO], 4 * NANO), ([276 * NANO, math.nan], 4 * NANO),
                                                     ([276 * NANO, 324 * NANO], 0.0), ([276 * NANO, 324 * NANO], -4 * NANO)])
def test_garbled_dark_fpn_input_fails(darks, with_suppression):
    with pytest.raises(model.ModelInputError):
        model.dark_fpn_reduction(darks, with_suppression)


def test_pixel_memory_offset_returns_a_fifth():
    dark = BACKGROUND
    assert model.pixel_residual(pixel(memory_offset=5 * NANO), dark, NO_DYNAMICS) / NANO == pytest.approx(-1.0, abs=1e-3)


def test_equal_pixels_fail_the_fpn():
    darks = np.array([276, 324]) * NANO
    with pytest.raises(model.ModelInputError):
        model.fpn_reduction([pixel(), pixel()], [BACKGROUND, BACKGROUND], lambda dark: NO_DYNAMICS)
    with pytest.raises(model.ModelInputError):
        model.fpn_reduction([pixel()], darks, lambda dark: NO_DYNAMICS)


@pytest.mark.parametrize("order", [1, -1])
def test_dynamic_errors_interpolate_between_backgrounds(order):
    grid = [200 * NANO, 500 * NANO][::order]
    errors = [model.Errors(switch_charge=-2 * NANO), model.Errors(switch_charge=-5 * NANO)][::order]
    values = model.interpolate_frames(grid, errors, 300 * NANO)
    assert values["switch_charge"] / NANO == pytest.approx(-3.0)
    with pytest.raises(model.ModelInputError):
        model.interpolate_frames(grid, errors, 600 * NANO)


@pytest.mark.parametrize("field, value", [("x5_ratio", math.nan), ("memory_gm", 0.0), ("skim", None),
                                          ("x1_ratio", 5.0), ("return_ratio", 1.0)])
def test_garbled_block_figures_fail(field, value):
    with pytest.raises(model.ModelInputError, match=field):
        blocks(**{field: value})


def test_garbled_frame_figure_fails():
    with pytest.raises(model.ModelInputError, match="held"):
        frame(held=math.inf)


def test_a_missing_block_figure_fails():
    values = dataclasses.asdict(blocks())
    del values["keepalive_copy"]
    with pytest.raises(TypeError):
        model.Blocks(**values)


# the bench's reading of ngspice output

def test_log_values_are_read_by_name():
    values = bench.read_log("op1_p1_x5 = 7.0033828e-07\nb1_held    =  2.04e-07 from=  2.6e-05 to=  3.6e-05\n")
    assert values == {"op1_p1_x5": pytest.approx(7.0033828e-07), "b1_held": pytest.approx(2.04e-07)}


@pytest.mark.parametrize("text", [
    "x = 1.0\nError: the calibrated gain is 7 % off\n",
    " meas tran b1_held avg i(v.xb1.vsub_sense) from=41u to=51u failed!\n",
    "op1_p1_x5 = 1.Note: Starting dynamic gmin stepping\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-05\n",
])
def test_an_error_or_garbled_log_fails(text):
    with pytest.raises(bench.BenchError):
        bench.read_log(text)


def test_a_missing_value_fails():
    with pytest.raises(bench.BenchError, match="residual_na"):
        bench.need({"gain_error_pct": 0.1}, "residual_na", "channel_100n")
    with pytest.raises(bench.BenchError, match="residual_na"):
        bench.need({"residual_na": math.nan}, "residual_na", "channel_100n")


def test_a_missing_header_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    with pytest.raises(bench.BenchError, match="no such file"):
        bench.Runner(tmp_path, tmp_path / "header.spice", netlist)


def test_includes_are_written_out_and_the_sequencer_linked(tmp_path):
    (tmp_path / "inner.inc").write_text('.model seq d_cosim sim_args=["$ROOT/build/rtl/sequencer.vvp"]\n')
    (tmp_path / "outer.sp").write_text("* outer\n.include inner.inc\n.include /opt/kit/models.spice\n")
    lines = bench.expand(tmp_path / "outer.sp", tmp_path)
    assert lines == ["* outer", '.model seq d_cosim sim_args=["./sequencer.vvp"]', ".include /opt/kit/models.spice"]
    with pytest.raises(bench.BenchError, match="no such deck"):
        bench.expand(tmp_path / "missing.sp")


def test_the_bench_refuses_to_run_without_its_corner(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        bench.main([])
    assert "run under signoff" in capsys.readouterr().err
