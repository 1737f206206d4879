"""Enatrim channel models: differential RLGC ladders with skin and dielectric loss."""

import argparse
import dataclasses
import math
import pathlib
import subprocess

import numpy as np
import skrf
from scipy.optimize import brentq, nnls

from enatrim.prbs import EDGE, UNIT_INTERVAL

IMPEDANCE = 50.0
PAD = 200e-15
COUPLING = 100e-9
FIT_FREQUENCY = 625e6
FIT_TOLERANCE = 0.2
SECTION_DELAY = 25e-12

SKIN_CORNERS = (15e6, 200e6, 2.5e9)
DIELECTRIC_CORNERS = (250e6, 3e9)
SKIN_BAND = (10e6, 5e9)
DIELECTRIC_BAND = (150e6, 5e9)


@dataclasses.dataclass(frozen=True)
class Line:
    name: str
    target: float
    inductance: float
    capacitance: float
    resistance: float
    skin: float
    loss_tangent: float
    length: float

    @property
    def delay(self):
        return self.length * math.sqrt(self.inductance * self.capacitance)

    @property
    def sections(self):
        return math.ceil(self.delay / SECTION_DELAY - 1e-9)


def stripline(name, target, width, thickness, permittivity, skin, loss_tangent, length):
    velocity = 299792458.0 / math.sqrt(permittivity)
    return Line(
        name=name,
        target=target,
        inductance=IMPEDANCE / velocity,
        capacitance=1.0 / (IMPEDANCE * velocity),
        resistance=1.72e-8 / (width * thickness),
        skin=skin,
        loss_tangent=loss_tangent,
        length=length,
    )


# 2.5 mil stripline in FR4 with standard-profile foil; the skin coefficient includes
# about 1.9x for copper roughness at 625 MHz
TRACE = dict(width=64e-6, thickness=17e-6, permittivity=4.2, skin=7.9e-3, loss_tangent=0.022)

LINES = {
    "short": stripline("short", 3.0, length=0.156, **TRACE),
    "long": stripline("long", 14.0, length=0.732, **TRACE),
}


def band_grid(band, points=200):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


def skin_branches(line):
    """Parallel R-L branches per metre whose summed resistance follows sqrt(Rdc^2 + k^2 f)."""
    frequency = band_grid(SKIN_BAND)
    target = np.hypot(line.resistance, line.skin * np.sqrt(frequency))
    corners = np.array(SKIN_CORNERS)
    ratio = (frequency[:, None] / corners[None, :]) ** 2
    shape = ratio / (1 + ratio)
    resistance, _ = nnls(shape / target[:, None], (target - line.resistance) / target)
    inductance = resistance / (2 * np.pi * corners)
    return list(zip(resistance, inductance))


def dielectric_branches(line):
    """Series R-C branches per metre whose conductance follows 2 pi f C tan(delta)."""
    frequency = band_grid(DIELECTRIC_BAND)
    target = 2 * np.pi * frequency * line.capacitance * line.loss_tangent
    corners = np.array(DIELECTRIC_CORNERS)
    ratio = (frequency[:, None] / corners[None, :]) ** 2
    shape = ratio / (1 + ratio)
    conductance, _ = nnls(shape / target[:, None], np.ones_like(target))
    capacitance = conductance / (2 * np.pi * corners)
    return list(zip(conductance, capacitance))


@dataclasses.dataclass(frozen=True)
class Section:
    resistance: float
    inductance: float
    skin: tuple
    capacitance: float
    dielectric: tuple


def round6(value):
    return float(f"{value:.6g}")


def section(line):
    """Element values of one ladder section, rounded as they are written to SPICE."""
    step = line.length / line.sections
    skin = tuple((round6(r * step), round6(l * step)) for r, l in skin_branches(line) if r > 0)
    dielectric = tuple(
        (round6(1 / (g * step)), round6(c * step)) for g, c in dielectric_branches(line) if g > 0
    )

    # branch inductance and capacitance are taken from the main L and C, so that the line
    # keeps its L and C (and 50 ohm) at 1 GHz
    omega = 2 * np.pi * 1e9
    internal = sum(l / (1 + (omega * l / r) ** 2) for r, l in skin)
    branch = sum(c / (1 + (omega * r * c) ** 2) for r, c in dielectric)
    return Section(
        resistance=round6(line.resistance * step),
        inductance=round6(line.inductance * step - internal),
        skin=skin,
        capacitance=round6(line.capacitance * step - branch),
        dielectric=dielectric,
    )


def arms(values, frequency):
    s = 2j * np.pi * frequency
    series = values.resistance + s * values.inductance
    for r, l in values.skin:
        series = series + r * s * l / (r + s * l)
    shunt = s * values.capacitance
    for r, c in values.dielectric:
        shunt = shunt + s * c / (1 + s * r * c)
    return series, shunt


def two_port(abcd, frequency, name):
    return skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="hz"),
        s=skrf.network.a2s(abcd, IMPEDANCE), z0=IMPEDANCE, name=name,
    )


def series_abcd(impedance):
    abcd = np.zeros((len(impedance), 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 0, 1] = impedance
    return abcd


def shunt_abcd(admittance):
    abcd = np.zeros((len(admittance), 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 1, 0] = admittance
    return abcd


def network(line, frequency, receiver_pad=True, coupling=True):
    """Single-ended network of one side, transmitter pad to receiver pad."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    s = 2j * np.pi * frequency
    series, shunt = arms(section(line), frequency)
    ladder = two_port(series_abcd(series) @ shunt_abcd(shunt), frequency, "section")

    parts = [two_port(shunt_abcd(s * PAD), frequency, "tx pad")]
    if coupling:
        parts.append(two_port(series_abcd(1 / (s * COUPLING)), frequency, "coupling"))
    parts += [ladder] * line.sections
    if receiver_pad:
        parts.append(two_port(shunt_abcd(s * PAD), frequency, "rx pad"))
    return skrf.network.cascade_list(parts)


def differential(line, frequency):
    """Mixed-mode network of the two uncoupled sides, SDD21 between 100 ohm terminations."""
    single = network(line, frequency)
    count = len(single.frequency)
    s = np.zeros((count, 4, 4), dtype=complex)
    for side in (0, 1):
        for row in (0, 1):
            for column in (0, 1):
                s[:, side + 2 * row, side + 2 * column] = single.s[:, row, column]
    pair = skrf.Network(frequency=single.frequency, s=s, z0=IMPEDANCE)
    pair.se2gmm(p=2)
    return pair


def insertion_loss(line, frequency):
    return -20 * np.log10(np.abs(differential(line, frequency).s[:, 1, 0]))


def fit_length(line):
    """Length (m) at which the line meets its loss target at 625 MHz."""
    def error(length):
        trial = dataclasses.replace(line, length=length)
        return insertion_loss(trial, FIT_FREQUENCY)[0] - line.target
    return brentq(error, 0.01, 5.0, xtol=1e-5)


def subcircuit(line):
    values = section(line)
    name = f"channel_{line.name}"
    lines = [
        "* generated by enatrim/channel.py, do not edit",
        f"* {line.name} channel: {line.length * 1e3:.0f} mm, {line.sections} sections a side, "
        f"fitted to {line.target:.1f} dB differential loss at 625 MHz",
        f".subckt {name} txp txn rxp rxn vss",
    ]
    for side in ("p", "n"):
        lines += [
            f"* side {side}: transmitter pad, then board coupling, then ladder",
            f"cpad{side} tx{side} vss {PAD:.6g}",
            f"ccoup{side} tx{side} {side}0 {COUPLING:.6g}",
        ]
        for index in range(1, line.sections + 1):
            start = f"{side}{index - 1}"
            end = f"rx{side}" if index == line.sections else f"{side}{index}"
            node = f"{side}{index}"
            lines.append(f"r{node} {start} {node}r {values.resistance:.6g}")
            lines.append(f"l{node} {node}r {node}s0 {values.inductance:.6g}")
            for branch, (r, l) in enumerate(values.skin, 1):
                tail = end if branch == len(values.skin) else f"{node}s{branch}"
                lines.append(f"r{node}s{branch} {node}s{branch - 1} {tail} {r:.6g}")
                lines.append(f"l{node}s{branch} {node}s{branch - 1} {tail} {l:.6g}")
            lines.append(f"c{node} {end} vss {values.capacitance:.6g}")
            for branch, (r, c) in enumerate(values.dielectric, 1):
                lines.append(f"r{node}d{branch} {end} {node}d{branch} {r:.6g}")
                lines.append(f"c{node}d{branch} {node}d{branch} vss {c:.6g}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def write_subcircuits(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for line in LINES.values():
        path = folder / f"channel_{line.name}.sp"
        path.write_text(subcircuit(line))
        paths.append(path)
    return paths


def run_ngspice(deck, rundir):
    """Run a deck of plain R, L, C and sources in its own folder on one thread."""
    rundir = pathlib.Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text("set num_threads=1\n")
    (rundir / "deck.sp").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=rundir, capture_output=True, text=True,
    )
    log = result.stdout + result.stderr
    (rundir / "ngspice.log").write_text(log)
    lowered = log.lower()
    if result.returncode != 0 or "error" in lowered or "warning" in lowered:
        raise RuntimeError(f"ngspice failed in {rundir}, see ngspice.log")
    return log


def pulse_wave(time, start, amplitude=1.0):
    """Unit NRZ pulse with linear edges, one unit interval wide at half height."""
    rise = np.clip((time - start) / EDGE, 0, 1)
    fall = np.clip((time - start - UNIT_INTERVAL) / EDGE, 0, 1)
    return amplitude * (rise - fall)


def pulse_grid(line, step=2e-12, window=None):
    if window is None:
        window = 16e-9 * math.ceil((line.delay + 20e-9) / 16e-9)
    return np.arange(int(round(window / step))) * step


def fft_pulse(line, time, start=1e-9):
    """Differential response to a 1 V open-circuit unit pulse from the FFT of the Python S21."""
    count = len(time)
    step = time[1] - time[0]

    # the dc bin leaves out the coupling capacitor, whose 10 us droop stays invisible
    # in the window but would be spread over it by a periodic transform
    frequency = np.fft.rfftfreq(count, step)
    gain = np.empty(len(frequency), dtype=complex)
    gain[1:] = network(line, frequency[1:]).s[:, 1, 0] / 2
    gain[0] = network(line, [1.0], coupling=False).s[0, 1, 0].real / 2
    return np.fft.irfft(np.fft.rfft(pulse_wave(time, start)) * gain, count)


def spice_pulse(line, rundir, time, start=1e-9):
    """Differential response of the emitted subcircuit in ngspice, on the same time grid."""
    rundir = pathlib.Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / f"channel_{line.name}.sp").write_text(subcircuit(line))
    step = time[1] - time[0]
    corners = [0.0, start, start + EDGE, start + UNIT_INTERVAL, start + UNIT_INTERVAL + EDGE]
    levels = [0.0, 0.0, 0.5, 0.5, 0.0]
    positive = " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(corners, levels))
    negative = " ".join(f"{t:.6g} {-v:.6g}" for t, v in zip(corners, levels))
    deck = "\n".join([
        f"{line.name} channel pulse response",
        f".include channel_{line.name}.sp",
        f"vsp sp 0 pwl({positive})",
        f"vsn sn 0 pwl({negative})",
        "rsp sp txp 50",
        "rsn sn txn 50",
        f"xchannel txp txn rxp rxn 0 channel_{line.name}",
        f"cpadp rxp 0 {PAD:.6g}",
        f"cpadn rxn 0 {PAD:.6g}",
        "rloadp rxp 0 50",
        "rloadn rxn 0 50",
        f".tran {step:.6g} {time[-1]:.6g} 0 {step:.6g}",
        ".control",
        "run",
        "wrdata pulse.txt v(rxp)-v(rxn)",
        ".endc",
        ".end",
        "",
    ])
    run_ngspice(deck, rundir)
    table = np.loadtxt(rundir / "pulse.txt", ndmin=2)
    if table.shape[0] < 100 or table.shape[1] != 2 or table[-1, 0] < time[-1] * 0.999:
        raise RuntimeError(f"ngspice pulse response in {rundir} is incomplete")
    return np.interp(time, table[:, 0], table[:, 1])


def worst_difference(simulated, expected):
    return np.max(np.abs(simulated - expected)) / np.max(np.abs(expected))


def pulse_check(line, rundir, step=2e-12, window=None):
    """Pulse responses of the emitted subcircuit (ngspice) and of the Python S21 (FFT).

    Returns time, the ngspice and the FFT responses (differential volts for a 1 V
    open-circuit pulse) and their worst difference as a share of the pulse peak.
    """
    time = pulse_grid(line, step, window)
    expected = fft_pulse(line, time)
    simulated = spice_pulse(line, rundir, time)
    return time, simulated, expected, worst_difference(simulated, expected)


def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    frequency = np.logspace(7, math.log10(5e9), 300)
    figure, axes = pyplot.subplots(figsize=(5.5, 3.4), dpi=100)
    for line, colour in zip(LINES.values(), ("tab:blue", "tab:red")):
        loss = insertion_loss(line, frequency)
        marker = insertion_loss(line, FIT_FREQUENCY)[0]
        axes.semilogx(frequency / 1e9, -loss, color=colour,
                      label=f"{line.name}, {line.length * 1e3:.0f} mm")
        axes.plot(FIT_FREQUENCY / 1e9, -marker, "o", color=colour)
        axes.annotate(f"{marker:.2f} dB", (FIT_FREQUENCY / 1e9, -marker),
                      textcoords="offset points", xytext=(6, 4), fontsize=8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.set_xlim(0.01, 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)


def report(rundir=None):
    for line in LINES.values():
        values = section(line)
        loss = insertion_loss(line, FIT_FREQUENCY)[0]
        print(f"{line.name}: length = {line.length * 1e3:.1f} mm, delay = {line.delay * 1e9:.3f} ns, "
              f"sections = {line.sections}, section delay = {line.delay / line.sections * 1e12:.2f} ps")
        print(f"{line.name}: loss_625 = {loss:.3f} dB (target {line.target:.1f}), "
              f"fitted length = {fit_length(line) * 1e3:.1f} mm")
        print(f"{line.name}: skin branches {len(values.skin)}, dielectric branches {len(values.dielectric)}")
        if rundir is not None:
            *_, worst = pulse_check(line, pathlib.Path(rundir) / f"pulse_{line.name}")
            print(f"{line.name}: pulse_error = {worst * 100:.3f} % of peak")


def main():
    parser = argparse.ArgumentParser(description="write, plot and check the channel models")
    parser.add_argument("--out", help="folder for channel_short.sp and channel_long.sp")
    parser.add_argument("--plot", help="insertion loss plot (png)")
    parser.add_argument("--check", help="run folder for the ngspice pulse-response check")
    parser.add_argument("--report", action="store_true", help="print the fitted figures")
    arguments = parser.parse_args()
    if not (arguments.out or arguments.plot or arguments.check or arguments.report):
        parser.error("nothing to do")
    if arguments.out:
        for path in write_subcircuits(arguments.out):
            print(f"wrote {path}")
    if arguments.plot:
        plot(arguments.plot)
        print(f"wrote {arguments.plot}")
    if arguments.report or arguments.check:
        report(arguments.check)


if __name__ == "__main__":
    main()
