import argparse
import sys
import time

from . import figures, offset
from .loop import Loop
from .parameters import BANDS, TRIMS, ModelError, ParameterError, Parameters


def show(name, value, form="{:.6g}"):
    print(f"{name} = {form.format(value)}", flush=True)


def command_decay(parameters, options):
    clock = options.clock
    band, trim = options.band, options.trim
    if band is None:
        band, picked_trim = figures.calibration(parameters, clock)
        trim = picked_trim if trim is None else trim
    elif trim is None:
        trim, _ = figures.calibration_trim(parameters, clock, band)
    errors = figures.decay_errors(parameters, clock, band, trim, options.code, options.error, options.cycles)
    rate = figures.decay_per_cycle(errors)
    loop = Loop(parameters, clock_hz=clock, noise=False)
    expected, vctl, gain, current = figures.loop_gain(parameters, loop, band, trim, options.code)
    show("band", band, "{:d}")
    show("trim", trim, "{:d}")
    show("lock_vctl", vctl, "{:.4f}")
    show("line_gain_ns_per_v", gain * 1e9, "{:.4f}")
    show("pump_current_ua", current * 1e6, "{:.4f}")
    show("decay_expected_per_cycle", expected)
    show("decay_per_cycle", rate)
    show("decay_bandwidth_mhz", rate * clock / (2 * 3.141592653589793) / 1e6, "{:.4f}")
    show("step_start_error_ps", errors[0] * 1e12, "{:.3f}")
    show("step_end_error_ps", errors[-1] * 1e12, "{:.3f}")


def command_bandwidth(parameters, options):
    rows = figures.bandwidth_table(parameters)
    for row in rows:
        name = "bandwidth_{:.0f}_band{}_trim{}_code{}_mhz".format(row["clock_hz"] / 1e6, row["band"], row["trim"],
                                                                  row["code"])
        show(name, row["bandwidth_hz"] / 1e6, "{:.4f}")
    values = [row["bandwidth_hz"] / 1e6 for row in rows]
    _, least = figures.worst(values, largest=False)
    _, greatest = figures.worst(values)
    show("bandwidth_min_mhz", least, "{:.4f}")
    show("bandwidth_max_mhz", greatest, "{:.4f}")


def command_inl(parameters, options):
    result = figures.inl(parameters, options.clock)
    if result["calibration"]:
        print(f"inl at band {result['band']} and the start trim {result['trim']}, where the logic leaves them when "
              f"{result['calibration']}", file=sys.stderr, flush=True)
    show("inl_band", result["band"], "{:d}")
    show("inl_trim", result["trim"], "{:d}")
    show("inl_nominal_ps", result["nominal"] * 1e12, "{:.4g}")
    show("inl_up_scale", result["up_scale"], "{:.4f}")
    show("inl_ps", result["inl"] * 1e12, "{:.4g}")


def command_pattern_jitter(parameters, options):
    result = figures.pattern_jitter(parameters, options.clock)
    show("pattern_jitter_code", result["code"], "{:d}")
    show("pattern_jitter_ps", result["jitter"] * 1e12, "{:.4f}")


def command_random_jitter(parameters, options):
    result = figures.random_jitter(parameters, options.clock)
    print("random_jitter_ps is an estimate from the table's noise parameters through the first-order loop, "
          "not a noise simulation", file=sys.stderr)
    show("random_jitter_code", result["code"], "{:d}")
    show("random_jitter_ps", result["jitter"] * 1e12, "{:.4f}")


def command_relock(parameters, options):
    result = figures.relock(parameters)
    show("relock_clock_mhz", result["clock_hz"] / 1e6, "{:.0f}")
    show("relock_code", result["code"], "{:d}")
    show("relock_error_ps", result["error"] * 1e12, "{:+.0f}")
    show("relock_ns", result["relock"] * 1e9, "{:.1f}")


def command_figures(parameters, options):
    # Each figure stands alone, so one that cannot be made leaves the others to be made and printed.
    failed = []
    for name, command, clock in (("bandwidth", command_bandwidth, None), ("inl", command_inl, 2.0e9),
                                 ("pattern_jitter", command_pattern_jitter, 1.6e9),
                                 ("random_jitter", command_random_jitter, 1.6e9), ("relock", command_relock, None)):
        options.clock = clock
        try:
            command(parameters, options)
        except ModelError as error:
            print(f"ratstrobe_model: figures: {name}: {error}", file=sys.stderr, flush=True)
            failed.append(name)
    if failed:
        raise ModelError("not made: " + ", ".join(failed))


def command_offset(parameters, options):
    if options.band is None or options.trim is None:
        raise ParameterError("offset needs --band and --trim")
    result = offset.offset(parameters, options.clock, options.band, options.trim, options.code,
                           options.pump_band, options.pump_trim, options.up_scale, options.path_offset)
    show("offset_band", options.band, "{:d}")
    show("offset_trim", options.trim, "{:d}")
    show("offset_pump_band", result["pump_band"], "{:d}")
    show("offset_pump_trim", result["pump_trim"], "{:d}")
    show("offset_lock_vctl", result["vctl"], "{:.4f}")
    show("offset_pump_current_ua", result["current"] * 1e6, "{:.4f}")
    for name, value in result["parts"].items():
        show(f"offset_{name}_ps", value * 1e12, "{:.4f}")
    show("offset_path_ps", result["path"] * 1e12, "{:.4f}")
    show("offset_loop_ps", result["loop"] * 1e12, "{:.4f}")
    show("offset_ps", result["offset"] * 1e12, "{:.4f}")


COMMANDS = {
    "decay": (command_decay, 2.0e9),
    "bandwidth": (command_bandwidth, None),
    "inl": (command_inl, 2.0e9),
    "pattern_jitter": (command_pattern_jitter, 1.6e9),
    "random_jitter": (command_random_jitter, 1.6e9),
    "relock": (command_relock, None),
    "figures": (command_figures, None),
    "offset": (command_offset, 2.0e9),
}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m ratstrobe_model")
    parser.add_argument("command", choices=sorted(COMMANDS))
    parser.add_argument("parameters")
    parser.add_argument("--clock", type=float, help="clock in Hz")
    parser.add_argument("--band", type=int, choices=range(BANDS))
    parser.add_argument("--trim", type=int, choices=range(TRIMS))
    parser.add_argument("--code", type=int, default=32, choices=range(64))
    parser.add_argument("--error", type=float, default=20e-12, help="phase error in s")
    parser.add_argument("--cycles", type=int, default=200)
    parser.add_argument("--pump-band", type=int, choices=range(BANDS), help="offset: the pump's band, if not --band")
    parser.add_argument("--pump-trim", type=int, choices=range(TRIMS), help="offset: the pump's trim, if not --trim")
    parser.add_argument("--up-scale", type=float, default=1.0, help="offset: factor on the pump's up current")
    parser.add_argument("--path-offset", type=float, default=0.0,
                        help="offset: the placement offset of the selector's paths in s, added to the loop's")
    options = parser.parse_args(arguments)
    handler, clock = COMMANDS[options.command]
    if options.clock is None:
        options.clock = clock
    started = time.monotonic()
    try:
        parameters = Parameters.load(options.parameters)
        handler(parameters, options)
    except ParameterError as error:
        print(f"ratstrobe_model: {error}", file=sys.stderr)
        return 2
    except ModelError as error:
        print(f"ratstrobe_model: {options.command}: {error}", file=sys.stderr)
        return 1
    print(f"ratstrobe_model: {options.command} took {time.monotonic() - started:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
