#!/usr/bin/env python3
"""clkbuf phase bench at typical over ten mismatch seeds: even-to-odd spacing and duty cycle."""

import argparse
import concurrent.futures
import pathlib
import statistics
import sys

ROOT = pathlib.Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

from enatrim import rst, spice  # noqa: E402

DECK = ROOT / "benches" / "clkbuf_phase.sp"
TABLE = ROOT / "doc" / "tables" / "clkbuf-mismatch.rst"
CORNER = "typical"
SEEDS = range(1, 11)
FIGURES = ("meas_failed", "spacing_error_ps", "duty_pct", "clk_ib_duty_pct", "clk_i_after_ckp_ps", "power_code0_uw")

# limits at 3 sigma, from the clkbuf row of the plan
SPACING_LIMIT_PS = 20.0
DUTY_LIMIT_PCT = 2.0


def sample(seed, rundir):
    body = DECK.read_text()
    deck = spice.assemble(body, spice.header(CORNER, seed), spice.netlists())
    log = spice.run(deck, rundir / f"seed{seed}")
    found = spice.numbers(log, FIGURES)
    if found["meas_failed"] != 0:
        raise RuntimeError(f"seed {seed}: {found['meas_failed']:g} measurements failed in {rundir / f'seed{seed}'}")
    return found


def spread(values):
    mean = statistics.mean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rundir", required=True, type=pathlib.Path)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--table", action="store_true", help=f"write {TABLE.relative_to(ROOT)}")
    arguments = parser.parse_args()

    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {seed: pool.submit(sample, seed, arguments.rundir) for seed in SEEDS}
        results = {seed: future.result() for seed, future in futures.items()}

    header = ("Seed", "Spacing error (ps)", "clk_i duty (%)", "clk_ib duty (%)", "clk_i after ckp (ps)")
    rows = []
    for seed in SEEDS:
        figures = results[seed]
        rows.append((str(seed), f"{figures['spacing_error_ps']:.2f}", f"{figures['duty_pct']:.2f}",
                     f"{figures['clk_ib_duty_pct']:.2f}", f"{figures['clk_i_after_ckp_ps']:.1f}"))
        print(f"seed {seed}: spacing_error_ps = {figures['spacing_error_ps']:.2f} "
              f"duty_pct = {figures['duty_pct']:.2f} clk_ib_duty_pct = {figures['clk_ib_duty_pct']:.2f}")

    verdicts = []
    summary = []
    for name, key, limit, centre in (("spacing error (ps)", "spacing_error_ps", SPACING_LIMIT_PS, 0.0),
                                     ("clk_i duty (%)", "duty_pct", DUTY_LIMIT_PCT, 50.0),
                                     ("clk_ib duty (%)", "clk_ib_duty_pct", DUTY_LIMIT_PCT, 50.0)):
        mean, sigma, low, high = spread([results[seed][key] for seed in SEEDS])
        met = centre - limit <= low and high <= centre + limit
        verdicts.append(met)
        summary.append((name, f"{mean:.2f}", f"{sigma:.2f}", f"{low:.2f}", f"{high:.2f}",
                        f"{centre - limit:g} to {centre + limit:g}", "met" if met else "not met"))
        print(f"{key}: mean {mean:.2f} sigma {sigma:.2f} 3 sigma {low:.2f} to {high:.2f} "
              f"({'met' if met else 'not met'}, limit {centre - limit:g} to {centre + limit:g})")

    if arguments.table:
        text = (f".. Written by benches/clkbuf_mismatch.py (make clkbuf-mismatch) from the schematic, "
                f"{len(SEEDS)} mismatch seeds at {CORNER}.\n\n"
                "Samples\n-------\n\n" + rst.simple_table(header, rows) +
                "\nSpread\n------\n\n" +
                rst.simple_table(("Figure", "Mean", "Sigma", "Mean - 3 sigma", "Mean + 3 sigma", "Limit", "Result"),
                             summary))
        TABLE.write_text(text)
    return 0 if all(verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
