"""The model and lane command benches: block runs, the model, training on it and, for lane, the transistor lane."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import blocks, channel, lane_bench, measure, model, spice, training
from .prbs import prbs

ROOT = Path(__file__).resolve().parent.parent
SHORT_BITS = 1_000_000
RUN_SEED = 2
BATHTUB_STEP = 1e-12


def show(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def load_channel(name):
    """The channel's S21 with its delay cut to the lane bench's, modulo one clock period."""
    folder = ROOT / "build" / "channels"
    frequency, s21 = channel.load_s21(folder / f"{name}.npz")
    try:
        summary = json.loads((folder / f"{name}.json").read_text())
        delay, delay_mod = float(summary["delay_s"]), float(summary["delay_mod_s"])
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"the {name} channel's summary can't be read: {error}; run make channels") from None
    return frequency, model.channel_with_lane_delay(frequency, s21, delay, delay_mod)


def noise_parts(front_end, code):
    """The pads' noise carried to the slicer input at an EQ code, and the LA's own from its .noise run."""
    if front_end.la_noise is None:
        raise model.ModelError("the front end has no figure from the LA's noise run")
    return model.noise_rms(front_end, code), front_end.la_noise


def conditions_for(front_end, code, dac_code=None):
    """Noise and jitter that the model assumes at an EQ code, with the slicer after trim.

    The pads' noise and the LA's own are independent, so they add in power.
    """
    if dac_code is None:
        _, residual = front_end.trim()
    else:
        residual = front_end.offset - dac_code * front_end.dac_lsb
    return model.Conditions(noise=float(np.hypot(*noise_parts(front_end, code))), jitter=model.JITTER_RMS,
                            offset=residual, sensitivity=front_end.sensitivity, limit=front_end.limit,
                            front_limits=front_end.front_limits(code))


class Lane:
    """One channel through the model at one corner: its pulses at every EQ code and the trained codes.

    found is what the RTL's cold training gave (vintre.training).
    """

    def __init__(self, front_end, name, found, bathtub_order=model.BATHTUB_ORDER):
        self.front_end, self.name, self.bathtub_order = front_end, name, bathtub_order
        self.frequency, self.s21 = frequency, s21 = load_channel(name)
        self.pulses = [model.front_end_pulse(front_end, code, frequency, s21) for code in range(model.EQ_CODES)]
        codes = found["codes"]
        dac_code = max((codes["dac_even"], codes["dac_odd"]),
                       key=lambda code: abs(front_end.offset - code * front_end.dac_lsb))
        self.conditions = [conditions_for(front_end, code, dac_code) for code in range(model.EQ_CODES)]
        left, right, _ = found["window"]
        self.training = model.Training(codes["eq"], codes["pi"], (right - left) % model.PHASE_CODES + 1,
                                       left, right)

    @property
    def pulse(self):
        return self.pulses[self.training.eq_code]

    @property
    def condition(self):
        return self.conditions[self.training.eq_code]

    def instants(self):
        return self.front_end.instants(self.training.phase_code)

    def report(self):
        found = self.training
        show(f"{self.name}_eq_code", found.eq_code)
        show(f"{self.name}_phase_code", found.phase_code)
        show(f"{self.name}_window_codes", found.window)
        show(f"{self.name}_window_ui", found.window * model.CLOCK_PERIOD / model.PHASE_CODES / model.UI)
        pads, la = noise_parts(self.front_end, found.eq_code)
        show(f"{self.name}_pad_noise_mv", pads * 1e3)
        show(f"{self.name}_la_noise_mv", la * 1e3)
        show(f"{self.name}_noise_mv", self.condition.noise * 1e3)
        if self.front_end.stage_limits is not None:
            for stage, limit in zip(blocks.STAGES, self.front_end.stage_limits[found.eq_code]):
                show(f"{self.name}_{stage}_limit_mv", float(limit) * 1e3)
        heights = [model.eye_height(model.statistical(self.pulse, instant, self.condition), self.condition)
                   for instant in self.instants()]
        show(f"{self.name}_eye_mv", min(heights) * 1e3)

    def waveform(self):
        """The bathtub's PRBS through the CTLE stages and the LA at the trained EQ code, periodic.

        A period shorter than the pulse response is repeated, which leaves the waveform as it is.
        """
        if not hasattr(self, "_waveform"):
            period = (1 << self.bathtub_order) - 1
            repeats = -(-int(round(self.pulse.span / model.UI)) // period)
            bits = np.tile(model.prbs_bits(self.bathtub_order, period), repeats)
            self._waveform = model.stage_waveform(self.front_end, self.training.eq_code, self.frequency, self.s21, bits)
        return self._waveform

    def bathtubs(self):
        """Each slicer's bathtub around its locked instant on the stage-by-stage waveform, and its opening."""
        found = []
        for instant in self.instants():
            offsets, rates = model.waveform_bathtub(self.waveform(), instant, self.condition, step=BATHTUB_STEP)
            found.append((offsets, rates, model.opening(offsets, rates)))
        return found

    def run_bits(self, count, seed):
        """Errors of count bits of PRBS31 with seeded noise and jitter, at the trained codes."""
        history = 2 * (int(self.pulse.span // model.UI) // 2 + 1)
        bits = model.prbs31(history + count + 200)
        lowpass = model.symbol_lowpass(2.0 * bits - 1, self.pulse.highpass)
        rng = np.random.default_rng(seed)
        return model.count_errors(bits, self.pulse, self.instants(), self.condition, rng, history, count, lowpass)


def block_runs(folder, corner, owner, netlist=None, reuse=False):
    """The block runs at the corner in folder, simulated there, or with reuse taken from an earlier run of
    the same command (owner) in that folder."""
    folder, header, netlist, vdd = spice.prepare(folder, corner, netlist)
    if reuse:
        front_end, figures = blocks.load(folder / "blocks", vdd, owner)
    else:
        front_end, figures = blocks.run_all(folder / "blocks", header, netlist, vdd, owner)
    for name, value in vars(figures).items():
        show(name, value)
    code, residual = front_end.trim()
    show("dac_trim_code", code)
    show("offset_after_trim_mv", residual * 1e3)
    return front_end, header, netlist, vdd


def print_bathtub(lane, rows=9):
    tubs = lane.bathtubs()
    widths = [found[2][0] for found in tubs]
    worst = int(np.argmin(widths))
    offsets, rates, (width, left, right) = tubs[worst]
    print(f"bathtub, {lane.name} channel, {('even', 'odd')[worst]} slicer, offset from the locked instant:")
    for index in np.linspace(0, len(offsets) - 1, rows).astype(int):
        print(f"  {offsets[index] * 1e12:+6.1f} ps  BER {max(rates[index], 1e-300):.2e}")
    show("margin_ui", width / model.UI)
    show("margin_early_ui", left / model.UI)
    show("margin_late_ui", right / model.UI)
    pads, la = noise_parts(lane.front_end, lane.training.eq_code)
    print(f"margin_ui is an estimate at a BER of {model.TARGET_BER:g} on a repeating PRBS{lane.bathtub_order} "
          f"through each CTLE stage's transfer and limit and the LA, with {model.NOISE_RMS * 1e3:g} mV rms of noise "
          f"at the pads (white to {model.NOISE_BAND / 1e9:g} GHz, {pads * 1e3:.3g} mV at the slicer), the LA's own "
          f"{la * 1e3:.3g} mV, {lane.condition.noise * 1e3:.3g} mV in all, and {model.JITTER_RMS * 1e12:g} ps rms of "
          f"random jitter through each sample's slope.")


def rtl_training(front_end, folder, channels=("long", "short"), wake=("short",), trace=None, required=True):
    """Cold training of each channel by the RTL in Icarus around the lane model, and wake where asked.

    With required, a channel that the RTL did not train is an error. Without it, the codes that a failed
    training left are returned with trained false.
    """
    found = training.run_rtl(front_end, folder, trace=trace, channels=channels, wake=wake)
    for name in channels:
        if name not in found:
            raise model.ModelError(f"the RTL run left no result for the {name} channel")
        if required and not found[name].get("trained"):
            raise model.ModelError(f"the RTL did not train the {name} channel: {failure(found[name])}")
    return found


def failure(entry):
    return f"status 0x{entry.get('status', 0):04x} ({entry.get('cause')}) after {entry.get('train_us', 0):.4g} us"


def lane_codes(found):
    """A training's codes as the transistor lane takes them: eq, pi, dac_e and dac_o."""
    codes = found["codes"]
    return {"eq": codes["eq"], "pi": codes["pi"], "dac_e": codes["dac_even"], "dac_o": codes["dac_odd"]}


def rtl_codes(front_end, folder, channel="long"):
    """The codes that the RTL trains on a channel at this front end's corner."""
    return lane_codes(rtl_training(front_end, folder, channels=(channel,), wake=())[channel])


def show_rtl(name, found):
    codes = found["codes"]
    show(f"{name}_dac_even", codes["dac_even"])
    show(f"{name}_dac_odd", codes["dac_odd"])
    if found["misses"]:
        print(f"{name} channel, trained codes against the lane model's window: " + "; ".join(found["misses"]))


def run_model(args):
    folder = Path(args.out or spice.setting("DIR", ROOT / "build" / "runs" / "model" / args.corner))
    front_end, *_ = block_runs(folder, args.corner, "vintre.bench model", args.netlist, args.reuse)
    print("The EQ, phase and DAC codes below come from the RTL sequencer in Icarus, trained around the lane model "
          f"at this corner ({', '.join(training.SEQUENCE)}).")
    found = rtl_training(front_end, folder / "rtl", required=False)
    short, long = Lane(front_end, "short", found["short"]), Lane(front_end, "long", found["long"], args.bathtub_order)
    # A training that ended in FAIL has no time, so its row gets no figure and fails.
    for name in ("long", "short"):
        if not found[name]["trained"]:
            print(f"the RTL ended the {name} channel's cold training in FAIL: {failure(found[name])}; the figures "
                  f"of that channel below are at the codes that the failed training left")
    if found["long"]["trained"]:
        show("train_us", found["long"]["train_us"])
    if "wake_us" in found["short"]:
        if found["short"]["wake_trained"] and not found["short"]["wake_errors"]:
            show("wake_us", found["short"]["wake_us"])
        else:
            print(f"the short channel's wake ended with status 0x{found['short']['wake_status']:04x} and "
                  f"{found['short']['wake_errors']} checker errors after it")
    short.report()
    show_rtl("short", found["short"])
    long.report()
    show_rtl("long", found["long"])
    if front_end.chain is not None:
        limited, linear = model_la_eyes(front_end, long.frequency, long.s21, lane_codes(found["long"]))
        show("long_la_eye_mv", limited.height * 1e3)
        show("long_la_linear_eye_mv", linear.height * 1e3)

    even, odd = short.run_bits(SHORT_BITS, RUN_SEED)
    show("short_errors", even + odd)
    show("short_bits", SHORT_BITS)
    print(f"short_bits of PRBS31 through the short channel at the codes the RTL trained, with "
          f"{short.condition.noise * 1e3:.3g} mV rms of noise at the slicer and {model.JITTER_RMS * 1e12:g} ps rms "
          f"of jitter, seed {RUN_SEED}")
    print_bathtub(long)
    show("cpu_s", spice.cpu_seconds())


# Comparison with the transistor lane

def lane_record(pattern_bits=lane_bench.PATTERN_BITS):
    """The lane bench's bits and record: PRBS7 from 0, STARTUP of start-up and the pattern after it."""
    stop = lane_bench.stop_time(pattern_bits)
    return prbs(7, int(stop / model.UI) + 2), stop


def linear_waveform(pulse_response, bits, stop):
    """The pulse response superposed on the bits from 0, with the coupling's baseline and no noise."""
    time = np.arange(0, stop, model.TIME_STEP)
    symbols = 2.0 * np.asarray(bits, float) - 1
    linear = np.zeros(len(time))
    for index, symbol in enumerate(symbols):
        linear += symbol * pulse_response.at(time - index * model.UI)
    lowpass = model.symbol_lowpass(symbols, pulse_response.highpass)
    linear -= pulse_response.dc * lowpass[np.minimum((time // model.UI).astype(int), len(symbols) - 1)]
    return time, linear


def model_waveform(front_end, frequency, s21, bits, stop, dac_code, eq_code):
    """The model's slicer input for the bits from 0, with no noise.

    With the CTLE stages the LA's own transfer and its tanh follow the stages' cascade to the LA input.
    Without them the linear sum at the slicer input passes through the LA's tanh alone.
    """
    if front_end.stages is None:
        pulse_response = model.front_end_pulse(front_end, eq_code, frequency, s21)
        time, linear = linear_waveform(pulse_response, bits, stop)
        limited = model.Conditions(limit=front_end.limit).limited(linear)
    else:
        time, la_input = la_waveforms(front_end, frequency, s21, bits, stop, eq_code)[:2]
        la_transfer = front_end.response[eq_code] / front_end.chain[eq_code]
        linear = model.apply_transfer(la_input, front_end.frequency, la_transfer)
        limited = front_end.limit * np.tanh(linear / front_end.limit)
    return time, limited + front_end.la_offset + dac_code * front_end.dac_lsb


def la_waveforms(front_end, frequency, s21, bits, stop, eq_code):
    """The model's LA input for the bits from 0 through the CTLE stages' cascade, and each stage's output."""
    first = model.first_stage_pulse(front_end, eq_code, frequency, s21)
    time, linear = linear_waveform(first, bits, stop)
    la_input, outputs = model.la_input_waveform(front_end, eq_code, linear)
    return time, la_input, outputs


def eye_at_instants(front_end, time, differential, bits, stop, phase_code):
    """The worst of both slicers' eyes on a model waveform, at their effective instants."""
    eyes = []
    for instant in front_end.instants(phase_code):
        instants = instant + model.CLOCK_PERIOD * np.arange(int(stop / model.CLOCK_PERIOD) + 1)
        instants = instants[instants > lane_bench.STARTUP]
        eyes.append(measure.eye(time, differential, instants, bits, model.UI, stride=2))
    return min(eyes, key=lambda found: found.height)


def model_eye(front_end, frequency, s21, codes, pattern_bits=lane_bench.PATTERN_BITS):
    """The eye that the lane bench takes, on the model's waveform: worst of both slicers at their instants."""
    bits, stop = lane_record(pattern_bits)
    time, differential = model_waveform(front_end, frequency, s21, bits, stop, codes["dac_e"], codes["eq"])
    return eye_at_instants(front_end, time, differential, bits, stop, codes["pi"])


def model_la_eyes(front_end, frequency, s21, codes, pattern_bits=lane_bench.PATTERN_BITS):
    """The model's eye at the LA input at the slicers' instants, through the CTLE stages and without limiting."""
    bits, stop = lane_record(pattern_bits)
    time, linear = linear_waveform(model.la_input_pulse(front_end, codes["eq"], frequency, s21), bits, stop)
    limited = linear
    if front_end.stages is not None:
        limited = la_waveforms(front_end, frequency, s21, bits, stop, codes["eq"])[1]
    return (eye_at_instants(front_end, time, limited, bits, stop, codes["pi"]),
            eye_at_instants(front_end, time, linear, bits, stop, codes["pi"]))


def run_lane_bench(args):
    run_lane = getattr(lane_bench, "run_lane", None)
    if run_lane is None:
        raise SystemExit("vintre.lane_bench has no run_lane, so the transistor lane can't be run")
    folder = Path(args.out or spice.setting("DIR", ROOT / "build" / "runs" / "lane_model" / f"{args.corner}_{args.channel}"))
    front_end, header, netlist, vdd = block_runs(folder, args.corner, "vintre.bench lane", args.netlist)
    print("The EQ, phase and DAC codes below come from the RTL sequencer in Icarus, trained around the lane model "
          f"at this corner (cold training on the {args.channel} channel).")
    found = rtl_training(front_end, folder / "rtl", channels=(args.channel,), wake=())[args.channel]
    lane = Lane(front_end, args.channel, found)
    lane.report()
    show_rtl(args.channel, found)
    codes = lane_codes(found) | {"pd": 0}

    figures = run_lane(folder / "lane", args.corner, args.channel, codes, header, netlist, vdd,
                       aperture=front_end.aperture, pattern_bits=args.bits)
    for name, value in figures.items():
        if isinstance(value, (int, float, np.integer, np.floating)) and not isinstance(value, bool):
            show(name, float(value) if isinstance(value, (float, np.floating)) else int(value))

    eye = model_eye(front_end, lane.frequency, lane.s21, codes, args.bits)
    transistor = float(figures["eye_mv"])
    if not transistor > 0:
        raise SystemExit(f"the transistor eye is {transistor} mV, so the model can't be compared with it")
    show("model_eye_mv", eye.height * 1e3)
    show("model_eye_best_mv", eye.best_height * 1e3)
    show("model_best_phase_ps", eye.best_phase * 1e12)
    show("transistor_eye_mv", transistor)
    show("transistor_best_phase_ps", float(figures["eye_best_phase_ps"]))
    show("model_error_pct", abs(eye.height * 1e3 - transistor) / transistor * 100)

    la_eye, la_linear = model_la_eyes(front_end, lane.frequency, lane.s21, codes, args.bits)
    transistor_la = float(figures["la_eye_mv"])
    if not transistor_la > 0:
        raise SystemExit(f"the transistors' eye at the LA input is {transistor_la} mV, so the model can't be compared with it")
    show("model_la_eye_mv", la_eye.height * 1e3)
    show("model_la_linear_eye_mv", la_linear.height * 1e3)
    show("model_la_error_pct", abs(la_eye.height * 1e3 - transistor_la) / transistor_la * 100)
    show("cpu_s", spice.cpu_seconds())


# Statistical eye plot

def stateye_plot(args):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(args.out or ROOT / "build" / "runs" / "stateye" / args.corner)
    front_end, *_ = block_runs(folder, args.corner, "vintre.bench stateye", args.netlist, args.reuse)
    found = rtl_training(front_end, folder / "rtl", channels=(args.channel,), wake=())[args.channel]
    lane = Lane(front_end, args.channel, found, args.bathtub_order)
    lane.report()
    instant = lane.instants()[0]
    condition = lane.condition
    offsets = np.arange(-model.UI / 2, model.UI / 2 + 0.25e-12, 1e-12)
    locked = model.statistical(lane.pulse, instant, condition)
    top = condition.limited(locked.cursor + np.abs(locked.voltage).max())
    levels = np.linspace(-1.2, 1.2, 241) * top
    linear_levels = condition.linear(levels)
    rates = np.empty((len(levels), len(offsets)))
    for column, offset in enumerate(offsets):
        distribution = model.statistical(lane.pulse, instant + offset, condition)
        ones = model._below(distribution, linear_levels, +1)
        zeros = model._below(distribution, linear_levels, -1, above=True)
        rates[:, column] = 0.5 * (ones + zeros)
    tub_offsets, tub_rates = model.waveform_bathtub(lane.waveform(), instant, condition, step=BATHTUB_STEP)

    figure, (eye_axis, tub_axis) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=80)
    shown = eye_axis.contourf(offsets * 1e12, levels * 1e3, np.log10(np.maximum(rates, 1e-30)),
                              levels=np.arange(-30, 0.5, 2), cmap="viridis")
    eye_axis.contour(offsets * 1e12, levels * 1e3, np.log10(np.maximum(rates, 1e-30)), levels=[-12], colors="w")
    figure.colorbar(shown, ax=eye_axis, label="log10 BER")
    eye_axis.set_xlabel("offset from the locked instant (ps)")
    eye_axis.set_ylabel("slicer threshold (mV differential)")
    eye_axis.set_title(f"{args.corner}, {args.channel} channel, eq {lane.training.eq_code} "
                       f"phase {lane.training.phase_code} (model, linear pulse)", fontsize=8)
    tub_axis.semilogy(tub_offsets * 1e12, np.maximum(tub_rates, 1e-30))
    tub_axis.axhline(model.TARGET_BER, color="grey", linestyle="--", linewidth=1)
    tub_axis.set_xlabel("offset from the locked instant (ps)")
    tub_axis.set_ylabel("BER")
    tub_axis.set_ylim(1e-30, 1)
    tub_axis.set_title(f"bathtub, PRBS{lane.bathtub_order} stage by stage, {lane.condition.noise * 1e3:.3g} mV, "
                       f"{model.JITTER_RMS * 1e12:g} ps rms", fontsize=8)
    tub_axis.grid(alpha=0.3)
    figure.tight_layout()
    Path(args.plot).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.plot)
    print(f"wrote {args.plot}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("model", "lane", "stateye"))
    parser.add_argument("--corner", default=spice.setting("CORNER", "tt"))
    parser.add_argument("--channel", default="long", choices=("short", "long"))
    parser.add_argument("--out", type=Path, help="run folder")
    parser.add_argument("--netlist", type=Path, help="the cells (default: $SIGNOFF_NETLIST, else build/cells)")
    parser.add_argument("--plot", type=Path, help="stateye: the PNG to draw")
    parser.add_argument("--bits", type=int, default=lane_bench.PATTERN_BITS,
                        help="lane: bits of PRBS7 to compare (the CI runs 127)")
    parser.add_argument("--bathtub-order", type=int, default=model.BATHTUB_ORDER,
                        choices=sorted(model.PRBS_TAPS), help="model and stateye: the bathtub's PRBS (default 15)")
    parser.add_argument("--reuse", action="store_true",
                        help="model and stateye: build the model from the block runs that the same command left in "
                             "the run folder")
    args = parser.parse_args(argv)
    try:
        if args.bench == "model":
            run_model(args)
        elif args.bench == "lane":
            run_lane_bench(args)
        else:
            if args.plot is None:
                parser.error("stateye needs --plot")
            stateye_plot(args)
    except (spice.SimulationError, blocks.BlockError, ValueError) as error:
        raise SystemExit(f"{args.bench} bench failed: {error}") from None
    return 0


if __name__ == "__main__":
    sys.exit(main())
