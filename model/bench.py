"""heskim model bench"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import heskim_model as model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BACKGROUNDS = (100e-9, 200e-9, 500e-9, 1e-6)
FPN_BACKGROUND = 300e-9
FPN_PIXELS = 16
FPN_NONUNIFORMITY = 0.08
FPN_SEED = 20261221
KEEPALIVE = 75e-9
TRICKLE_SHARE = 15e-9

# frame 2 of the memorise block: h0 at 35 us
H9 = 39.5e-6
H12 = 41e-6
FRAME_END = 51e-6


class BenchError(RuntimeError):
    pass


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def suffix(background):
    return f"{background * 1e9:.0f}n" if background < 1e-6 else f"{background * 1e6:.0f}u"


def expand(path, root=ROOT):
    """Deck text with the includes under root written out, and the sequencer linked here."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such deck")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r'(?i)^\s*\.include\s+"?([^"\s]+)"?\s*$', line)
        if match:
            target = (path.parent / match[1]).resolve()
            if Path(root).resolve() in target.parents:
                lines += expand(target, root)
                continue
        # ngspice lowers the case of a path in sim_args, so the sequencer is linked into the run folder.
        lines.append(line.replace("$ROOT/build/rtl/sequencer.vvp", "./sequencer.vvp"))
    return lines


# Lines of an ngspice log that make its results worthless
FAILURE = re.compile(r"(?i)^(error|fatal)\b|failed!|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                     r"no such command|is not a valid .* line|^undefined parameter|unable to open|^too (few|many) parameters")


def read_log(text):
    """Values that ngspice printed as 'name = number', the last of each; raise on any error or failed measure."""
    problems = []
    values = {}
    for line in text.splitlines():
        stripped = line.strip()
        if FAILURE.search(stripped):
            problems.append(stripped[:200])
            continue
        match = re.match(r"^([A-Za-z_][\w.#\[\]@]*)\s*=\s*(\S+)", stripped)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                problems.append(f"not a number: {stripped[:120]}")
    if problems:
        raise BenchError("; ".join(problems[:3]))
    return values


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")

    def run(self, name, body, mismatch=False):
        """Run one deck at this corner in a folder of its own and return its printed values."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        link = folder / "sequencer.vvp"
        if not link.exists():
            link.symlink_to(ROOT / "build/rtl/sequencer.vvp")
        lines = [f"* heskim model, {name}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        if mismatch:
            lines.append(".param MC_MM_SWITCH=1")
        deck = folder / f"{name}.sp"
        deck.write_text("\n".join(lines + body + [".end", ""]))
        log = folder / f"{name}.log"
        progress(f"running {name}")
        before = _children_cpu()
        with open(log, "w") as output:
            # Without stdbuf a message on stderr can land in the middle of a printed number.
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        progress(f"{name} took {_children_cpu() - before:.1f} s of CPU")
        if done.returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {done.returncode}; see {log}")
        try:
            values = read_log(text)
        except BenchError as error:
            raise BenchError(f"{name}: {error}; see {log}") from None
        if "doing analysis" not in text.lower():
            raise BenchError(f"{name}: ngspice ran no analysis; see {log}")
        return values


def need(values, name, deck):
    value = values.get(name.lower())
    if value is None or not math.isfinite(value):
        raise BenchError(f"{deck}: the log prints no finite value for {name}")
    return value


def static_estimates(background):
    """Operating points for the static decks: the diode current while memorising and the held current."""
    memorise = background / 2 - TRICKLE_SHARE
    return memorise, 5 * memorise


def block_deck(instances, steps, probes):
    """Deck body: instances {name: line after the instance name}, steps [(step, alter lines)], probes {probe: expression with {name}}."""
    body = expand(ROOT / "benches/model_blocks.inc") + [
        "vbias_supply BIAS_VDD 0 {vdd}",
        "vbias_enable BIAS_EN 0 {vdd}",
        "xbias BIAS_EN 0 NB NC PB PC BIAS_VDD 0 bias",
    ]
    body += [f"x{name} {line}" for name, line in instances.items()]
    body += [".control", "set num_threads=1"]
    for step, alters in steps:
        body += alters + ["op"]
        for name in instances:
            for probe, expression in probes.items():
                body += [f"let {step}_{name}_{probe} = {expression.format(name=name)}", f"print {step}_{name}_{probe}"]
    body.append(".endc")
    return body


def skim_setting(tag, target):
    return [f"xsetting_{tag} SET_{tag} SETTING_VDD skim_setting target={target:.6g}",
            f"bskim_{tag} SKIMS_{tag} 0 v = max(v(SETTING_VDD) - v(SET_{tag}), 0)"]


def run_blocks(runner, prefix, levels, x5_levels, mismatch, slope=True):
    """Static figures of every block at each level {name: (memorise current, held current, skim node)}."""
    mirror = runner.run(f"{prefix}_mirror", block_deck(
        {name: f"NB NC PB PC model_mirror input={memorise:.6g} x5_level={x5_levels[name]:.6g}"
         for name, (memorise, _, _) in levels.items()},
        [("op1", []), ("op2", [f"alter i.x{name}.iinput dc = {KEEPALIVE:.6g}" for name in levels])],
        {"x1": "v.x{name}.vx1#branch", "x5": "v.x{name}.vx5#branch"}), mismatch)
    steps = [("op1", []), ("op2", [f"alter i.x{name}.iheld dc = 0" for name in levels])]
    if slope:
        steps.append(("op3", [f"alter i.x{name}.iheld dc = {1.05 * held:.6g}" for name, (_, held, _) in levels.items()]))
    returned = runner.run(f"{prefix}_return", block_deck(
        {name: f"NB NC PB PC model_return held={held:.6g}" for name, (_, held, _) in levels.items()},
        steps, {"return": "v.x{name}.vxin#branch"}), mismatch)
    keepalive = runner.run(f"{prefix}_keepalive", block_deck(
        {name: "NB NC PB PC model_keepalive" for name in levels},
        [("op1", [])], {"sink": "-v.x{name}.vxin#branch", "copy": "-v.x{name}.vvint#branch"}), mismatch)
    settings = {skims: target for _, (_, _, (skims, target)) in levels.items()}
    skim_body = [line for skims, target in settings.items() for line in skim_setting(skims, target)]
    skim = runner.run(f"{prefix}_skim", skim_body + block_deck(
        {name: f"SKIMS_{skims} model_skim" for name, (_, _, (skims, _)) in levels.items()},
        [("op1", [])], {"skim": "v.x{name}.vxin#branch"}), mismatch)

    figures = {}
    # read each level's figures from the four decks
    for name, (memorise, held, _) in levels.items():
        def get(values, deck, step, probe):
            return need(values, f"{step}_{name}_{probe}", f"{prefix}_{deck}")

        figures[name] = dict(
            skim=get(skim, "skim", "op1", "skim"),
            x5_ratio=get(mirror, "mirror", "op1", "x5") / (5 * memorise),
            x1_ratio=get(mirror, "mirror", "op2", "x1") / KEEPALIVE,
            keepalive_sink=get(keepalive, "keepalive", "op1", "sink"),
            keepalive_copy=get(keepalive, "keepalive", "op1", "copy"),
            return_memorise=get(returned, "return", "op2", "return"),
            return_held=get(returned, "return", "op1", "return"),
            held_reference=held,
        )
        if slope:
            figures[name]["return_ratio"] = (get(returned, "return", "op3", "return") - figures[name]["return_held"]) / (0.05 * held)
    return figures


def run_memory(runner, levels):
    """Gate voltage and transconductance of the memory at each level's stored estimate."""
    instances = {}
    for name, (memorise, _, _) in levels.items():
        instances[name] = f"NB NC PB PC model_memory stored={5 * memorise:.6g}"
        instances[f"{name}_up"] = f"NB NC PB PC model_memory stored={5.1 * memorise:.6g}"
    values = runner.run("memory", block_deck(instances, [("op1", [])], {"gate": "v(x{name}.xmemory.mg)"}))
    figures = {}
    for name, (memorise, _, _) in levels.items():
        gate, gate_up = need(values, f"op1_{name}_gate", "memory"), need(values, f"op1_{name}_up_gate", "memory")
        if gate_up <= gate:
            raise BenchError(f"memory: the gate of {name} did not rise with its current ({gate:.6g} to {gate_up:.6g} V)")
        figures[name] = dict(memory_gate=gate, memory_gm=0.1 * memorise / (gate_up - gate), stored_reference=5 * memorise)
    return figures


def frames_deck(skims):
    body = expand(ROOT / "benches/model_frames.inc")
    ports = "VDD VDDD REFS DRET L_EN L_MEM L_DUMP L_SUB L_KA L_TSEL"
    for background in BACKGROUNDS:
        body.append(f"xb{suffix(background)} {ports} model_frames background={background:.6g} skim_current={skims[background]:.6g}")
    body += [".control", "set num_threads=1", "tran 100n 51u"]
    for background in BACKGROUNDS:
        name = f"b{suffix(background)}"
        gate = f"v(x{name}.xmemory.mg)"
        body += [
            f"meas tran {name}_gate_h9 find {gate} at={H9 - 50e-9:.6g}",
            f"meas tran {name}_gate_open find {gate} at={H9 + 450e-9:.6g}",
            f"meas tran {name}_gate_sub find {gate} at={H12 - 100e-9:.6g}",
            f"meas tran {name}_gate_integrate avg {gate} from={H12:.6g} to={FRAME_END:.6g}",
            f"meas tran {name}_held avg i(v.x{name}.vsub_sense) from={H12:.6g} to={FRAME_END:.6g}",
            f"meas tran {name}_return_integrate avg i(v.x{name}.vreturn_sense) from={H12:.6g} to={FRAME_END:.6g}",
            f"meas tran {name}_x1_integrate avg i(v.x{name}.vint) from={H12:.6g} to={FRAME_END:.6g}",
        ]
    body.append(".endc")
    return body


def memories_deck(stored):
    """Every pixel's memory through one memorise, on one shared bias and shared SUB and DUMP shifters."""
    body = expand(ROOT / "benches/model_memories.inc")
    for index in range(1, FPN_PIXELS + 1):
        body.append(f"xm{index} VDD VDDD L_MEM DUMP5 DUMPB5 SUB5 SUBB5 NB NC model_memory_frame stored={stored:.6g}")
    body += [".control", "set num_threads=1", "tran 100n 25.5u"]
    for index in range(1, FPN_PIXELS + 1):
        body.append(f"meas tran m{index}_supply avg i(v.xm{index}.vsubout) from=20.5u to=25.5u")
    body.append(".endc")
    return body


def channel_deck(background):
    return [f".param background={background:.6g}", ".param calibration_frame=3 calibrated=1"] + [
        line for line in expand(ROOT / "benches/residual.inc") if not line.lower().startswith(".param calibration_frame")
    ]


def characterise(runner):
    """Run every deck at this corner and return the model's inputs and the transistor residuals."""
    # characterise each block at the four backgrounds and at the FPN background
    levels = {}
    for background in BACKGROUNDS + (FPN_BACKGROUND,):
        tag = suffix(background)
        levels[f"p{tag}"] = static_estimates(background) + ((tag, background / 2),)
    memory = run_memory(runner, levels)
    statics = run_blocks(runner, "blocks", levels, {name: memory[name]["memory_gate"] for name in levels}, False)
    blocks = {}
    for background in BACKGROUNDS + (FPN_BACKGROUND,):
        name = f"p{suffix(background)}"
        blocks[background] = model.Blocks(background=background, **statics[name], **memory[name])

    # run the memorise block through frames 0 to 2
    values = runner.run("frames", frames_deck({b: blocks[b].skim for b in BACKGROUNDS}))
    frames = {}
    for background in BACKGROUNDS:
        name = f"b{suffix(background)}"
        fields = ("gate_h9", "gate_open", "gate_sub", "gate_integrate", "held", "return_integrate", "x1_integrate")
        frames[background] = model.Frame(**{field: need(values, f"{name}_{field}", "frames") for field in fields})
        if not 0.8 < frames[background].held / blocks[background].stored_reference < 1.2:
            raise BenchError(f"frames: the memory holds {frames[background].held:.4g} A at {suffix(background)}, "
                             f"far from the {blocks[background].stored_reference:.4g} A it should store")

    # draw each pixel's own blocks, with mismatch on
    nominal = blocks[FPN_BACKGROUND]
    memorise, held = static_estimates(FPN_BACKGROUND)
    pixel_levels = {f"q{index}": (memorise, held, ("pixels", FPN_BACKGROUND / 2)) for index in range(1, FPN_PIXELS + 1)}
    statics = run_blocks(runner, "pixels", pixel_levels, {name: nominal.memory_gate for name in pixel_levels}, True, slope=False)

    values = runner.run("memories", memories_deck(nominal.stored_reference), mismatch=True)
    errors = []
    for index in range(1, FPN_PIXELS + 1):
        # SUBOUT's source delivers the held current, so its own current is the negative of it.
        held = -need(values, f"m{index}_supply", "memories")
        if not 0.8 < held / nominal.stored_reference < 1.2:
            raise BenchError(f"memories: pixel {index} holds {held:.4g} A of {nominal.stored_reference:.4g} A")
        errors.append(held - nominal.stored_reference)
    mean_error = sum(errors) / len(errors)
    pixels = [model.Pixel(return_ratio=nominal.return_ratio, memory_offset=error - mean_error, **statics[name])
              for name, error in zip(pixel_levels, errors)]

    # read frame 2 of the whole channel, gain checked by the calibration frame
    transistor = {}
    for background in BACKGROUNDS:
        deck = f"channel_{suffix(background)}"
        values = runner.run(deck, channel_deck(background))
        gain_error = need(values, "gain_error_pct", deck)
        if abs(gain_error) > 5:
            raise BenchError(f"{deck}: calibrated gain {gain_error:.3g} % off, more than 5 %")
        transistor[background] = need(values, "residual_na", deck) * 1e-9
    return blocks, frames, pixels, transistor


def figures(blocks, frames, pixels, transistor, kelvin):
    """Every figure that the bench prints, by name."""
    out = {}
    points = []
    errors_list = []

    # compare the model with the transistors at each background
    for background in BACKGROUNDS:
        tag = suffix(background)
        total, shares = model.model_residual(blocks[background], frames[background])
        errors_list.append(model.channel_errors(blocks[background], frames[background])[0])
        points.append((background, total, transistor[background]))
        out[f"residual_model_{tag}_na"] = total * 1e9
        out[f"residual_transistor_{tag}_na"] = transistor[background] * 1e9
        out[f"agreement_{tag}"] = model.agreement_ratio(background, total, transistor[background])
        for name, value in shares.items():
            out[f"term_{name}_{tag}_na"] = value * 1e9
    out["agreement_ratio"], _ = model.worst_agreement(points)

    # spread the dark current over the pixels, with the dynamic errors of their backgrounds
    darks = model.dark_currents(FPN_BACKGROUND, FPN_NONUNIFORMITY, FPN_PIXELS, FPN_SEED)
    reduction, without, with_suppression = model.fpn_reduction(
        pixels, darks, lambda dark: model.interpolate_frames(list(BACKGROUNDS), errors_list, dark))
    out["fpn_without_na"] = without * 1e9
    out["fpn_with_na"] = with_suppression * 1e9
    out["fpn_reduction"] = reduction

    # The unsuppressed FPN above holds the x1 mismatch too, so the reduction is also given
    # against the dark-current spread alone.
    reduction_dark, spread = model.dark_fpn_reduction(darks, with_suppression)
    out["fpn_dark_na"] = spread * 1e9
    out["fpn_reduction_dark"] = reduction_dark
    out["sampled_noise_na"] = model.sampled_noise(blocks[FPN_BACKGROUND].memory_gm, kelvin) * 1e9
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the blocks at one corner, run the model against the transistors")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models and corner (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="cells (default $SIGNOFF_NETLIST)")
    parser.add_argument("--temp", default=os.environ.get("SIGNOFF_TEMP"), help="temperature in C (default $SIGNOFF_TEMP)")
    args = parser.parse_args(argv)
    for option in ("folder", "header", "netlist", "temp"):
        if not getattr(args, option):
            parser.error(f"give --{option} or run under signoff")
    try:
        kelvin = float(args.temp) + 273.15
        runner = Runner(args.folder, args.header, args.netlist)
        results = figures(*characterise(runner), kelvin)
    except (BenchError, model.ModelInputError, ValueError) as error:
        print(f"error: model bench: {error}", file=sys.stderr)
        return 1
    # report the CPU time of this corner, ngspice and Icarus included
    children, own = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    results["cpu_s"] = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
