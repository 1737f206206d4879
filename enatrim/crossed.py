"""Block benches at the crossed corners, outside sign-off, with a results table."""

import argparse
import concurrent.futures
import csv
import math
import pathlib
import re
import subprocess

from enatrim import headroom, rtl, spice

ROOT = spice.ROOT
CROSSINGS = list(spice.CROSSED)
SKEWED = ["skew_sf", "skew_fs"]

# benches in run order, with the crossings each one is run at
# the skewed crossings go to the blocks with CMOS gates and latches on their signal path; the
# slicer's decisions there are taken by its resolve deck, and its DAC steps follow NMOS mirrors
BENCHES = {
    "bias_dc": [c for c in CROSSINGS if c not in SKEWED],
    "rx_esd_cap": [c for c in CROSSINGS if c not in SKEWED],
    "ctle_ac": [c for c in CROSSINGS if c not in SKEWED],
    "ctle_pulse": [c for c in CROSSINGS if c not in SKEWED],
    "term_powerup": ["slow_cold"],
    "clkbuf_phase": CROSSINGS,
    "clkmux_delay": CROSSINGS,
    "slicer_resolve": CROSSINGS,
    "slicer_threshold": [c for c in CROSSINGS if c not in SKEWED],
    "ctle_slicer_timing": [c for c in CROSSINGS if c not in SKEWED],
    "ctle_headroom": [c for c in CROSSINGS if c not in SKEWED],
    "pd_flags": CROSSINGS,
    "clrpulse": CROSSINGS,
    "dfemux_select": CROSSINGS,
    "dfe_phase_hold": CROSSINGS,
    "deser_word": CROSSINGS,
}

# decks left out of the crossings, each with its block's shortest bench listed above
NOT_CROSSED = {
    "pd_select": "pd_flags is the pd's shortest bench; the two-phase select deck runs at the locked corners (make pd-flags)",
}

# the longest decks start first
LONGEST_FIRST = ("term_powerup", "clkbuf_phase", "deser_word")

# parameters that a deck leaves to its caller, as make passes them
CALLER_PARAMETERS = {
    "term_powerup": lambda: {"reset_words": rtl.parameter("RESET_WORDS")},
}

# figures each bench must print, shown in the table
FIGURES = {
    "bias_dc": ["ctle_ref_ua", "dac_ref_ua", "tail_ma", "dac_unit_ua", "ibias_v", "ibias_headroom_v",
                "sat_min_mv", "startup_us"],
    "rx_esd_cap": ["esd_cap_ff", "esd_cap_100meg_ff"],
    "ctle_ac": ["ctle_ocm_v", "ctle_supply_ma", "dc_gain_db_code0", "peak_db_code0", "peak_db_code1",
                "peak_db_code2", "peak_db_code3", "bandwidth_ghz_code0"],
    "ctle_pulse": ["pulse_peak_mv_code0", "pulse_peak_mv_code1", "pulse_peak_mv_code2",
                   "pulse_peak_mv_code3"],
    "term_powerup": ["zdiff_ohm", "tap_target_v", "term_cm_error_mv", "release_step_mv"],
    "clkbuf_phase": ["meas_failed", "duty_pct", "skew_ps", "clk_i_rise_ps", "cal_after_clk_i_cph0_ps",
                     "cal_after_clk_i_cph63_ps", "cph_step_min_ps", "cph_step_max_ps", "cph_range_ps",
                     "qsel_shift_error_max_ps", "clk_i_shift_cph63_ps", "cal_duty0_pct", "cal_duty63_pct",
                     "power_code0_uw"],
    "clkmux_delay": ["meas_failed", "clk_s_from_data_rise_ps", "clk_s_duty_pct", "clk_s_rise_ps",
                     "late_min_ps", "late_max_ps", "late_step_min_ps", "late_step_max_ps",
                     "power_code0_uw"],
    "slicer_resolve": ["input_cm_mv", "offset_mv", "resolve_20mv_ps", "resolve_100mv_ps",
                       "resolve_250mv_ps", "unresolved", "kickback_mv", "power_zero_uw"],
    "slicer_threshold": ["input_cm_mv", "offset", "th_lsb_mv", "th_range_mv", "th_zero_sign_mv", "trim_step1_mv",
                         "trim_lsb_mv", "trim_range_mv", "trim_zero_sign_mv", "both", "undecided"],
    "ctle_slicer_timing": ["rises_opep", "rises_onep", "rises_opem", "rises_onem", "rises_opop",
                           "rises_onop", "rises_opom", "rises_onom"],
    "ctle_headroom": ["ctle_ocm_v", "ctle_source_v", "pair_p_worst_mv", "pair_n_worst_mv",
                      "tail_p_worst_mv", "tail_n_worst_mv", "headroom_mv", "output_mv"],
    "pd_flags": ["pd_flags_failures", "pd_case16_xlu_min_v", "pd_race_overlap_ps", "pd_set_ps", "pd_clear_ps",
                 "pd_power_uw"],
    "clrpulse": ["clrpulse_failures", "clrpulse_width_min_ps", "clrpulse_width_max_ps"],
    "dfemux_select": ["select_hold_ok", "mux_delay_ps", "latch_delay_ps", "mux_latch_power_uw"],
    "dfe_phase_hold": ["hold_ok", "pattern_ok", "rest_ok", "q_delay_ps"],
    "deser_word": ["word_errors", "clk_to_wclk", "wclk_to_word", "wclk_to_word_min"],
}

# rules, as (figure, lowest, highest, source)
ARCHITECTURE = "Enatrim architecture, Blocks and ports"
CHECKS = {
    "bias_dc": [("ibias_headroom_v", 0.45, None, ARCHITECTURE)],
    "rx_esd_cap": [("esd_cap_ff", None, 200, "specification, 200 fF of pad and ESD")],
    "ctle_ac": [("ctle_ocm_v", 0.70, 1.05, "DFE phase, Ports")],
    "term_powerup": [("term_cm_error_mv", None, 1.0, "Enatrim architecture, Training sequence")],
    "clkbuf_phase": [("meas_failed", 0, 0, "bench"), ("duty_pct", 48, 52, ARCHITECTURE),
                     ("skew_ps", -20, 20, "Enatrim architecture, Budgets"),
                     ("cph_step_min_ps", 0, None, "monotonic cph line")],
    "clkmux_delay": [("meas_failed", 0, 0, "bench"), ("late_step_min_ps", 0, None, "monotonic late code"),
                     ("late_max_ps", None, 800, "clk_late rises inside the evaluation half")],
    "slicer_resolve": [("unresolved", 0, 0, "bench"),
                       ("resolve_20mv_ps", None, 560, "Enatrim architecture, Budgets")],
    "slicer_threshold": [("both", 0, 0, "bench"), ("trim_range_mv", 80, None, ARCHITECTURE),
                         ("trim_step1_mv", None, 2.5, ARCHITECTURE)],
    "ctle_headroom": [("headroom_mv", 30, None, ARCHITECTURE)],
    "pd_flags": [("pd_flags_failures", 0, 0, "bench")],
    "clrpulse": [("clrpulse_failures", 0, 0, "bench")],
    "dfemux_select": [("select_hold_ok", 1, 1, "bench")],
    "dfe_phase_hold": [("hold_ok", 1, 1, "bench"), ("pattern_ok", 1, 1, "bench"),
                       ("rest_ok", 1, 1, "bench")],
    "deser_word": [("word_errors", 0, 0, "bench")],
}

# notes that cover a failure, by bench and crossing ("*" for every crossing)
NOTES = {
    ("bias_dc", "*"): "note bias input headroom at the crossed corners",
    ("slicer_threshold", "*"): "note trim DAC steering, pending row trimdac_lsb",
    ("ctle_headroom", "fast_hot"): "note CTLE pair headroom at fast and hot",
    ("slicer_threshold", "fast_wcs"): "note slicer threshold deck range at fast",
    ("clkbuf_phase", "slow_cold"): "pending rows clkbuf_interpolator_checks and clkbuf_slow_cold_duty",
}



def ctle_sweep(folder):
    return headroom.figures(headroom.read_sweep(pathlib.Path(folder) / "ctle_headroom.txt"), 0.5)


# decks whose figures come from a sweep file that they write, read after the run
SWEEPS = {"ctle_headroom": ctle_sweep}

LINE = re.compile(r"^\s*([A-Za-z_][\w\[\]]*)\s*=\s*(\S+)\s*$")
COLUMNS = ["bench", "crossing", "ran", "result", "misses", "figures", "note"]


def printed(log):
    """Every "name = value" line of a log; a value that is no finite number is kept as text."""
    found = {}
    for line in log.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = match.group(2)
        found[match.group(1)] = value
    return found


def within(value, lowest, highest):
    if lowest is not None and value < lowest:
        return False
    return highest is None or value <= highest


def judge(bench, log, completed):
    """Result, misses and figures of one run from its log."""
    found = printed(log)
    misses = [] if completed else ["no clean finish"]
    figures = {}
    for name in FIGURES[bench]:
        value = found.get(name)
        if not isinstance(value, float) or not math.isfinite(value):
            misses.append(f"{name} not printed" if value is None else f"{name} garbled")
            continue
        figures[name] = value
    for name, lowest, highest, _ in CHECKS.get(bench, []):
        if name in figures and not within(figures[name], lowest, highest):
            misses.append(f"{name} {figures[name]:.4g} outside {bound(lowest, highest)}")
    if bench == "ctle_slicer_timing":
        misses += decisions(figures)
    return ("pass" if not misses else "fail"), misses, figures


def with_sweep(bench, log, folder):
    """The log with the figures of the deck's sweep file added, and the reason where it gave none."""
    if bench not in SWEEPS:
        return log, []
    try:
        found = SWEEPS[bench](folder)
    except (OSError, ValueError) as error:
        return log, [f"sweep unreadable ({error})"]
    return log + "".join(f"{name} = {value:.6g}\n" for name, value in found.items()), []


def judged(bench, log, completed, folder):
    log, problems = with_sweep(bench, log, folder)
    result, misses, figures = judge(bench, log, completed)
    misses = problems + misses
    return ("pass" if not misses else "fail"), misses, figures


def bound(lowest, highest):
    if lowest is None:
        return f"at most {highest:g}"
    if highest is None:
        return f"at least {lowest:g}"
    return f"{lowest:g} to {highest:g}" if lowest != highest else f"{lowest:g}"


def decisions(figures):
    """Each slicer of the timing deck decides at every one of its 32 clock edges."""
    misses = []
    for slicer in ("ep", "em", "op", "om"):
        names = [f"rises_op{slicer}", f"rises_on{slicer}"]
        if all(name in figures for name in names):
            count = sum(figures[name] for name in names)
            if round(count) not in (32, 33):
                misses.append(f"slicer {slicer} decided {count:g} times")
    return misses


def note_for(bench, crossing):
    return NOTES.get((bench, crossing)) or NOTES.get((bench, "*"), "")


def run_one(bench, crossing, rundir):
    folder = pathlib.Path(rundir) / f"{bench}_{crossing}"
    body = (ROOT / "benches" / f"{bench}.sp").read_text()
    ran, completed, log = "yes", True, ""
    try:
        settings = CALLER_PARAMETERS.get(bench, dict)()
        given = spice.parameters(f"{name}={value}" for name, value in settings.items())
        deck = spice.assemble(body, spice.header(crossing) + given, spice.netlists())
        log = spice.run(deck, folder)
    except subprocess.TimeoutExpired:
        ran, completed = "timed out", False
    except (RuntimeError, OSError) as error:
        completed = False
        logfile = folder / "ngspice.log"
        if logfile.exists():
            log = logfile.read_text()
        else:
            ran = f"no ({error})"
    result, misses, figures = judged(bench, log, completed, folder)
    return {
        "bench": bench,
        "crossing": crossing,
        "ran": ran,
        "result": result,
        "misses": "; ".join(misses),
        "figures": " ".join(f"{name}={value:.4g}" for name, value in figures.items()),
        "note": "",
    }


def rejudge(row, rundir):
    """A table row judged again from its kept log; a row without one keeps its verdict."""
    logfile = pathlib.Path(rundir) / f"{row['bench']}_{row['crossing']}" / "ngspice.log"
    if row["ran"] != "yes" or not logfile.exists():
        return row
    completed = "no clean finish" not in row["misses"]
    result, misses, figures = judged(row["bench"], logfile.read_text(), completed, logfile.parent)
    figures = " ".join(f"{name}={value:.4g}" for name, value in figures.items())
    return dict(row, result=result, misses="; ".join(misses), figures=figures)


CARRIED = "yes (earlier run, netlist unchanged)"
NOT_RERUN = "no (not rerun on the present blocks)"


def stale(row, carried):
    """A row from an earlier run: kept where its bench's netlist is unchanged, else a failure without figures."""
    if row["bench"] in carried and row["ran"] in ("yes", CARRIED):
        return dict(row, ran=CARRIED)
    return dict(row, ran=NOT_RERUN, result="fail", misses="not rerun", figures="")


def jobs(benches, crossings):
    chosen = [(bench, crossing) for bench, listed in BENCHES.items() if bench in benches
              for crossing in listed if crossing in crossings]
    return sorted(chosen, key=lambda job: (CROSSINGS.index(job[1]), LONGEST_FIRST.index(job[0]) if job[0] in LONGEST_FIRST else len(LONGEST_FIRST)))


def read_table(path):
    path = pathlib.Path(path)
    if not path.exists():
        return []
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def write_table(path, rows):
    order = {(bench, crossing): index for index, (bench, crossing) in
             enumerate((b, c) for b, listed in BENCHES.items() for c in listed)}
    rows = sorted(rows, key=lambda row: order.get((row["bench"], row["crossing"]), len(order)))
    for row in rows:
        row["note"] = note_for(row["bench"], row["crossing"]) if row["result"] != "pass" else ""
    with open(path, "w", newline="") as handle:
        handle.write("# generated by python3 -m enatrim.crossed (make crossed-corners), from the schematics\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description="run the block benches at the crossed corners")
    parser.add_argument("--out", default=str(ROOT / "doc" / "crossed_corners.csv"))
    parser.add_argument("--rundir", default=str(ROOT / "build" / "runs" / "crossed"))
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--crossings", default=",".join(CROSSINGS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--notes", action="store_true", help="only refresh the note column")
    parser.add_argument("--rejudge", action="store_true",
                        help="judge the table's runs again from the logs in their run folders")
    parser.add_argument("--merge", nargs="+", default=[], metavar="TABLE",
                        help="tables of other runs whose rows replace the same rows of the table")
    parser.add_argument("--stale", metavar="CARRIED",
                        help="with --merge, mark the rows of the table that no merged table replaces: those of the "
                             "benches named here (comma-separated) as carried from an earlier run, the rest as not rerun")
    arguments = parser.parse_args()
    benches = arguments.benches.split(",")
    crossings = arguments.crossings.split(",")
    unknown = [name for name in benches if name not in BENCHES] + \
        [name for name in crossings if name not in spice.CROSSED]
    if arguments.stale is not None:
        unknown += [name for name in arguments.stale.split(",") if name and name not in BENCHES]
        if not arguments.merge:
            parser.error("--stale needs --merge")
    if unknown:
        parser.error(f"unknown bench or crossing: {', '.join(unknown)}")

    if arguments.notes:
        write_table(arguments.out, read_table(arguments.out))
        return 0
    if arguments.rejudge or arguments.merge:
        rows = {(row["bench"], row["crossing"]): row for row in read_table(arguments.out)}
        if arguments.stale is not None:
            carried = [name for name in arguments.stale.split(",") if name]
            rows = {key: stale(row, carried) for key, row in rows.items()}
        for path in arguments.merge:
            rows.update({(row["bench"], row["crossing"]): row for row in read_table(path)})
        write_table(arguments.out, [rejudge(row, arguments.rundir) for row in rows.values()])
        return 0

    # rows of a partial run replace their own rows and keep the rest
    kept = [row for row in read_table(arguments.out)
            if not (row["bench"] in benches and row["crossing"] in crossings)]
    rows = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(run_one, bench, crossing, arguments.rundir)
                   for bench, crossing in jobs(benches, crossings)]
        for future in concurrent.futures.as_completed(futures):
            row = future.result()
            rows.append(row)
            write_table(arguments.out, kept + rows)
            print(f"{row['bench']:20s} {row['crossing']:10s} {row['result']:5s} {row['misses']}", flush=True)
    failed = sum(row["result"] != "pass" for row in rows)
    print(f"{len(rows)} runs, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
