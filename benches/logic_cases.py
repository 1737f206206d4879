"""cocotb cases of rx_logic, closed around the lane model one word clock a step."""

import json
import os
import pathlib
import sys

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

ROOT = pathlib.Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

from enatrim import logic_trace, offset_probe, prbs  # noqa: E402
from enatrim import link  # noqa: E402
from enatrim.link import LaneModel, load_parameters  # noqa: E402

WORD_PERIOD_PS = 6400
SHORT_RESET = 64
SLICERS = 4
RESET_BOOST = 2
RESET_H1 = 0
RESET_CPH = 32
STATES = ("reset", "offset", "lock", "search", "track")
PREAMBLE_HOLD_WORDS = 23438
KNOWN_MAIN_MV = (150.0, 230.0, 190.0, 170.0)
KNOWN_TAPS_MV = {-1: -6.0, 1: -40.0, 2: 15.0, 3: -10.0, 4: 5.0}
KNOWN_PEAK_PS = 6000.0
OFFSET_LIMIT_MV = 10.0
TRACK_START = 32

REG_RESET_WORDS = 0x00
REG_LATE_START = 0x11
REG_ERRORS = 0x2A
REG_LOCK_ATTEMPTS = 0x2B


def config():
    path = os.environ.get("ENATRIM_LOGIC_CONFIG")
    if not path:
        raise RuntimeError("ENATRIM_LOGIC_CONFIG is not set")
    with open(path) as handle:
        settings = json.load(handle)
    settings["parameters"] = load_parameters(settings["parameters_path"])
    return settings


def signed(magnitude, sign):
    return -magnitude if sign and magnitude else magnitude


class Transmitter:
    """Bits of the bench transmitter, 8 a word: the preamble, PRBS7 or a repeating pattern."""

    def __init__(self, alignment=0):
        self.preamble = offset_probe.preamble(alignment)
        self.prbs = prbs.prbs7(127 * 8)
        self.prbs_position = 0
        self.repeat = None
        self.repeat_position = 0
        self.mode = "preamble"

    def send(self, mode, pattern=None):
        self.mode = mode
        if pattern is not None:
            self.repeat = [int(bit) for bit in pattern]
            self.repeat_position = 0

    def __iter__(self):
        return self

    def __next__(self):
        if self.mode == "preamble":
            return next(self.preamble)
        bits = []
        for _ in range(8):
            if self.mode == "prbs":
                bits.append(self.prbs[self.prbs_position])
                self.prbs_position = (self.prbs_position + 1) % len(self.prbs)
            else:
                bits.append(self.repeat[self.repeat_position])
                self.repeat_position = (self.repeat_position + 1) % len(self.repeat)
        return bits


class Lane:
    """rx_logic driven by the lane model, one model step every word clock."""

    def __init__(self, dut, settings, channel=None, offsets_mv=None, alignment=0,
                 sampling_phase_ps=None, seed=1):
        self.dut = dut
        self.settings = settings
        self.channel = channel or settings["channel"]
        self.sampling_phase_ps = sampling_phase_ps
        self.model = LaneModel(settings["parameters"], self.channel, sampling_phase_ps=sampling_phase_ps,
                               seed=seed)
        self.model.offsets_mv = list(offsets_mv if offsets_mv is not None else settings["offsets_mv"])
        self.alignment = alignment
        self.transmitter = Transmitter(alignment)
        self.words = 0
        self.trace = []
        self.state_words = {}
        self.controls = None
        self.watchers = []
        self.sent_bits = None
        self.received_bits = None
        self.late_reads = None
        self.late_start = None

    def read_controls(self):
        dut = self.dut
        th_code = int(dut.th_code.value)
        th_sign = int(dut.th_sign.value)
        tr_code = int(dut.tr_code.value)
        tr_sign = int(dut.tr_sign.value)
        return dict(
            cal=int(dut.cal.value), qsel=int(dut.qsel.value), cph=int(dut.cph.value),
            late=int(dut.late.value), track=int(dut.track.value), boost=int(dut.boost.value),
            th=[signed(th_code >> 5 * i & 31, th_sign >> i & 1) for i in range(SLICERS)],
            tr=[signed(tr_code >> 6 * i & 63, tr_sign >> i & 1) for i in range(SLICERS)])

    async def start(self):
        dut = self.dut
        for name in ("word", "up", "dn", "lateup", "latedn", "reg_addr", "reg_wdata", "reg_we"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        cocotb.start_soon(Clock(dut.wclk, WORD_PERIOD_PS, unit="ps").start())
        for _ in range(4):
            await FallingEdge(dut.wclk)
        dut.rst_n.value = 1
        await self.write(REG_RESET_WORDS, SHORT_RESET)
        if self.late_start is not None:
            await self.write(REG_LATE_START, self.late_start)
        cocotb.start_soon(self.run())

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.wclk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_we.value = 1
        await FallingEdge(dut.wclk)
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.wclk)
        dut.reg_addr.value = address
        await RisingEdge(dut.wclk)
        await FallingEdge(dut.wclk)
        return int(dut.reg_rdata.value)

    def state(self):
        return STATES[int(self.dut.sequencer.state.value)]

    async def run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.wclk)
            controls = self.read_controls()
            state = self.state()
            self.state_words.setdefault(state, self.words)
            if controls != self.controls:
                self.trace.append(dict(word=self.words, state=state, **controls))
                self.controls = controls
            for watcher in self.watchers:
                watcher(self, state, controls)
            bits = next(self.transmitter)
            result = self.model.step(bits, controls)
            if self.late_reads is not None:
                for slicer in range(SLICERS):
                    up, dn, lateup, latedn = (result[name] >> slicer & 1
                                              for name in ("up", "dn", "lateup", "latedn"))
                    if up and dn:
                        self.late_reads["qualified"] += 1
                        self.late_reads["both"] += lateup and latedn
                        self.late_reads["none"] += not lateup and not latedn
            if self.sent_bits is not None:
                self.sent_bits += bits
                self.received_bits += [result["word"] >> j & 1 for j in range(8)]
            dut.word.value = result["word"]
            dut.up.value = result["up"]
            dut.dn.value = result["dn"]
            dut.lateup.value = result["lateup"]
            dut.latedn.value = result["latedn"]
            self.words += 1

    async def wait_words(self, count):
        target = self.words + count
        while self.words < target:
            await FallingEdge(self.dut.wclk)

    async def wait_state(self, state, limit):
        target = self.words + limit
        while self.state() != state:
            if self.words >= target:
                raise AssertionError(f"{state} not reached in {limit} word clocks (still {self.state()})")
            await FallingEdge(self.dut.wclk)

    def record(self):
        self.sent_bits = []
        self.received_bits = []

    def bit_errors(self):
        return logic_trace.bit_errors(self.sent_bits, self.received_bits)

    def trims(self):
        return list(self.read_controls()["tr"])

    def flags(self):
        return [int(self.dut.offset_flag.value) >> i & 1 for i in range(SLICERS)]

    def probe_model(self, seed=7):
        model = LaneModel(self.settings["parameters"], self.channel, sampling_phase_ps=self.sampling_phase_ps,
                          seed=seed)
        model.offsets_mv = list(self.model.offsets_mv)
        model.extra_taps_mv = dict(self.model.extra_taps_mv)
        return model

    def residuals(self):
        """Offset left at the current trims, measured on a copy of the model at the cal clock."""
        controls = self.read_controls()
        cal = offset_probe.cal_controls(controls["qsel"], controls["cph"], controls["tr"], controls["boost"])
        return offset_probe.residual_offsets(self.probe_model(), cal, offset_probe.preamble(self.alignment))

    def settle_words(self):
        """Word clocks from the start of the offset step to the last trim change in it."""
        start = self.state_words.get("offset")
        end = self.state_words.get("lock")
        if start is None or end is None:
            return None
        return logic_trace.settle_words(self.trace, start, end)


async def offset_case(dut, offsets_mv, alignment=0, flagged=(), sampling_phase_ps=None, channel=None):
    settings = config()
    lane = Lane(dut, settings, channel=channel, offsets_mv=offsets_mv, alignment=alignment,
                sampling_phase_ps=sampling_phase_ps)
    await lane.start()
    await lane.wait_state("lock", SHORT_RESET + 4100)
    await lane.wait_words(2)
    flags = lane.flags()
    residuals = lane.residuals()
    dut._log.info("trims %s flags %s residuals %s mV settle %s word clocks",
                  lane.trims(), flags, [round(value, 1) for value in residuals], lane.settle_words())
    for slicer in range(SLICERS):
        if slicer in flagged:
            assert flags[slicer] == 1, f"slicer {slicer} beyond the trim range is not flagged"
        else:
            assert flags[slicer] == 0, f"slicer {slicer} flagged"
            assert abs(residuals[slicer]) <= OFFSET_LIMIT_MV, \
                f"slicer {slicer} left at {residuals[slicer]:.1f} mV"
    return lane


async def trained_lane(dut, settings=None, **options):
    settings = settings or config()
    lane = Lane(dut, settings, **options)
    await lane.start()
    await lane.wait_state("lock", SHORT_RESET + 4100)
    lane.transmitter.send("prbs")
    await lane.wait_state("track", 80000)
    await lane.wait_words(TRACK_START)
    return lane


async def traffic_holds(dut, patterns, extra_taps_mv=None, words=3000):
    lane = await trained_lane(dut)
    for pattern in patterns:
        if extra_taps_mv:
            lane.model.extra_taps_mv = dict(extra_taps_mv)
        lane.transmitter.send("repeat", pattern)
        await lane.wait_words(TRACK_START)
        before = lane.trims()
        await lane.wait_words(words)
        after = lane.trims()
        dut._log.info("pattern %s: trims %s then %s", pattern, before, after)
        assert after == before, f"trims moved under {pattern}: {before} to {after}"
        lane.transmitter.send("prbs")
        lane.model.extra_taps_mv = {}
        await lane.wait_words(TRACK_START)


@cocotb.test()
async def settle_positive(dut):
    """+40 mV on every slicer converges within the offset step"""
    await offset_case(dut, [40.0] * SLICERS)


@cocotb.test()
async def settle_negative(dut):
    """-40 mV on every slicer converges within the offset step"""
    await offset_case(dut, [-40.0] * SLICERS)


@cocotb.test()
async def calibration_short(dut):
    """short channel: the cph scan finds the crossing, every slicer converges and none is flagged"""
    lane = await offset_case(dut, [40.0, -40.0, 25.0, -10.0], channel="short")
    dut._log.info("short channel: qsel %d, cph %d", lane.read_controls()["qsel"], lane.read_controls()["cph"])


def trim_range_mv(settings):
    """Offset that trim +63 removes, measured on the model alone at the middle passing cph code."""
    model = LaneModel(settings["parameters"], settings["channel"], seed=5)
    model.offsets_mv = [0.0] * SLICERS
    source = offset_probe.preamble(0)
    qsel = qsel_of(model)

    # away from the crossing the residue alone exceeds the trim range
    codes = offset_probe.passing_codes(model, qsel, RESET_BOOST, source)
    if not codes:
        qsel = 1 - qsel
        codes = offset_probe.passing_codes(model, qsel, RESET_BOOST, source)
    if not codes:
        raise RuntimeError("no cph code passes with every offset at zero")
    controls = offset_probe.cal_controls(qsel, codes[len(codes) // 2], [offset_probe.TRIM_END] * SLICERS,
                                         RESET_BOOST)
    return min(-value for value in offset_probe.residual_offsets(model, controls, source))


@cocotb.test()
async def offset_beyond_range(dut):
    """one slicer 30 mV beyond the trim range is flagged, the others converge"""
    beyond = trim_range_mv(config()) + 30.0
    dut._log.info("slicer 2 offset %.1f mV", beyond)
    await offset_case(dut, [20.0, -30.0, beyond, 10.0], flagged=(2,))


@cocotb.test()
async def preamble_even(dut):
    """preamble with 11 starting on an even bit: qsel 1"""
    lane = await offset_case(dut, [15.0, -25.0, 35.0, -5.0], alignment=0)
    assert lane.read_controls()["qsel"] == 1


@cocotb.test()
async def preamble_odd(dut):
    """preamble with 11 starting on an odd bit: qsel 0"""
    lane = await offset_case(dut, [15.0, -25.0, 35.0, -5.0], alignment=1)
    assert lane.read_controls()["qsel"] == 0


def crossing_phase(settings, end):
    """A sampling phase whose passing cph codes sit at one end of the range, from the model alone."""
    base = settings.get("sampling_phase_ps")
    if base is None:
        raise RuntimeError("no sampling phase in the bench settings")
    offsets = [30.0, -30.0, 30.0, -30.0]
    for shift in range(0, 801, 25):
        for sign in (1, -1):
            phase = base + sign * shift
            model = LaneModel(settings["parameters"], settings["channel"], sampling_phase_ps=phase, seed=3)
            model.offsets_mv = list(offsets)
            codes = offset_probe.passing_codes(model, qsel_of(model), RESET_BOOST, offset_probe.preamble(0))
            if codes and (codes[0] == 0 if end == "low" else codes[-1] == offset_probe.CPH_CODES - 1) and len(codes) < 16:
                return phase, codes, offsets
    raise RuntimeError(f"no sampling phase puts the crossing at the {end} end of the cph range")


def qsel_of(model):
    """qsel from the preamble read on the data clocks, as the logic takes it."""
    source = offset_probe.preamble(0)
    controls = dict(cal=0, qsel=0, cph=RESET_CPH, late=64, track=0, boost=RESET_BOOST, th=[0] * 4, tr=[0] * 4)
    equal = 0
    for _ in range(16):
        word = model.step(next(source), controls)["word"]
        equal += sum((word >> 2 * k & 1) == (word >> 2 * k + 1 & 1) for k in range(4)) - 2
    return int(equal > 0)


async def crossing_case(dut, end):
    settings = config()
    phase, codes, offsets = crossing_phase(settings, end)
    dut._log.info("sampling phase %s ps, passing cph codes %s", phase, codes)
    lane = await offset_case(dut, offsets, sampling_phase_ps=phase)
    cph = lane.read_controls()["cph"]
    assert cph in codes, f"cph {cph} outside the passing codes {codes}"


@cocotb.test()
async def crossing_low_end(dut):
    """preamble crossing at the low end of the cph range"""
    await crossing_case(dut, "low")


@cocotb.test()
async def crossing_high_end(dut):
    """preamble crossing at the high end of the cph range"""
    await crossing_case(dut, "high")


@cocotb.test()
async def long_preamble(dut):
    """preamble held 150 us past the offset step: lock times out, no search on the preamble"""
    settings = config()
    lane = Lane(dut, settings)
    searched_early = []
    lane.watchers.append(lambda lane, state, controls: searched_early.append(lane.words)
                         if state == "search" and lane.transmitter.mode == "preamble" else None)
    await lane.start()
    await lane.wait_state("lock", SHORT_RESET + 4100)
    await lane.wait_words(PREAMBLE_HOLD_WORDS)
    assert lane.state() == "lock", f"left lock on the preamble ({lane.state()})"
    assert int(dut.lock_timeout.value) == 1
    lane.transmitter.send("prbs")
    await lane.wait_state("track", 80000)
    assert not searched_early, "search started on the preamble"
    assert int(dut.no_code.value) == 0


@cocotb.test()
async def lock_retry(dut):
    """a lock time-out raises its flag, steps the codes and locks once PRBS7 arrives"""
    settings = config()
    lane = Lane(dut, settings)
    await lane.start()
    await lane.wait_state("lock", SHORT_RESET + 4100)
    assert int(dut.lock_timeout.value) == 0
    await lane.wait_words(4096 + 500)
    assert int(dut.lock_timeout.value) == 1, "no lock time-out on the preamble"
    attempts = await lane.read(REG_LOCK_ATTEMPTS)
    assert attempts >= 1
    assert lane.read_controls()["boost"] != RESET_BOOST, "boost not stepped on the retry"
    lane.transmitter.send("prbs")
    await lane.wait_state("search", 2 * 4096 + 100)
    assert int(dut.sequencer.locked.value) == 1


@cocotb.test()
async def traffic_1100_1010(dut):
    """1100 and 1010 traffic while tracking: trims hold"""
    await traffic_holds(dut, ["1100", "10"])


@cocotb.test()
async def traffic_repeating_bytes(dut):
    """01011000 and 01011111 with 20 mV of h2 and h3: trims hold"""
    await traffic_holds(dut, ["01011000", "01011111"], extra_taps_mv={2: 20.0, 3: 20.0})


@cocotb.test()
async def offset_step_tracked(dut):
    """a 20 mV offset step during PRBS7 is tracked and removed"""
    lane = await trained_lane(dut)
    before = lane.trims()
    await lane.write(REG_ERRORS, 0)
    lane.record()
    lane.model.offsets_mv = [value + 20.0 for value in lane.model.offsets_mv]
    await lane.wait_words(6000)
    errors = await lane.read(REG_ERRORS)
    bit_errors, compared = lane.bit_errors()
    after = lane.trims()
    residuals = lane.residuals()
    dut._log.info("trims %s to %s, residuals %s mV, %d bit errors in %d bits, prbs checker errors %d",
                  before, after, [round(value, 1) for value in residuals], bit_errors, compared, errors)
    for slicer in range(SLICERS):
        assert abs(after[slicer] - before[slicer]) >= 3, f"slicer {slicer} trim did not follow the step"
        assert abs(residuals[slicer]) <= OFFSET_LIMIT_MV, f"slicer {slicer} left at {residuals[slicer]:.1f} mV"


async def late_case(dut, start):
    settings = config()
    lane = Lane(dut, settings)
    lane.late_start = start
    await lane.start()
    await lane.wait_state("lock", SHORT_RESET + 4100)
    lane.transmitter.send("prbs")
    await lane.wait_state("track", 80000)
    assert lane.read_controls()["late"] == start
    await lane.wait_words(2000)
    lane.late_reads = dict(qualified=0, both=0, none=0)
    await lane.wait_words(1000)
    late = lane.read_controls()["late"]
    reads = lane.late_reads
    dut._log.info("late code %d from %d, qualified reads %s", late, start, reads)
    assert late != start, "late code did not move"
    assert reads["qualified"] > 0
    assert reads["both"] <= 0.8 * reads["qualified"], "most reads late on both sides"
    assert reads["none"] <= 0.8 * reads["qualified"], "most reads with no late decision"


@cocotb.test()
async def late_from_early(dut):
    """late code started at 0 (every decision late) moves to where only some are late"""
    await late_case(dut, 0)


@cocotb.test()
async def late_from_late(dut):
    """late code started at the top, 127 (no decision late), moves to where only some are late"""
    await late_case(dut, 127)


async def search_case(dut, channel):
    settings = config()
    lane = await trained_lane(dut, settings, channel=channel)
    controls = lane.read_controls()
    h1 = controls["th"][0]
    dut._log.info("%s channel: boost %d, h1 %d", channel, controls["boost"], h1)
    assert int(dut.no_code.value) == 0
    assert -31 < h1 < 31, f"h1 {h1} at a DAC end"
    await lane.write(REG_ERRORS, 0)
    await lane.wait_words(1000)
    errors = await lane.read(REG_ERRORS)
    assert errors == 0, f"{errors} PRBS7 checker errors at the codes found"


@cocotb.test()
async def search_long(dut):
    """search on the long channel finds error-free codes"""
    await search_case(dut, "long")


@cocotb.test()
async def search_short(dut):
    """search on the short channel finds error-free codes"""
    await search_case(dut, "short")


def known_pulses(parameters):
    """The long channel replaced by triangles a UI to either side of each cursor.

    Every boost code has the same postcursors and its own main cursor, and the main cursors stay
    inside the slicer's measured overdrives, so the eye and its best code are known exactly.
    """
    known = json.loads(json.dumps(parameters))
    entry = known["pulse"]["long"]
    time = entry["start_ps"] + entry["step_ps"] * np.arange(len(entry["mv"][0]))
    pulses = []
    for main in KNOWN_MAIN_MV:
        pulse = np.zeros(time.size)
        for index, height in {0: main, **KNOWN_TAPS_MV}.items():
            pulse += height * np.clip(1 - np.abs(time - KNOWN_PEAK_PS - index * link.UI_PS) / link.UI_PS, 0, None)
        pulses.append(pulse.tolist())
    entry.update(mv=pulses, constant_mv=[0.0] * link.BOOSTS, residual_mv=[0.0] * link.BOOSTS)
    return known


@cocotb.test()
async def search_known_pulses(dut):
    """known pulses where boost codes 1 to 3 are error-free over the whole DAC: the widest eye is taken"""
    settings = dict(config())
    settings["parameters"] = known_pulses(settings["parameters"])
    eyes = []
    for boost in range(link.BOOSTS):
        pulse = link.Pulse(settings["parameters"], "long", boost)
        h, main = pulse.cursors(KNOWN_PEAK_PS)
        eyes.append(link.best_code(settings["parameters"], h, main, pulse.constant))
    boost = max(range(link.BOOSTS), key=lambda code: eyes[code][1])
    code = eyes[boost][0]
    lane = await trained_lane(dut, settings, channel="long", offsets_mv=[0.0] * SLICERS,
                              sampling_phase_ps=KNOWN_PEAK_PS)
    controls = lane.read_controls()
    dut._log.info("known pulses: boost %d, h1 %d, the model's best boost %d and code %d (eyes %s mV)",
                  controls["boost"], controls["th"][0], boost, code, [round(eye) for _, eye in eyes])
    assert int(dut.no_code.value) == 0
    assert controls["boost"] == boost, f"boost {controls['boost']} taken where boost {boost} has the widest eye"
    assert abs(controls["th"][0] - code) <= 2, f"h1 code {controls['th'][0]} where the best code is {code}"


@cocotb.test()
async def search_no_code(dut):
    """no error-free code: reset codes kept and no_code raised"""
    settings = config()
    lane = Lane(dut, settings)
    trimmed = list(lane.model.offsets_mv)

    # every slicer decides against its own sign whatever the input, which no code can open
    def close_eye(lane, state, controls):
        if state == "search":
            lane.model.offsets_mv = [1000.0, -1000.0, 1000.0, -1000.0]
        elif state == "track":
            lane.model.offsets_mv = list(trimmed)

    lane.watchers.append(close_eye)
    await lane.start()
    await lane.wait_state("lock", SHORT_RESET + 4100)
    lane.transmitter.send("prbs")
    await lane.wait_state("track", 80000)
    await lane.wait_words(4)
    controls = lane.read_controls()
    assert int(dut.no_code.value) == 1
    assert controls["boost"] == RESET_BOOST and controls["th"] == [RESET_H1] * SLICERS


@cocotb.test(skip=os.environ.get("ENATRIM_LOGIC_TRAIN") != "1")
async def training_run(dut):
    """one training run, its codes and trace written as JSON"""
    settings = config()
    lane = Lane(dut, settings)
    transfers = settings.get("trim_transfers")
    if transfers:
        lane.model.set_trim_transfers(transfers)
    await lane.start()
    await lane.wait_state("lock", SHORT_RESET + 4100)
    await lane.wait_words(2)
    controls = lane.read_controls()
    offset_trims = controls["tr"]
    residuals = lane.model.residuals_mv(offset_trims)
    start, end = lane.state_words["offset"], lane.state_words["lock"]
    settled = logic_trace.settle_within(lane.trace, start, end, lane.model.residuals_mv, OFFSET_LIMIT_MV)
    result = dict(
        channel=lane.channel, offsets_mv=list(lane.model.offsets_mv), offset_trims=offset_trims,
        offset_flag=lane.flags(), offset_residuals_mv=residuals, cph=controls["cph"], qsel=controls["qsel"],
        settle_words=settled, offset_start=start, offset_words=end - start,
        last_trim_change_words=lane.settle_words())

    if settings.get("until", "track") == "track":
        lane.transmitter.send("prbs")
        await lane.wait_state("track", 80000)
        await lane.wait_words(TRACK_START)
        controls = lane.read_controls()
        result.update(boost=controls["boost"], h1=controls["th"][0], trims=controls["tr"], cph=controls["cph"],
                      qsel=controls["qsel"], late=controls["late"], no_code=int(dut.no_code.value),
                      lock_timeout=int(dut.lock_timeout.value))

        step_mv = settings.get("step_mv")
        if step_mv:
            before = controls["tr"]
            lane.record()
            stepped = lane.words
            lane.model.offsets_mv = [value + step_mv for value in lane.model.offsets_mv]
            await lane.wait_words(settings["step_words"])
            errors, compared = lane.bit_errors()
            after = lane.trims()
            result.update(step_mv=step_mv, step_start=stepped, step_trims_before=before, step_trims_after=after,
                          step_errors=errors, step_bits=compared,
                          step_residuals_mv=lane.model.residuals_mv(after),
                          step_settle_words=logic_trace.settle_within(
                              lane.trace, stepped, lane.words, lane.model.residuals_mv, OFFSET_LIMIT_MV))

    result.update(state_words={state: word - start for state, word in lane.state_words.items()},
                  trace=lane.trace)
    with open(settings["output"], "w") as handle:
        json.dump(result, handle, indent=1)
