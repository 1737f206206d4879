import copy
import json
import math

import numpy as np
import pytest

from enatrim import link, measure, prbs, spice

UI = link.UI_PS
PEAK = 2000.0
STEP = 20.0


def triangles(heights, peak=PEAK, length=12000.0):
    """Pulse (mV) on the model's grid: one triangle, a UI to either side, per cursor height.

    heights maps a cursor index (0 main, 1 first postcursor, -1 precursor) to mV.
    """
    grid = np.arange(0.0, length, STEP)
    pulse = np.zeros_like(grid)
    for index, height in heights.items():
        pulse += height * np.clip(1 - np.abs(grid - peak - index * UI) / UI, 0, None)
    return pulse.tolist()


def rectangle(amplitude, centre=PEAK, length=12000.0):
    grid = np.arange(0.0, length, STEP)
    return np.where(np.abs(grid - centre) <= 0.4 * UI, amplitude, 0.0).tolist()


def parameters(short=None, long=None, threshold_lsb=5.0, trim_lsb=-2.0, offset=0.0):
    short = short or triangles({0: 200.0, 1: 50.0, -1: -5.0, 2: -10.0, 3: 5.0})
    long = long or triangles({0: 150.0, 1: -30.0, 2: 8.0})
    threshold_codes = [0, 1, -1, 2, -2, 4, -4, 8, -8, 16, -16, 31, -31]
    trim_codes = [0, 1, -1, 2, -2, 4, -4, 8, -8, 16, -16, 32, -32, 63, -63]
    overdrive = [0.1, 1.0, 3.0, 10.0, 30.0, 100.0, 300.0]
    return {
        "format": link.FORMAT,
        "corner": "test",
        "unit_interval_ps": UI,
        "pulse": {
            name: {"start_ps": 0.0, "step_ps": STEP, "mv": [pulse] * link.BOOSTS,
                   "constant_mv": [0.0] * link.BOOSTS, "residual_mv": [0.0] * link.BOOSTS}
            for name, pulse in (("short", short), ("long", long))
        },
        "slicer": {"offset_mv": offset, "overdrive_mv": overdrive,
                   "decision_ps": [500 - 50 * math.log(value) for value in overdrive],
                   "sensitivity_mv": math.exp(-6)},
        "threshold_dac": {"codes": threshold_codes, "shift_mv": [threshold_lsb * code for code in threshold_codes]},
        "trim_dac": {"codes": trim_codes, "shift_mv": [trim_lsb * code for code in trim_codes]},
        "clocks": {"cal_after_clk_i_ps": [[400.0 + 10 * code for code in range(link.CPH_CODES)],
                                          [1200.0 + 10 * code for code in range(link.CPH_CODES)]],
                   "late_after_clk_s_ps": [100.0 + 3 * code for code in range(link.LATE_CODES)],
                   "clk_s_after_ckp_ps": 300.0},
    }


@pytest.fixture
def quiet(monkeypatch):
    monkeypatch.setattr(link, "NOISE_MV", 0.0)
    monkeypatch.setattr(link, "JITTER_PS", 0.0)


# pulse fit

def test_fit_recovers_a_known_pulse():
    heights = {0: 0.3, 1: 0.08, 2: -0.02, 3: 0.01}
    cursors = np.array([heights.get(index, 0.0) for index in range(-2, 10)])
    bits = prbs.prbs7(100)
    symbol = 2 * np.array(bits) - 1.0
    start = 2 * link.UI
    time = np.arange(0, link.TX_DELAY + start + 103 * link.UI, 5e-12)
    data = np.full(time.size, 0.004)
    for bit, value in enumerate(symbol):
        for offset, height in enumerate(cursors):
            at = link.TX_DELAY + bit * link.UI + start + offset * link.UI
            data += value * height * np.clip(1 - np.abs(time - at) / link.UI, 0, None)
    pulse, constant, residual = link.fit_pulse(time, data, bits, start, 40)
    phases = round(link.UI / link.PULSE_STEP)
    assert np.allclose(pulse[::phases][:12], cursors, atol=1e-6)
    assert constant == pytest.approx(0.004, abs=1e-6)
    assert residual < 1e-6


def test_fit_refuses_short_or_garbled_records():
    bits = prbs.prbs7(100)
    time = np.arange(0, 100e-9, 5e-12)
    with pytest.raises(ValueError):
        link.fit_pulse(time, np.zeros(time.size), bits[:40], 0.0, 40)
    data = np.zeros(time.size)
    data[10] = np.nan
    with pytest.raises(ValueError):
        link.fit_pulse(time, data, bits, 0.0, 40)
    with pytest.raises(ValueError):
        link.fit_pulse(time, np.zeros(time.size), [0, 1, 2] * 40, 0.0, 40)


# peak-distortion eye

def test_known_eye_and_code():
    known = parameters()
    pulse = link.Pulse(known, "short", 0)
    h, main = pulse.cursors(PEAK)
    assert list(h[main - 1:main + 4]) == pytest.approx([-5.0, 200.0, 50.0, -10.0, 5.0])
    assert link.best_code(known, h, main, 0.0) == (10, pytest.approx(2 * (200 - 20)))

    # the triangles' interpolation opens the eye slightly just after the peak
    best, rows = link.channel_summary(known, "short")
    assert abs(best["phase_ps"] - PEAK) <= 2 * STEP
    assert 2 * (200 - 20) <= best["eye_mv"] < 2 * (200 - 20) + 10
    assert len(rows) == link.BOOSTS


def test_negative_first_postcursor_takes_a_negative_code():
    assert link.model_h1_code(parameters(), "long") == -6
    best, _ = link.channel_summary(parameters(), "long")
    assert best["eye_mv"] == pytest.approx(2 * (150 - 8), abs=0.01)


def test_swapped_threshold_sign_closes_the_eye():
    h = np.array([0.0, -5.0, 200.0, 50.0, -10.0, 5.0])
    right = link.unrolled_eye_mv(h, 2, 50.0, -50.0)
    swapped = link.unrolled_eye_mv(h, 2, -50.0, 50.0)
    assert right == pytest.approx(360.0)
    assert swapped == pytest.approx(160.0)


def test_worst_slicer_in_both_orders():
    h = np.array([0.0, 200.0, 50.0])
    assert link.unrolled_eye_mv(h, 1, 70.0, -50.0) == pytest.approx(2 * (200 - 20))
    assert link.unrolled_eye_mv(h, 1, 50.0, -70.0) == pytest.approx(2 * (200 - 20))


def test_lossless_channel_opens_fully():
    flat = parameters(short=rectangle(250.0))
    best, _ = link.channel_summary(flat, "short")
    assert best["code"] == 0
    assert best["eye_mv"] == pytest.approx(500.0)
    assert abs(best["phase_ps"] - PEAK) <= 0.4 * UI


def test_quantised_threshold_costs_its_error():
    odd = parameters(short=triangles({0: 200.0, 1: 52.0}))
    best, _ = link.channel_summary(odd, "short")
    assert best["code"] == 10
    assert best["eye_mv"] == pytest.approx(2 * (200 - 2))


# dacs and thresholds

def test_dac_table_between_measured_codes():
    entry = {"codes": [0, 1, 2, 4, 8, 16, 31, -1, -2, -4, -8, -16, -31],
             "shift_mv": [0, 3, 6, 12, 24, 48, 93, -3, -6, -12, -24, -48, -93]}
    table = link.dac_table(entry, 5)
    assert table[31 + 5] == pytest.approx(15.0)
    assert table[31 + 31] == pytest.approx(93.0)
    assert table[31 - 7] == pytest.approx(-21.0)
    entry["codes"] = entry["codes"][:-2]
    entry["shift_mv"] = entry["shift_mv"][:-2]
    with pytest.raises(link.ParameterError):
        link.dac_table(entry, 5)


def test_compressed_dac_with_a_first_step_stays_monotonic():
    magnitudes = [1, 2, 4, 8, 16, 32, 63]
    shifts = [-13.3, -14.5, -19.5, -37.9, -69.9, -117.2, -159.8]
    entry = {"codes": [0] + magnitudes + [-code for code in magnitudes],
             "shift_mv": [0.0] + shifts + [-value for value in shifts]}
    table = link.dac_table(entry, 6)
    assert np.all(np.diff(table[63:]) < 0) and np.all(np.diff(table[:64]) < 0)
    assert table[63 + 3] == pytest.approx(-17.0)
    assert table[63 - 48] == pytest.approx(117.2 + 16 * (159.8 - 117.2) / 31)


def test_threshold_polarities():
    values = link.thresholds_mv(parameters(offset=1.0), [4, 4, 4, 4], [3, 0, 0, -3])
    assert values == pytest.approx([1 + 20 - 6, 1 - 20, 1 + 20, 1 - 20 + 6])
    with pytest.raises(ValueError):
        link.thresholds_mv(parameters(), [32, 0, 0, 0], [0, 0, 0, 0])


# residue at the calibration clock

def test_residue_at_the_crossing_and_at_the_centre():
    ramp = parameters(short=triangles({0: 200.0}))
    cal = ramp["clocks"]["cal_after_clk_i_ps"]
    cal[0] = [400.0 + 10 * code for code in range(link.CPH_CODES)]
    cal[1] = [1200.0 + 10 * code for code in range(link.CPH_CODES)]
    residue, qsel = link.residue_mv(ramp, "short", 0, PEAK)
    assert residue[0] == pytest.approx(0.0, abs=1e-9)
    assert residue[20] == pytest.approx(200 * 2 * 200 / UI, rel=1e-6)
    assert sorted(qsel) == [0, 1]
    cal[0] = [0.0] * link.CPH_CODES
    cal[1] = [0.0] * link.CPH_CODES
    centre, _ = link.residue_mv(ramp, "short", 0, PEAK)
    assert centre[0] == pytest.approx(200.0)


# slicer

def test_decision_time_and_sensitivity():
    slicer = link.Slicer(parameters())
    assert slicer.delay_ps(10.0) == pytest.approx(500 - 50 * math.log(10.0))
    assert slicer.delay_ps(-10.0) == pytest.approx(500 - 50 * math.log(10.0))
    assert slicer.delay_ps(0.01) == pytest.approx(500 - 50 * math.log(0.01))
    up, down, _ = slicer(np.array([5.0, -5.0, 1e-4]), 0.0)
    assert list(up) == [True, False, False]
    assert list(down) == [False, True, False]
    overdrive = [0.1, 1.0, 3.0, 10.0]
    assert link.sensitivity_mv(overdrive, [500 - 50 * math.log(v) for v in overdrive]) == pytest.approx(math.exp(-6))
    assert link.sensitivity_mv(overdrive, [900.0, 700.0, 600.0, 500.0]) == pytest.approx(
        math.exp(math.log(0.1) + 0.5 * math.log(10)))
    with pytest.raises(ValueError):
        link.sensitivity_mv(overdrive, [500.0, 600.0, 700.0, 800.0])


# lane for the logic bench

def controls(**changes):
    values = {"cal": 0, "qsel": 0, "cph": 0, "late": link.LATE_CODES - 1, "track": 0, "boost": 0,
              "th": [10, 10, 10, 10], "tr": [0, 0, 0, 0]}
    values.update(changes)
    return values


def test_lane_passes_prbs(quiet):
    lane = link.LaneModel(parameters(), "short")
    sent = prbs.prbs7(8 * 40)
    words = [lane.step(sent[8 * index:8 * index + 8], controls())["word"] for index in range(40)]
    received = [(word >> bit) & 1 for word in words[1:] for bit in range(8)]
    assert received[16:] == sent[16:8 * 39]


def test_lane_with_the_wrong_code_sign_errs(quiet):
    lane = link.LaneModel(parameters(short=triangles({0: 100.0, 1: 80.0})), "short")
    sent = prbs.prbs7(8 * 40)
    words = [lane.step(sent[8 * index:8 * index + 8], controls(th=[-16] * 4))["word"] for index in range(40)]
    received = [(word >> bit) & 1 for word in words[1:] for bit in range(8)]
    assert received[16:] != sent[16:8 * 39]


def test_calibration_votes_follow_the_offset(quiet):
    ramp = parameters(short=triangles({0: 200.0}))
    lane = link.LaneModel(ramp, "short", sampling_phase_ps=PEAK)
    preamble = prbs.preamble(8 * 10)
    # an even bit equals the odd one after it, so the logic takes clk_qb; cph 4 leaves s = 20 mV
    calibrate = controls(cal=1, th=[0] * 4, qsel=1, cph=4)
    lane.offsets_mv = [40.0, -40.0, 40.0, -40.0]
    for index in range(10):
        flags = lane.step(preamble[8 * index:8 * index + 8], calibrate)
    assert flags["up"] == 0b1010 and flags["dn"] == 0b0101

    # a positive trim lowers the threshold, so +20 codes of -2 mV take the +40 mV slicers to zero
    lane.offsets_mv = [40.0, 40.0, 40.0, 40.0]
    flags = lane.step(preamble[:8], dict(calibrate, tr=[20, 0, 0, 0]))
    assert flags["up"] == 0b0001 and flags["dn"] == 0b1111


def test_tracking_counts_only_selected_decisions_and_late_ones(quiet):
    lane = link.LaneModel(parameters(), "short")
    ones = [1] * 8
    lane.step(ones, controls(track=1))
    lane.step(ones, controls(track=1))
    flags = lane.step(ones, controls(track=1))
    assert flags["up"] == 0b0101 and flags["dn"] == 0
    assert flags["lateup"] == 0
    flags = lane.step(ones, controls(track=1, late=0))
    assert flags["lateup"] == 0b0101
    flags = lane.step(ones, controls(track=0))
    assert flags == {"word": 0xFF, "up": 0, "dn": 0, "lateup": 0, "latedn": 0}


def test_flags_hold_only_the_second_half_of_the_word(quiet):
    lane = link.LaneModel(parameters(), "short")
    half = [1, 1, 1, 1, 0, 0, 0, 0]
    for _ in range(3):
        flags = lane.step(half, controls(track=1, late=0))
    assert flags["word"] == 0x0F
    assert flags["up"] == 0 and flags["lateup"] == 0
    assert flags["dn"] == 0b1011

    for _ in range(2):
        flags = lane.step(half[::-1], controls(track=1, late=0))
    assert flags["word"] == 0xF0
    assert flags["dn"] == 0 and flags["up"] == 0b0111


@pytest.mark.parametrize("offset, more", [(10.0, "lateup"), (-10.0, "latedn")])
def test_late_ones_outnumber_late_zeros_above_a_positive_offset(quiet, offset, more):
    timed = parameters()
    timed["clocks"]["late_after_clk_s_ps"] = [220.0 + 2 * code for code in range(link.LATE_CODES)]
    lane = link.LaneModel(timed, "short")
    lane.offsets_mv = [offset] * 4
    sent = prbs.prbs7(8 * 254)
    count = {"lateup": 0, "latedn": 0}
    for index in range(254):
        flags = lane.step(sent[8 * index:8 * index + 8], controls(track=1, late=8))
        for name in count:
            count[name] += bin(flags[name]).count("1")
    fewer = "latedn" if more == "lateup" else "lateup"
    assert count[more] > 2 * count[fewer] + 20


def test_own_trim_transfer_of_one_slicer(quiet):
    lane = link.LaneModel(parameters(offset=1.0), "short")
    lane.offsets_mv = [10.0, 10.0, -4.0, 0.0]
    codes = [0, 1, -1, 2, -2, 4, -4, 8, -8, 16, -16, 32, -32, 63, -63]
    lane.set_trim_transfers([None, {"codes": codes, "shift_mv": [-3.0 * code for code in codes]}, None, None])
    assert lane.residuals_mv([5, 5, -2, 0]) == pytest.approx([1 + 10 - 10, 1 + 10 - 15, 1 - 4 + 4, 1])
    with pytest.raises(ValueError):
        lane.set_trim_transfers([None, None])


def test_extra_taps_move_the_input(quiet):
    lane = link.LaneModel(parameters(), "short")
    base = lane.taps(0)[0].copy()
    lane.extra_taps_mv = {2: 7.0, 3: -3.0}
    moved = lane.taps(0)[0]
    assert moved[lane.before + 2] - base[lane.before + 2] == pytest.approx(7.0)
    assert moved[lane.before + 3] - base[lane.before + 3] == pytest.approx(-3.0)


def test_lane_refuses_bad_bits_and_codes():
    lane = link.LaneModel(parameters(), "short")
    with pytest.raises(ValueError):
        lane.step([0, 1] * 3, controls())
    with pytest.raises(ValueError):
        lane.step([0, 1, 2, 0, 0, 0, 0, 0], controls())
    with pytest.raises(ValueError):
        lane.step([0] * 8, controls(cal=1, cph=link.CPH_CODES))
    with pytest.raises(ValueError):
        link.LaneModel(parameters(), "medium")


# saved parameters

def test_round_trip(tmp_path):
    path = link.save_parameters(parameters(), tmp_path / "set.json")
    assert link.load_parameters(path) == json.loads(json.dumps(parameters()))


@pytest.mark.parametrize("garble", ["text", "format", "pulse", "nan", "boosts", "dac", "clocks", "decision"])
def test_garbled_parameters_fail(tmp_path, garble):
    path = tmp_path / "set.json"
    broken = copy.deepcopy(parameters())
    if garble == "text":
        path.write_text("{ not json")
    else:
        if garble == "format":
            broken["format"] = "something else"
        elif garble == "pulse":
            del broken["pulse"]["long"]
        elif garble == "nan":
            broken["pulse"]["short"]["mv"][0][5] = float("nan")
        elif garble == "boosts":
            broken["pulse"]["short"]["mv"] = broken["pulse"]["short"]["mv"][:3]
        elif garble == "dac":
            broken["trim_dac"]["codes"][3] = 64
        elif garble == "clocks":
            broken["clocks"]["late_after_clk_s_ps"] = broken["clocks"]["late_after_clk_s_ps"][:-1]
        elif garble == "decision":
            broken["slicer"]["decision_ps"] = broken["slicer"]["decision_ps"][:-1]
        path.write_text(json.dumps(broken, allow_nan=True))
    with pytest.raises(link.ParameterError):
        link.load_parameters(path)
    with pytest.raises(link.ParameterError):
        link.load_parameters(tmp_path / "missing.json")


# block simulation readers

def test_additive_table_and_its_error():
    codes = [0, 1, 2, 4, 8, 16, 31]
    delays = [100.0, 110.0, 120.0, 140.0, 180.0, 260.0, 410.0]
    table, error = link.additive_table(codes, delays, 5)
    assert table[3] == pytest.approx(130.0)
    assert table[31] == pytest.approx(410.0)
    assert error == pytest.approx(0.0)
    delays[-1] = 440.0
    table, error = link.additive_table(codes, delays, 5)
    assert 5.0 < error < 30.0
    assert table[31] == pytest.approx(440.0)
    assert table[3] > 130.0

    # modulo a period, a line longer than the period still adds
    wrapped = [(value * 5) % 1600 for value in [100.0, 110.0, 120.0, 140.0, 180.0, 260.0, 410.0]]
    table, error = link.additive_table(codes, wrapped, 5, 1600.0)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert table[3] == pytest.approx(650.0)
    assert table[31] == pytest.approx(2050.0)

    # the other source keeps codes 0 and 31 and spreads the difference over the codes
    moved, error = link.shifted_table(table, [0, 31], [800.0, (800.0 + 1550.0 + 31.0) % 1600], 1600.0)
    assert moved[31] == pytest.approx(800.0 + 1550.0 + 31.0)
    assert moved[16] == pytest.approx(800.0 + 800.0 + 16.0)
    assert error == pytest.approx(31.0)
    with pytest.raises(ValueError):
        link.additive_table([0, 1, 2, 8, 16], [0.0] * 5, 5)


def test_measured_table_unwraps_every_code():
    delays = [(1500.0 + 7.0 * code) % 1600.0 for code in range(8)]
    table, error = link.measured_table(list(range(8)), delays, 8, 1600.0)
    assert table == pytest.approx([1500.0 + 7.0 * code for code in range(8)])
    assert error == 0.0
    # a step backwards stays a step backwards
    table, _ = link.measured_table([0, 1, 2], [300.0, 290.0, 310.0], 3, 1600.0)
    assert table == pytest.approx([300.0, 290.0, 310.0])


def test_measured_table_refuses_a_missing_code():
    with pytest.raises(ValueError):
        link.measured_table([0, 1, 3], [300.0, 306.0, 318.0], 4, 1600.0)


def test_clock_schedule_steps_one_code_and_settles_long_carries():
    codes = [code for qsel, code, _ in link.clock_schedule() if qsel == 0]
    assert sorted(set(codes)) == list(range(link.CPH_CODES))
    steps = np.diff(codes[1:])
    assert set(steps.tolist()) <= {0, -1}
    # 32 to 31 flips six bits and gets three windows, 62 to 61 flips two and gets one
    assert codes.count(31) == 3 and codes.count(61) == 1 and codes.count(59) == 2
    windows = link.clock_schedule()
    checks = [index for index, (qsel, _, _) in enumerate(windows) if qsel == 1]
    assert [windows[index][1] for index in checks] == [63, 48, 32, 16, 0]
    assert all(windows[index - 1][:2] == (0, windows[index][1]) for index in checks)


def test_shifted_table_follows_every_measured_code():
    table = [100.0 + 5.0 * code for code in range(9)]
    # shifts of 800, 804 and 802 ps at codes 0, 4 and 8, code 8 read one period late
    moved, error = link.shifted_table(table, [0, 4, 8], [900.0, 924.0, (942.0 + 1600.0)], 1600.0)
    assert moved == pytest.approx([table[code] + value for code, value in
                                   enumerate([800, 801, 802, 803, 804, 803.5, 803, 802.5, 802])])
    assert error == pytest.approx(4.0)
    with pytest.raises(ValueError):
        link.shifted_table(table, [0, 4], [900.0, 924.0], 1600.0)


def clock_record(cal_delay, late_delay, path=300e-12, step=2e-12):
    """Clock waveforms with linear 40 ps edges for every window of the clock schedule."""
    windows = link.clock_schedule()
    stop = link.CLOCK_SETTLE + len(windows) * link.WINDOW_PERIODS * link.PERIOD + 0.2e-9
    time = np.arange(0.0, stop, step)

    def square(edges):
        level = np.zeros(time.size)
        for edge in edges:
            level += np.clip((time - edge) / 40e-12 + 0.5, 0, 1) - np.clip((time - edge - link.UI) / 40e-12 + 0.5, 0, 1)
        return 1.2 * level

    first = 0.2e-9
    clock_i = first + 100e-12 + np.arange(0, int(stop / link.PERIOD) + 1) * link.PERIOD
    cal, slicer, late = [], [], []
    for window, (qsel, code, late_code) in enumerate(windows):
        begin = link.CLOCK_SETTLE + window * link.WINDOW_PERIODS * link.PERIOD
        for edge in clock_i[(clock_i >= begin) & (clock_i < begin + link.WINDOW_PERIODS * link.PERIOD)]:
            cal.append(edge + path - 100e-12 + cal_delay(qsel, code))
            slicer.append(edge + path - 100e-12)
            late.append(edge + path - 100e-12 + late_delay(late_code))
    return {"time": time, "clock_p": square(first + np.arange(0, int(stop / link.PERIOD) + 1) * link.PERIOD),
            "clock_i": square(clock_i), "clock_cal": square(cal), "clock_s": square(slicer),
            "clock_late": square(late), "vdd_level": np.full(time.size, 1.2)}


def test_clock_figures_from_known_edges():
    record = clock_record(lambda qsel, code: 400e-12 + qsel * 800e-12 + 5e-12 * code,
                          lambda code: 100e-12 + 3e-12 * code)
    cal, late, path = link.clock_figures(record)
    assert cal["codes"][0] == list(range(link.CPH_CODES))
    assert cal["codes"][1] == [0, 16, 32, 48, link.CPH_CODES - 1]
    assert cal["delay_ps"][0] == pytest.approx([400 + 5 * code for code in cal["codes"][0]], abs=0.5)
    assert cal["delay_ps"][1] == pytest.approx([(1200 + 5 * code) % 1600 for code in cal["codes"][1]], abs=0.5)
    assert late["delay_ps"] == pytest.approx([100 + 3 * code for code in late["codes"]], abs=0.5)
    assert path == pytest.approx(300.0, abs=0.5)


def pwl_wave(line, vdd, time):
    """Samples of an ngspice pwl source with r= repeat, levels given as {vdd}, {vdd/2} or 0."""
    body, repeat = line.split("pwl(")[1].split(") r=")
    words = body.split()
    times = np.array([float(word) for word in words[0::2]])
    levels = np.array([{"{vdd}": vdd, "{vdd/2}": vdd / 2, "0": 0.0}[word] for word in words[1::2]])
    start = float(repeat)
    span = times[-1] - start
    folded = np.where(time > times[-1], start + (time - start) % span, time)
    return np.interp(folded, times, levels)


def test_clock_pair_starts_at_half_supply_and_keeps_its_edges():
    time = np.arange(0.0, 8e-9, 1e-12)
    positive, negative = (pwl_wave(line, 1.2, time) for line in link.clock_pair())
    assert positive[0] == pytest.approx(0.6) and negative[0] == pytest.approx(0.6)
    assert positive + negative == pytest.approx(np.full(time.size, 1.2), abs=1e-9)
    # the first rising edge leaves half supply, so the crossings counted start one period later
    first = 0.2e-9 + link.CLOCK_EDGE / 2
    rising = measure.crossings(time, positive, 0.6, "rise")
    falling = measure.crossings(time, positive, 0.6, "fall")
    assert rising.size == 4
    assert rising == pytest.approx(first + (1 + np.arange(4)) * link.PERIOD, abs=2e-12)
    assert falling == pytest.approx(first + link.UI + np.arange(falling.size) * link.PERIOD, abs=2e-12)


def test_clock_figures_refuse_a_dead_clock():
    record = clock_record(lambda qsel, code: 400e-12, lambda code: 100e-12)
    record["clock_cal"] = np.zeros(record["time"].size)
    with pytest.raises(RuntimeError):
        link.clock_figures(record)


def walk_log(thresholds, centres=None):
    """A transfer deck's log for the threshold DAC's walk, thresholds by (copy, code)."""
    centres = centres or thresholds
    lines = [f"threshold{index}_{code} = {value}\ncentre{index}_{code} = {centres[(index, code)]}"
             for (index, code), value in thresholds.items()]
    return "\n".join(lines) + "\nboth = 0\n"


def walk_thresholds():
    _, codes = link.TRANSFER_WALKS["threshold_dac"]
    found = {(0, code): 1.5 + 3.5 * code for code in codes}
    found.update({(1, code): 1.0 - 4.0 * code for code in codes})
    return found


def test_transfer_log_is_read_against_each_copy_zero_code():
    figures = dict(link.transfer_figures(walk_log(walk_thresholds()), "threshold_dac"))
    assert figures[4] == pytest.approx(14.0) and figures[31] == pytest.approx(108.5)
    assert figures[-4] == pytest.approx(-16.0) and figures[-31] == pytest.approx(-124.0)
    assert 0 not in figures and len(figures) == 2 * len(link.THRESHOLD_CODES)


def test_transfer_log_refuses_missing_or_doubtful_codes():
    thresholds = walk_thresholds()
    log = walk_log(thresholds)
    with pytest.raises(RuntimeError):
        link.transfer_figures(log.replace("threshold1_16 = ", "threshold1_16 ~ "), "threshold_dac")
    with pytest.raises(RuntimeError):
        link.transfer_figures(log.replace("both = 0", "both = 2"), "threshold_dac")
    centres = dict(thresholds)
    centres[(0, 8)] = thresholds[(0, 8)] - 1e3 * link.TRANSFER_BRACKET
    with pytest.raises(RuntimeError, match="code 8 reached the end"):
        link.transfer_figures(walk_log(thresholds, centres), "threshold_dac")
    centres[(0, 8)] = thresholds[(0, 8)] - 10.0
    centres[(1, 31)] = thresholds[(1, 31)] + 20.0
    assert len(link.transfer_figures(walk_log(thresholds, centres), "threshold_dac")) == 12
    centres[(1, 31)] = thresholds[(1, 31)] + 1e3 * link.TOP_BRACKET
    with pytest.raises(RuntimeError, match="code -31 reached the end"):
        link.transfer_figures(walk_log(thresholds, centres), "threshold_dac")


def test_transfer_deck_walks_each_sign_from_code_zero(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n")
    netlists = sorted((spice.ROOT / "build" / "netlist").glob("*.spice"))
    if not netlists:
        pytest.skip("no netlists built")
    deck = link.transfer_deck({"header": header, "netlists": netlists}, "trim_dac")
    assert deck.count(" slicer\n") == 2 and deck.count(f"while step lt {link.TRANSFER_STEPS}") == 7
    assert deck.count(f"while step lt {link.TOP_STEPS}") == 1
    assert deck.rindex(f"centre + {link.TOP_BRACKET}") > deck.rindex(f"centre + {link.TRANSFER_BRACKET}")
    assert "alter @vcode_1_sign[dc] = 0" in deck and "alter @vcode_1_sign[dc] = $&supply" in deck
    assert "* 1.96875) / 1000" in deck


DECISION_LOG = "threshold0 = 0.4\nhalf = 0.6\nboth = 0\ncm = 0.9\nrout = 300\n"


def ramp(time, at, rise=40e-12):
    return 1.2 * np.clip((time - at) / rise + 0.5, 0.0, 1.0)


def write_decision(folder, name, fired_ps, wrong_v=0.05, step=7e-12):
    """A decision record whose clock crosses half supply at 100 ps and whose firing output at fired_ps."""
    time = np.arange(0.0, 0.9e-9 + step, step)
    clock = ramp(time, 0.1e-9)
    fired = ramp(time, 0.1e-9 + fired_ps * 1e-12) if fired_ps is not None else np.zeros(time.size)
    quiet = np.full(time.size, wrong_v)
    outp, outn = (fired, quiet) if name.startswith("positive") else (quiet, fired)
    rows = ["time clock outp outn"] + [f"{a:.9e} {b:.6e} {c:.6e} {d:.6e}"
                                       for a, b, c, d in zip(time, clock, outp, outn)]
    (folder / f"{name}.txt").write_text("\n".join(rows) + "\n")


def decision_folder(folder, positive, negative):
    for case in range(len(link.OVERDRIVES_MV)):
        write_decision(folder, f"positive{case}", positive[case])
        write_decision(folder, f"negative{case}", negative[case])
    return folder


def test_decision_times_are_interpolated_and_take_the_slower_polarity(tmp_path):
    positive = [400.0 - 20 * case for case in range(len(link.OVERDRIVES_MV))]
    negative = [411.5 - 20 * case for case in range(len(link.OVERDRIVES_MV))]
    found = link.decision_figures(DECISION_LOG, decision_folder(tmp_path, positive, negative))
    assert found["decision_ps"] == pytest.approx(negative, abs=0.01)
    assert found["offset_mv"] == pytest.approx(0.4)
    swapped = link.decision_figures(DECISION_LOG, decision_folder(tmp_path, negative, positive))
    assert swapped["decision_ps"] == pytest.approx(negative, abs=0.01)


def test_decision_refuses_wrong_late_and_missing_outputs(tmp_path):
    times = [400.0 - 20 * case for case in range(len(link.OVERDRIVES_MV))]
    decision_folder(tmp_path, times, times)
    write_decision(tmp_path, "negative2", times[2], wrong_v=0.7)
    write_decision(tmp_path, "positive3", None)
    found = link.decision_figures(DECISION_LOG, tmp_path)
    assert found["decision_ps"][2] == math.inf and found["decision_ps"][3] == math.inf
    assert found["decision_ps"][1] == pytest.approx(380.0, abs=0.01)
    (tmp_path / "positive5.txt").unlink()
    with pytest.raises(RuntimeError, match="positive5"):
        link.decision_figures(DECISION_LOG, tmp_path)
    with pytest.raises(RuntimeError):
        link.decision_figures(DECISION_LOG.replace("both = 0", "both = 1"), tmp_path)


def test_pattern_eye_matches_the_peak_eye_on_a_full_pattern():
    known = parameters()
    bits = prbs.prbs7(3 * 127)
    eye = link.pattern_eye_mv(known, "short", 0, PEAK, 10, bits)
    assert eye == pytest.approx(2 * (200 - 20), abs=0.01)
    assert link.pattern_eye_mv(known, "short", 0, PEAK, -10, bits) == pytest.approx(2 * (200 - 20 - 100), abs=0.01)
    with pytest.raises(ValueError):
        link.pattern_eye_mv(known, "short", 0, PEAK, 10, [1, 0] * 5)


def test_committed_typical_set_loads_and_runs(quiet):
    path = link.spice.ROOT / "tests" / "cases" / "link_typical.json"
    typical = link.load_parameters(path)
    assert typical["corner"] == "typical"
    lane = link.LaneModel(typical, "long")
    sent = prbs.prbs7(8 * 20)
    code = link.model_h1_code(typical, "long")
    boost = link.channel_summary(typical, "long")[0]["boost"]
    words = [lane.step(sent[8 * index:8 * index + 8], controls(boost=boost, th=[code] * 4))["word"]
             for index in range(20)]
    received = [(word >> bit) & 1 for word in words[1:] for bit in range(8)]
    assert received[16:] == sent[16:8 * 19]


def test_rate_estimate_and_voltage_budget(monkeypatch):
    monkeypatch.setattr(link, "NOISE_MV", 1.0)
    monkeypatch.setattr(link, "JITTER_PS", 0.0)
    small = parameters(short=triangles({0: 5.0}))
    best, _ = link.channel_summary(small, "short")
    assert best["code"] == 0 and best["phase_ps"] == pytest.approx(PEAK)
    assert link.rate_estimate(small, "short", best) == pytest.approx(0.5 * math.erfc(5 / math.sqrt(2)), rel=1e-6)
    wide = parameters()
    budget = dict(link.voltage_budget(wide, dict(best, h0_mv=200.0, h1_mv=50.0, rest_mv=20.0, code=10)))
    assert budget["margin to the unrolled threshold"] == pytest.approx(200 - 20 - 10 - 7.034 - math.exp(-6), abs=0.01)


def test_lane_noise_follows_its_seed():
    ramp = parameters(short=triangles({0: 200.0}))
    sent = prbs.preamble(8 * 30)
    runs = []
    for seed in (1, 1, 2):
        lane = link.LaneModel(ramp, "short", sampling_phase_ps=PEAK, seed=seed)
        lane.offsets_mv = [0.5, -0.5, 0.2, -0.2]
        runs.append([lane.step(sent[8 * index:8 * index + 8], controls(cal=1, qsel=1, cph=0, th=[0] * 4))
                     for index in range(30)])
    assert runs[0] == runs[1]
    assert runs[0] != runs[2]


# parameter sets of some parts only

def partial(parts):
    chosen = copy.deepcopy(parameters())
    chosen["parts"] = list(parts)
    for name in link.CHANNELS:
        for boost in range(link.BOOSTS):
            if link.front_part(name, boost) not in parts:
                chosen["pulse"][name]["mv"][boost] = None
                chosen["pulse"][name]["constant_mv"][boost] = None
    for name in ("threshold_dac", "trim_dac", "clocks", "slicer"):
        if (name if name != "slicer" else "decision") not in parts:
            chosen[name] = None
    return chosen


OFFSET_PARTS = (link.front_part("long", 2), "clocks", "decision")


def test_offset_parts_run_the_calibration_and_refuse_the_rest(quiet):
    lane = link.LaneModel(partial(OFFSET_PARTS), "long")
    codes = [0, 1, -1, 8, -8]
    lane.set_trim_transfers([{"codes": codes, "shift_mv": [-3.0 * code for code in codes]}] * 4)
    lane.offsets_mv = [9.0, -6.0, 0.0, 0.0]
    assert lane.residuals_mv([3, -2, 0, 0]) == pytest.approx([0.0, 0.0, 0.0, 0.0])
    lane.step([1, 1, 0, 0] * 2, controls(cal=1, boost=2, th=[0] * 4, tr=[3, -2, 0, 0]))
    with pytest.raises(link.ParameterError):
        lane.step([1, 1, 0, 0] * 2, controls(boost=1, th=[0] * 4))
    with pytest.raises(link.ParameterError):
        lane.step([1, 1, 0, 0] * 2, controls(boost=2, th=[1, 1, 1, 1]))
    with pytest.raises(link.ParameterError):
        link.model_h1_code(partial(OFFSET_PARTS), "long")
    with pytest.raises(link.ParameterError):
        link.LaneModel(partial(OFFSET_PARTS), "short")
    with pytest.raises(link.ParameterError):
        link.LaneModel(partial(OFFSET_PARTS[:1] + ("decision",)), "long")


def test_model_trim_dac_needs_its_part(quiet):
    lane = link.LaneModel(partial(OFFSET_PARTS), "long")
    assert lane.residuals_mv([0, 0, 0, 0]) == pytest.approx([0.0] * 4)
    with pytest.raises(link.ParameterError):
        lane.residuals_mv([0, 0, 5, 0])


def test_h1_parts_give_the_code_of_the_whole_set():
    assert link.model_h1_code(partial(link.h1_parts("long")), "long") == link.model_h1_code(parameters(), "long")
    assert link.model_h1_code(partial(link.h1_parts("long")), "long") < 0
    with pytest.raises(link.ParameterError):
        link.model_h1_code(partial(link.h1_parts("short")), "long")


def test_partial_set_round_trip_and_garbles(tmp_path):
    chosen = partial(OFFSET_PARTS)
    path = link.save_parameters(chosen, tmp_path / "set.json")
    assert link.load_parameters(path)["parts"] == list(OFFSET_PARTS)
    stray = copy.deepcopy(chosen)
    stray["pulse"]["long"]["mv"][1] = stray["pulse"]["long"]["mv"][2]
    unknown = copy.deepcopy(chosen)
    unknown["parts"].append("front_medium_0")
    hollow = copy.deepcopy(chosen)
    hollow["clocks"] = None
    for broken in (stray, unknown, hollow):
        with pytest.raises(link.ParameterError):
            link.check(broken)


def test_decks_of_orders_and_refuses():
    assert link.decks_of(["decision", "clocks"]) == ["clocks", "decision"]
    assert link.decks_of(link.PARTS) == list(link.PARTS)
    for wrong in ([], ["clock"], ["front_long_4"]):
        with pytest.raises(ValueError):
            link.decks_of(wrong)


def test_sampling_phase_without_the_threshold_dac_takes_the_ideal_eye():
    chosen = partial(OFFSET_PARTS)
    scan = link.phase_scan(chosen, "long", 2)
    assert all(row["code"] is None and row["eye_mv"] == pytest.approx(row["ideal_eye_mv"]) for row in scan)
    assert link.sampling_phase_ps(chosen, "long", 2) == pytest.approx(PEAK)


# own transfers measured at a few codes

def test_transfer_table_between_and_beyond_the_measured_codes():
    entry = {"codes": [0, 1, 8, 16, -1, -8], "shift_mv": [0.0, -11.0, -30.0, -54.0, 12.0, 31.0]}
    table = link.transfer_table(entry, 6)
    at = lambda code: table[code + 63]  # noqa: E731
    assert at(0) == 0.0 and at(1) == -11.0 and at(-8) == 31.0
    assert at(4) == pytest.approx(-11.0 - 19.0 * 3 / 7)
    assert at(12) == pytest.approx(-42.0)
    assert at(63) == pytest.approx(-54.0 - 43.0 / 15 * 47)
    assert at(-63) == pytest.approx(31.0 + 19.0 / 7 * 55)
    assert np.all(np.diff(table) < 0)


def test_transfer_table_continues_past_a_reversed_carry():
    entry = {"codes": [0, 1, 8, 15, 16], "shift_mv": [0.0, -11.0, -31.0, -60.0, -56.0]}
    table = link.transfer_table(entry, 6)
    assert table[63 + 63] == pytest.approx(-56.0 - 45.0 / 15 * 47)
    assert table[63 + 63] < -150.0


def test_transfer_table_past_a_single_code_takes_the_other_slope():
    table = link.transfer_table({"codes": [0, 1, 8, -1], "shift_mv": [0.0, -11.0, -30.0, 12.0]}, 6)
    assert table[63 - 4] == pytest.approx(12.0 + 19.0 / 7 * 3)
    assert table[63 + 4] == pytest.approx(-11.0 - 19.0 / 7 * 3)


def test_transfer_table_mirrors_a_sign_without_codes_and_from_one_code():
    table = link.transfer_table({"codes": [0, 2], "shift_mv": [0.0, -10.0]}, 6)
    assert table[63 + 4] == pytest.approx(-20.0)
    assert table[63 - 4] == pytest.approx(20.0)


@pytest.mark.parametrize("entry", [{"codes": [0], "shift_mv": [0.0]},
                                   {"codes": [0, 1], "shift_mv": [0.0]},
                                   {"codes": [0, 64], "shift_mv": [0.0, -1.0]},
                                   {"codes": [0, 1, 1], "shift_mv": [0.0, -1.0, -2.0]},
                                   {"codes": [0, 1], "shift_mv": [0.0, float("nan")]}])
def test_transfer_table_refuses_garbled_transfers(entry):
    with pytest.raises(link.ParameterError):
        link.transfer_table(entry, 6)


@pytest.mark.parametrize("text, count", [(None, 1), ("1", 1), ("3", 3)])
def test_side_by_side_defaults_to_one(monkeypatch, text, count):
    if text is None:
        monkeypatch.delenv("ENATRIM_LINK_WORKERS", raising=False)
    else:
        monkeypatch.setenv("ENATRIM_LINK_WORKERS", text)
    assert link.side_by_side() == count


@pytest.mark.parametrize("text", ["0", "two", "", "-1"])
def test_side_by_side_refuses_garbled_counts(monkeypatch, text):
    monkeypatch.setenv("ENATRIM_LINK_WORKERS", text)
    with pytest.raises(ValueError, match="ENATRIM_LINK_WORKERS"):
        link.side_by_side()


def test_lane_parts_hold_their_own_channel_only():
    long = link.lane_parts("long")
    assert {"clocks", "threshold_dac", "trim_dac", "decision"} <= set(long)
    assert [part for part in long if part.startswith("front_")] == [f"front_long_{boost}" for boost in range(4)]
    assert not any(part.startswith("front_long") for part in link.lane_parts("short"))
    assert link.decks_of(long) == list(long)
