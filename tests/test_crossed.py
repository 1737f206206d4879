import pytest

from enatrim import crossed, spice

BIAS = """Circuit: bias operating point and mirror accuracy
ctle_ref_ua = 24.75
dac_ref_ua = 4.91273
tail_ma = 0.887197
dac_unit_ua = 4.93257
ibias_v = 0.999963
ibias_headroom_v = {headroom}
"""


def timing_log(counts):
    names = ["opep", "onep", "opem", "onem", "opop", "onop", "opom", "onom"]
    return "".join(f"rises_{name} = {count}\n" for name, count in zip(names, counts))


def test_crossings_are_not_locked_corners():
    assert not set(spice.CROSSED) & set(spice.corners())
    assert spice.CROSSED["slow_cold"] == {"process": "ss", "vdd": 1.14, "temp": -40,
                                          "res": "wcs", "cap": "wcs", "hbt": "wcs"}
    text = spice.header("fast_hot")
    assert "mos_ff" in text and "res_bcs" in text and ".temp 105" in text and "vdd=1.14" in text


def test_headroom_inside_passes_and_outside_fails():
    result, misses, figures = crossed.judge("bias_dc", BIAS.format(headroom=0.52), True)
    assert result == "pass" and figures["ibias_headroom_v"] == 0.52
    result, misses, _ = crossed.judge("bias_dc", BIAS.format(headroom=0.26), True)
    assert result == "fail" and misses == ["ibias_headroom_v 0.26 outside at least 0.45"]


def test_both_ends_of_a_range_are_checked():
    def log(duty, skew):
        values = dict.fromkeys(crossed.FIGURES["clkbuf_phase"], 30.0)
        values.update(meas_failed=0, duty_pct=duty, skew_ps=skew)
        return "".join(f"{name} = {value}\n" for name, value in values.items())

    assert crossed.judge("clkbuf_phase", log(50.1, -3), True)[0] == "pass"
    for duty, skew in ((53.1, 1), (46.9, 1), (50, 21), (50, -21)):
        result, misses, _ = crossed.judge("clkbuf_phase", log(duty, skew), True)
        assert result == "fail" and len(misses) == 1


def test_missing_figure_fails():
    log = BIAS.format(headroom=0.52).replace("tail_ma = 0.887197\n", "")
    result, misses, _ = crossed.judge("bias_dc", log, True)
    assert result == "fail" and misses == ["tail_ma not printed"]


def test_garbled_figure_fails():
    for value in ("nan", "0.5x", "inf"):
        log = BIAS.format(headroom=value)
        result, misses, _ = crossed.judge("bias_dc", log, True)
        assert result == "fail" and "ibias_headroom_v garbled" in misses


def test_empty_or_crashed_run_fails():
    assert crossed.judge("pd_flags", "", False)[0] == "fail"
    log = "pd_flags_ok = 1\npd_power_uw = 32\n"
    assert crossed.judge("pd_flags", log, True)[0] == "pass"
    assert crossed.judge("pd_flags", log, False)[1] == ["no clean finish"]


def test_bench_flag_low_fails():
    log = "hold_ok = 1\npattern_ok = 1\nrest_ok = 0\nq_delay_ps = 871\n"
    result, misses, _ = crossed.judge("dfe_phase_hold", log, True)
    assert result == "fail" and misses == ["rest_ok 0 outside 1"]


def test_slicer_that_skips_decisions_fails():
    good = [16, 17, 20, 13, 15, 17, 12, 20]
    assert crossed.judge("ctle_slicer_timing", timing_log(good), True)[0] == "pass"
    for slow in ([16, 8] + good[2:], good[:6] + [12, 10]):
        result, misses, _ = crossed.judge("ctle_slicer_timing", timing_log(slow), True)
        assert result == "fail" and len(misses) == 1


def test_printed_reads_echo_and_print_lines():
    log = "Note: no compatibility mode\nresolve_20mv_ps = 3.82e+02\n  unresolved = 0.000000e+00\n"
    assert crossed.printed(log) == {"resolve_20mv_ps": 382.0, "unresolved": 0.0}


@pytest.mark.parametrize("bench", list(crossed.BENCHES))
def test_every_bench_has_figures_and_a_deck(bench):
    assert crossed.FIGURES[bench]
    assert (crossed.ROOT / "benches" / f"{bench}.sp").exists()


def test_every_block_deck_is_listed():
    decks = {path.stem for path in (crossed.ROOT / "benches").glob("*.sp")} - {"standins"}
    assert decks == set(crossed.BENCHES)
