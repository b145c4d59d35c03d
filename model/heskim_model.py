"""heskim residual model"""

import dataclasses
import math

import numpy as np
from scipy.constants import Boltzmann

MEMORY_CAPACITANCE = 1e-12
RETURN_RATIO = 0.2


class ModelInputError(ValueError):
    pass


def require_finite(record, what):
    for field in dataclasses.fields(record):
        value = getattr(record, field.name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelInputError(f"{what} figure {field.name} is {value!r}, not a finite number")


@dataclasses.dataclass(frozen=True)
class Blocks:
    """Static block figures at one background, in amperes, volts and siemens.

    x5_ratio is x5 over five times the diode current at the memorise level, and
    x1_ratio is x1 over the diode current at the integrate level. The 1:5 return is
    return_memorise with no memory current, and return_held at held_reference with
    the slope return_ratio around it. memory_gate is the memory's gate voltage
    while it carries stored_reference in memorise.
    """

    background: float
    skim: float
    x5_ratio: float
    x1_ratio: float
    keepalive_sink: float
    keepalive_copy: float
    return_memorise: float
    return_held: float
    held_reference: float
    return_ratio: float
    memory_gm: float
    memory_gate: float
    stored_reference: float

    def __post_init__(self):
        require_finite(self, "block")
        positive = ("background", "skim", "x5_ratio", "x1_ratio", "keepalive_sink", "keepalive_copy",
                    "return_memorise", "return_held", "held_reference", "return_ratio", "memory_gm", "stored_reference")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ModelInputError(f"block figure {name} must be positive, got {getattr(self, name):.4g}")
        for name in ("x5_ratio", "x1_ratio"):
            if not 0.8 < getattr(self, name) < 1.2:
                raise ModelInputError(f"{name} {getattr(self, name):.4g} is no mirror ratio near 1")
        if not 0.15 < self.return_ratio < 0.25:
            raise ModelInputError(f"return_ratio {self.return_ratio:.4g} is no 1:5 ratio")


@dataclasses.dataclass(frozen=True)
class Frame:
    """Figures of the memorise block's frame 2 at one background.

    Gate voltages of the memory just before MEM opens (gate_h9), after it opened
    (gate_open), after SUB closed (gate_sub) and averaged over integration
    (gate_integrate); averages over integration of the held memory current, the 1:5
    return into XIN and x1 into VINT.
    """

    gate_h9: float
    gate_open: float
    gate_sub: float
    gate_integrate: float
    held: float
    return_integrate: float
    x1_integrate: float

    def __post_init__(self):
        require_finite(self, "frame")
        for name in ("held", "return_integrate", "x1_integrate"):
            if getattr(self, name) <= 0:
                raise ModelInputError(f"frame figure {name} must be positive, got {getattr(self, name):.4g}")


# Terms in the order in which they are switched on; each is the change of the residual
TERMS = (
    "x5_ratio",
    "memory_settling",
    "switch_charge",
    "drain_coupling",
    "memory_droop",
    "memory_rest",
    "return_ratio",
    "trickle_share",
    "return_settling",
    "x1_ratio",
    "keepalive",
    "input_settling",
)


@dataclasses.dataclass(frozen=True)
class Errors:
    """Each error of the channel as a number; Errors() is the ideal channel."""

    x5_ratio: float = 1.0
    memory_settling: float = 0.0
    switch_charge: float = 0.0
    drain_coupling: float = 0.0
    memory_droop: float = 0.0
    memory_rest: float = 0.0
    return_ratio: float = RETURN_RATIO
    trickle_integrate: float | None = None
    return_settling: float = 0.0
    x1_ratio: float = 1.0
    keepalive_copy: float | None = None
    input_settling: float = 0.0


def memorise_current(background, skim, return_memorise):
    """Current in MIN while memorising: the 1:5 output carries only its trickle share."""
    return background - skim - return_memorise


def memory_parts(blocks, frame, stored):
    """Memory error split by the gate voltage at each step, in amperes of held current."""
    settled = blocks.memory_gate + (stored - blocks.stored_reference) / blocks.memory_gm
    gm = blocks.memory_gm
    parts = {
        "memory_settling": gm * (frame.gate_h9 - settled),
        "switch_charge": gm * (frame.gate_open - frame.gate_h9),
        "drain_coupling": gm * (frame.gate_sub - frame.gate_open),
        "memory_droop": gm * (frame.gate_integrate - frame.gate_sub),
    }
    parts["memory_rest"] = frame.held - stored - sum(parts.values())
    return parts


def channel_errors(blocks, frame):
    """The channel's errors at one background from its block and frame figures."""
    trickle_memorise = blocks.return_memorise / blocks.return_ratio
    stored = 5 * blocks.x5_ratio * memorise_current(blocks.background, blocks.skim, blocks.return_memorise)
    memory = memory_parts(blocks, frame, stored)
    trickle_integrate = blocks.return_held / blocks.return_ratio - blocks.held_reference
    return_static = blocks.return_ratio * (frame.held + trickle_integrate)
    diode = blocks.background + blocks.keepalive_sink - blocks.skim - frame.return_integrate
    return Errors(
        x5_ratio=blocks.x5_ratio,
        return_ratio=blocks.return_ratio,
        trickle_integrate=trickle_integrate,
        return_settling=frame.return_integrate - return_static,
        x1_ratio=blocks.x1_ratio,
        keepalive_copy=blocks.keepalive_copy,
        input_settling=frame.x1_integrate - blocks.x1_ratio * diode,
        **memory,
    ), trickle_memorise


def residual(background, skim, keepalive_sink, trickle_memorise, errors):
    """Residual current into VINT over integration, in amperes (positive: background left).

    The memory stores x5 while the 1:5 output carries its trickle share, holds it with
    its errors, and the 1:5 mirror returns a fifth of it plus the trickle to XIN.
    """
    trickle_integrate = trickle_memorise if errors.trickle_integrate is None else errors.trickle_integrate
    keepalive_copy = keepalive_sink if errors.keepalive_copy is None else errors.keepalive_copy
    return_memorise = errors.return_ratio * trickle_memorise
    stored = 5 * errors.x5_ratio * memorise_current(background, skim, return_memorise)
    held = stored + errors.memory_settling + errors.switch_charge + errors.drain_coupling + errors.memory_droop + errors.memory_rest
    returned = errors.return_ratio * (held + trickle_integrate) + errors.return_settling
    diode = background + keepalive_sink - skim - returned
    return errors.x1_ratio * diode - keepalive_copy + errors.input_settling


def _switched_on(actual, names):
    """Errors with the named terms taken from actual and the rest ideal."""
    fields = {
        "x5_ratio": ("x5_ratio",), "memory_settling": ("memory_settling",), "switch_charge": ("switch_charge",),
        "drain_coupling": ("drain_coupling",), "memory_droop": ("memory_droop",), "memory_rest": ("memory_rest",),
        "return_ratio": ("return_ratio",), "trickle_share": ("trickle_integrate",),
        "return_settling": ("return_settling",), "x1_ratio": ("x1_ratio",), "keepalive": ("keepalive_copy",),
        "input_settling": ("input_settling",),
    }
    chosen = {field: getattr(actual, field) for name in names for field in fields[name]}
    return Errors(**chosen)


def terms(background, skim, keepalive_sink, trickle_memorise, errors):
    """Each term's share of the residual, switched on in the order of TERMS; they add up to the residual."""
    shares = {}
    before = residual(background, skim, keepalive_sink, trickle_memorise, Errors())
    for index, name in enumerate(TERMS):
        after = residual(background, skim, keepalive_sink, trickle_memorise, _switched_on(errors, TERMS[: index + 1]))
        shares[name] = after - before
        before = after
    return shares


def model_residual(blocks, frame):
    """Model residual and its terms at one background."""
    errors, trickle_memorise = channel_errors(blocks, frame)
    total = residual(blocks.background, blocks.skim, blocks.keepalive_sink, trickle_memorise, errors)
    return total, terms(blocks.background, blocks.skim, blocks.keepalive_sink, trickle_memorise, errors)


def agreement_ratio(background, model, transistor):
    """|model - transistor| over the larger of 0.5 % of background and 0.5 nA."""
    if background <= 0:
        raise ModelInputError(f"background {background!r} must be positive")
    return abs(model - transistor) / max(0.005 * background, 0.5e-9)


def worst_agreement(points):
    """The worst agreement ratio over (background, model, transistor) points, and its background."""
    if not points:
        raise ModelInputError("no background to compare")
    ratios = [(agreement_ratio(*point), point[0]) for point in points]
    return max(ratios)


def sampled_noise(memory_gm, kelvin, capacitance=MEMORY_CAPACITANCE):
    """RMS current at XIN from the memory's kT/C, returned through 1:5."""
    if memory_gm <= 0 or kelvin <= 0 or capacitance <= 0:
        raise ModelInputError("gm, temperature and capacitance must be positive")
    return memory_gm * math.sqrt(Boltzmann * kelvin / capacitance) * RETURN_RATIO


def dark_currents(mean, nonuniformity, count, seed):
    """Pixel dark currents, a seeded normal draw scaled to exactly the mean and relative sigma."""
    if count < 2 or mean <= 0 or nonuniformity <= 0:
        raise ModelInputError("need two pixels or more, a positive mean and a positive nonuniformity")
    draw = np.random.default_rng(seed).standard_normal(count)
    draw = (draw - draw.mean()) / draw.std()
    return mean * (1 + nonuniformity * draw)


def interpolate_frames(backgrounds, errors_list, background):
    """Dynamic errors at one background, linear between the characterised backgrounds."""
    order = np.argsort(backgrounds)
    grid = np.asarray(backgrounds, dtype=float)[order]
    if not grid[0] <= background <= grid[-1]:
        raise ModelInputError(f"background {background:.4g} A lies outside the characterised {grid[0]:.4g} to {grid[-1]:.4g} A")
    dynamic = ("memory_settling", "switch_charge", "drain_coupling", "memory_droop", "memory_rest", "return_settling", "input_settling")
    values = {}
    for name in dynamic:
        column = np.array([getattr(errors_list[index], name) for index in order])
        values[name] = float(np.interp(background, grid, column))
    return values


@dataclasses.dataclass(frozen=True)
class Pixel:
    """One pixel's own draw of the static blocks at the FPN background.

    return_ratio is the nominal slope of the 1:5 return around held_reference, and
    memory_offset is the pixel's held-current error less the mean of all pixels.
    """

    skim: float
    x5_ratio: float
    x1_ratio: float
    keepalive_sink: float
    keepalive_copy: float
    return_memorise: float
    return_held: float
    held_reference: float
    return_ratio: float
    memory_offset: float

    def __post_init__(self):
        require_finite(self, "pixel")


def pixel_residual(pixel, dark, dynamic):
    """Residual of one pixel with its own static blocks and the nominal dynamic errors at its dark current."""
    trickle_memorise = pixel.return_memorise / pixel.return_ratio
    trickle_integrate = pixel.return_held / pixel.return_ratio - pixel.held_reference
    errors = Errors(
        x5_ratio=pixel.x5_ratio,
        memory_settling=dynamic["memory_settling"],
        switch_charge=dynamic["switch_charge"],
        drain_coupling=dynamic["drain_coupling"],
        memory_droop=dynamic["memory_droop"],
        memory_rest=dynamic["memory_rest"] + pixel.memory_offset,
        return_ratio=pixel.return_ratio,
        trickle_integrate=trickle_integrate,
        return_settling=dynamic["return_settling"],
        x1_ratio=pixel.x1_ratio,
        keepalive_copy=pixel.keepalive_copy,
        input_settling=dynamic["input_settling"],
    )
    return residual(dark, pixel.skim, pixel.keepalive_sink, trickle_memorise, errors)


def pixel_unsuppressed(pixel, dark):
    """Current into VINT with skim and memory off: the dark current and keep-alive through x1, less the copy."""
    return pixel.x1_ratio * (dark + pixel.keepalive_sink) - pixel.keepalive_copy


def fpn_reduction(pixels, darks, dynamic_at):
    """FPN without suppression over FPN with it, and both FPNs (rms across pixels, amperes)."""
    if len(pixels) != len(darks) or len(pixels) < 2:
        raise ModelInputError(f"{len(pixels)} pixels against {len(darks)} dark currents")
    suppressed = np.array([pixel_residual(pixel, dark, dynamic_at(dark)) for pixel, dark in zip(pixels, darks)])
    plain = np.array([pixel_unsuppressed(pixel, dark) for pixel, dark in zip(pixels, darks)])
    without, with_suppression = float(plain.std()), float(suppressed.std())
    if with_suppression <= 0:
        raise ModelInputError("every pixel has the same residual, so the FPN with suppression is zero")
    return without / with_suppression, without, with_suppression


def dark_fpn_reduction(darks, with_suppression):
    """The dark-current spread alone (rms across pixels) over the FPN with suppression, and that spread."""
    darks = np.asarray(darks, dtype=float)
    if darks.size < 2 or not np.all(np.isfinite(darks)):
        raise ModelInputError(f"need two finite dark currents or more, got {darks.size}")
    if not math.isfinite(with_suppression) or with_suppression <= 0:
        raise ModelInputError(f"the FPN with suppression must be positive, not {with_suppression}")
    spread = float(darks.std())
    return spread / with_suppression, spread
