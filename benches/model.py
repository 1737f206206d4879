#!/usr/bin/env python3
"""Enatrim model bench: block simulations at one corner, then the link model's figures."""

import argparse
import json
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

from enatrim import link, spice  # noqa: E402


SETTLE_START_MV = 40.0
STEP_MV = 20.0
STEP_WORDS = 4000


class BenchError(Exception):
    pass


def setup_from(arguments):
    signoff = {name: os.environ.get(name) for name in
               ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")}
    if any(signoff.values()):
        missing = [name for name, value in signoff.items() if not value]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        return (pathlib.Path(signoff["SIGNOFF_HEADER"]), [pathlib.Path(signoff["SIGNOFF_NETLIST"])],
                signoff["SIGNOFF_CORNER"], pathlib.Path(signoff["SIGNOFF_DIR"]))
    if not arguments.rundir:
        raise BenchError("--rundir is needed outside the sign-off command")
    netlists = sorted((ROOT / "build" / "netlist").glob("*.spice"))
    if not netlists:
        raise BenchError("no leaf netlists in build/netlist, run make netlists")
    return spice.header(arguments.corner), netlists, arguments.corner, pathlib.Path(arguments.rundir).absolute()


def figures(parameters):
    dac = link.tables(parameters)
    results = {"corner": parameters["corner"], "channels": {}}
    for name in link.CHANNELS:
        best, rows = link.channel_summary(parameters, name, dac)
        residue, qsel = link.residue_mv(parameters, name, best["boost"], best["phase_ps"])
        results["channels"][name] = {
            "best": best,
            "boost_codes": rows,
            "residue_mv": residue.tolist(),
            "residue_qsel": qsel,
            "residue_best_mv": float(np.min(residue)),
            "residue_best_cph": int(np.argmin(residue)),
            "voltage_budget_mv": link.voltage_budget(parameters, best, dac),
            "timing_budget_ps": link.timing_budget(parameters, name, best, dac),
            "rate_estimate": link.rate_estimate(parameters, name, best, dac),
            "residue_best_by_boost_mv": [
                float(np.min(link.residue_mv(parameters, name, row["boost"], row["phase_ps"])[0])) for row in rows],
            "lane_clock_delay_ps": (best["phase_ps"] - parameters["clocks"]["clk_s_after_ckp_ps"]) % link.UI_PS,
        }
    results["assumptions"] = {"noise_mv_rms": link.NOISE_MV, "jitter_ps_rms": link.JITTER_PS,
                              "target_rate": link.TARGET_RATE}
    return results


def report(parameters, results):
    cost = parameters["cost"]
    print(f"block simulations: {cost['cpu_s']:.0f} CPU s, {cost['wall_s']:.0f} s wall on {cost['workers']} workers")
    for part, seconds in cost.get("deck_cpu_s", {}).items():
        print(f"deck {part}: {seconds:.0f} CPU s")
    print(f"slicer offset {parameters['slicer']['offset_mv']:.2f} mV, "
          f"sensitivity {parameters['slicer']['sensitivity_mv']:.3g} mV")
    for name, entry in results["channels"].items():
        best = entry["best"]
        print(f"{name}: boost {best['boost']}, sampling phase {best['phase_ps']:.0f} ps, h1 code {best['code']}, "
              f"h0 {best['h0_mv']:.1f} mV, h1 {best['h1_mv']:.1f} mV, residual ISI {best['rest_mv']:.1f} mV, "
              f"eye {best['eye_mv']:.1f} mV")
        rate = entry["rate_estimate"]
        print(f"{name}: residue at clk_cal, best {entry['residue_best_mv']:.1f} mV at cph "
              f"{entry['residue_best_cph']}, rate estimate {'below 1e-30' if rate < 1e-30 else f'{rate:.2g}'}, "
              f"lane clock delay {entry['lane_clock_delay_ps']:.0f} ps")

    logic_figures = results.get("logic")
    if logic_figures:
        for name in ("positive", "negative"):
            for channel in link.CHANNELS:
                entry = logic_figures[name][channel]
                note = "" if entry["settled"] else (f" (never within 10 mV in the offset step, so the row takes "
                                                    f"{entry['words']} word clocks)")
                print(f"{name} start, {channel} channel: qsel {entry['qsel']}, cph {entry['cph']}, trims "
                      f"{entry['trims']}, flags {entry['flags']}, residuals "
                      f"{', '.join(f'{value:.1f}' for value in entry['residuals_mv'])} mV, "
                      f"{entry['words']} word clocks{note}")
        step = logic_figures["step"]
        tracked = "" if step["settle_words"] is not None else ", not tracked to within 10 mV"
        print(f"offset step of {step['step_mv']:g} mV in tracking: trims {step['before']} to {step['after']}, "
              f"residuals {', '.join(f'{value:.1f}' for value in step['residuals_mv'])} mV{tracked}, "
              f"{step['errors']} bit errors in {step['bits']} bits")
        for name in link.CHANNELS:
            entry = logic_figures["trained"][name]
            print(f"{name}: trained boost {entry['boost']} and h1 code {entry['code']}, eye {entry['eye_mv']:.1f} mV "
                  f"against {entry['best_eye_mv']:.1f} mV at the model's best, boost {entry['best_boost']} and code "
                  f"{entry['best_code']} ({entry['loss_pct']:.1f} % lost)")
        print(f"settle_positive_words = {logic_figures['positive']['words']}")
        print(f"settle_negative_words = {logic_figures['negative']['words']}")
        print(f"step_errors = {step['errors']}")
        trained = logic_figures["trained"]
        print(f"train_loss_pct = {worst_loss_pct(trained):.1f}")
        print(f"peak_eye_short_mv = {trained['short']['eye_mv']:.1f}")
        print(f"peak_eye_long_mv = {trained['long']['eye_mv']:.1f}")


def worse_words(channels):
    """The larger settle figure over the channels, since one slice serves both."""
    if set(channels) != set(link.CHANNELS):
        raise BenchError(f"settle figures for {sorted(channels)}, not {sorted(link.CHANNELS)}")
    words = [channels[name]["words"] for name in link.CHANNELS]
    if any(not isinstance(value, int) or value < 0 for value in words):
        raise BenchError(f"settle figures {words} are not word counts")
    return max(words)


def logic_runs(parameters, rundir):
    """The real logic under cocotb on this corner's lane model.

    The +40 and -40 mV starts run the offset step only, on each channel, and each settle figure
    is the worse channel's. A further run on the long channel trains fully and tracks a 20 mV
    offset step during PRBS7, and one more trains fully on the short channel. The eyes at the
    codes of the two full trainings are taken against the model's best.
    """
    import concurrent.futures

    sys.path.insert(0, str(ROOT / "benches"))
    import logic

    runs = {"step": ("long", dict(offsets_mv=logic.DEFAULT_OFFSETS_MV, step_mv=STEP_MV, step_words=STEP_WORDS)),
            "short": ("short", dict(offsets_mv=logic.DEFAULT_OFFSETS_MV))}
    for channel in link.CHANNELS:
        runs[f"positive_{channel}"] = (channel, dict(offsets_mv=[SETTLE_START_MV] * 4, until="lock"))
        runs[f"negative_{channel}"] = (channel, dict(offsets_mv=[-SETTLE_START_MV] * 4, until="lock"))

    def one(name):
        channel, options = runs[name]
        options = dict(options)
        return name, logic.train(parameters, channel, options.pop("offsets_mv"), rundir / f"logic_{name}", **options)

    with concurrent.futures.ThreadPoolExecutor(max_workers=link.side_by_side()) as pool:
        done = dict(pool.map(one, list(runs)))
    figures = {}
    for start in ("positive", "negative"):
        figures[start] = {}
        for channel in link.CHANNELS:
            result = done[f"{start}_{channel}"]
            settled = result["settle_words"]
            figures[start][channel] = {
                "words": result["offset_words"] + 1 if settled is None else settled,
                "settled": settled is not None, "trims": result["offset_trims"], "flags": result["offset_flag"],
                "residuals_mv": result["offset_residuals_mv"], "cph": result["cph"], "qsel": result["qsel"]}
        figures[start]["words"] = worse_words(figures[start])
    step = done["step"]
    if "step_errors" not in step:
        raise RuntimeError("the offset step run ended before tracking")
    figures["step"] = {"step_mv": step["step_mv"], "errors": step["step_errors"], "bits": step["step_bits"],
                       "before": step["step_trims_before"], "after": step["step_trims_after"],
                       "residuals_mv": step["step_residuals_mv"], "settle_words": step["step_settle_words"]}
    figures["trained"] = trained_eyes(parameters, {"long": step, "short": done["short"]})
    return figures


def worst_loss_pct(trained):
    if set(trained) != set(link.CHANNELS):
        raise RuntimeError(f"trained eyes of {sorted(trained)}, not of both channels")
    return max(trained[name]["loss_pct"] for name in link.CHANNELS)


def trained_eyes(parameters, trainings):
    """Eye at each channel's trained boost and h1 code against the model's best over all codes."""
    eyes = {}
    for name in link.CHANNELS:
        training = trainings.get(name)
        if training is None or "boost" not in training or "h1" not in training:
            raise RuntimeError(f"the {name} channel's training ended before tracking")
        if training.get("no_code"):
            print(f"{name}: the search found no error-free code and kept the reset codes")
        eyes[name] = link.training_loss(parameters, name, training["boost"], training["h1"])
    return eyes


def plot(path, parameters, results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9.0, 3.4), dpi=90)
    for panel, name in zip(axes, link.CHANNELS):
        best = results["channels"][name]["best"]
        for boost in range(link.BOOSTS):
            pulse = link.Pulse(parameters, name, boost)
            shown = (pulse.time > best["phase_ps"] - 3 * link.UI_PS) & (pulse.time < best["phase_ps"] + 8 * link.UI_PS)
            panel.plot((pulse.time[shown] - best["phase_ps"]) / link.UI_PS, pulse.values[shown],
                       linewidth=1.6 if boost == best["boost"] else 0.8, label=f"boost {boost}")
        pulse = link.Pulse(parameters, name, best["boost"])
        h, main = pulse.cursors(best["phase_ps"])
        offsets = np.arange(h.size) - main
        keep = offsets <= 8
        panel.plot(offsets[keep], h[keep], "k.", markersize=5)
        panel.axhline(0, color="gray", linewidth=0.5)
        panel.set_xlabel("UI from the sampling instant")
        panel.set_title(f"{name} channel, eye {best['eye_mv']:.0f} mV at boost {best['boost']}", fontsize=9)
        panel.legend(fontsize=7)
    axes[0].set_ylabel("pulse at the slicer inputs (mV)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="block simulations, then the link model")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--rundir")
    parser.add_argument("--parameters", help="also save the parameter set here (JSON)")
    parser.add_argument("--workers", type=int, help="decks run side by side")
    parser.add_argument("--load", help="model a saved parameter set instead of simulating (by hand only)")
    parser.add_argument("--reread", action="store_true",
                        help="read the finished decks in --rundir again instead of simulating (by hand only)")
    parser.add_argument("--plot", help="pulse responses and cursors (png)")
    parser.add_argument("--no-logic", action="store_true",
                        help="leave out the logic runs (by hand only, the rows then have no figures)")
    arguments = parser.parse_args()
    try:
        header, netlists, corner, rundir = setup_from(arguments)
        rundir.mkdir(parents=True, exist_ok=True)
        if (arguments.load or arguments.reread or arguments.no_logic) and os.environ.get("SIGNOFF_DIR"):
            raise BenchError("the sign-off command always simulates the blocks")
        if arguments.load:
            parameters = link.load_parameters(arguments.load)
        elif arguments.reread:
            parameters = link.read_parameters(rundir, corner)
        else:
            parameters = link.measure_parameters(header, netlists, rundir, arguments.workers, corner)
        link.save_parameters(parameters, rundir / "link_parameters.json")
        if arguments.parameters:
            link.save_parameters(parameters, arguments.parameters)
        results = figures(parameters)
        if not arguments.no_logic:
            results["logic"] = logic_runs(parameters, rundir)
        (rundir / "model.json").write_text(json.dumps(results, indent=1) + "\n")
        if arguments.plot:
            plot(arguments.plot, parameters, results)
        report(parameters, results)
    except (BenchError, RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
