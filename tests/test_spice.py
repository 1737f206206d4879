import pytest

from enatrim import measure, spice


def test_figure_names_with_error_are_not_failures():
    assert not spice.failed("term_cm_error_mv = 0.056\npad_cm_error_mv = 0.02\n")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 a b nosuch",
    "ERROR: (internal)  no such vector",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22",
    "Fatal error: circuit not parsed.",
    "simulation interrupted",
])
def test_reported_errors_are_failures(line):
    assert spice.failed("Circuit: lane\n" + line + "\n")


def test_header_names_the_corner_models():
    text = spice.header("slow")
    assert "mos_ss" in text and "res_wcs" in text and ".temp 105" in text and "vdd=1.14" in text


def test_mismatch_header_uses_the_mismatch_section():
    assert "mos_tt_mismatch" in spice.header("typical", seed=3)
    assert ".option seed=3" in spice.header("typical", seed=3)


def test_drawn_cell_without_extraction_raises():
    with pytest.raises(RuntimeError, match="nocell"):
        spice.netlists(drawn=["nocell"])


def test_unknown_corner_raises():
    with pytest.raises(KeyError):
        spice.header("nokit")


def test_numbers_reads_printed_figures():
    log = "errors = 0\nbits = 127\n  eye_mv = 520.7\n"
    assert spice.numbers(log, ["errors", "bits"]) == {"errors": 0.0, "bits": 127.0}


def test_numbers_missing_figure_raises():
    with pytest.raises(RuntimeError):
        spice.numbers("errors = 0\n", ["errors", "eye_mv"])


PAUSED = """\
1 : condition met: stop  when time = 1.3e-09
doAnalyses: Too many iterations without convergence

tran simulation interrupted
2 : condition met: stop  when time = 2.9e-09
doAnalyses: pause requested
simulation interrupted
"""


def test_pauses_pass_only_where_allowed():
    assert not spice.failed(PAUSED, paused=True)
    assert spice.failed(PAUSED)


@pytest.mark.parametrize("log", [
    PAUSED + "simulation interrupted\n",
    PAUSED.replace("doAnalyses: pause requested", "Error: no such vector opp"),
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08\n" + PAUSED,
], ids=["interrupt with no stop", "error at a stop", "stalled step"])
def test_paused_runs_still_fail_on_errors(log):
    assert spice.failed(log, paused=True)


def test_slow_cold_header():
    text = spice.header("slow_cold")
    assert "mos_ss" in text and "res_wcs" in text and ".temp -40" in text and "vdd=1.14" in text


def test_crossed_corner_never_replaces_a_locked_corner(monkeypatch):
    monkeypatch.setattr(spice, "CROSSED", {"slow": dict(spice.CROSSED["slow_cold"])})
    assert ".temp 105" in spice.header("slow")

# pausing session

HALVES = """rc halves
r1 in mid 1k
r2 mid 0 1k
c1 mid 0 0.1p
vin in 0 0
iinj 0 mid pwl(0 0 2n 0 2.01n 1m 10n 1m)
.end
"""


def session_record(tmp_path, commands):
    session = spice.Session(HALVES, tmp_path)
    for batch in commands:
        session.send(*batch)
    return session, session.close()


def test_session_changes_a_source_while_paused(tmp_path):
    _, log = session_record(tmp_path, [
        ["set wr_singlescale", "set wr_vecnames", "stop when time > 3n", "tran 10p 10n 0 10p",
         "wrdata first.txt mid"],
        ["alter @iinj[pwl] = [ 0 0 2n 0 2.01n 1m 5n 1m 5.01n -2m 10n -2m ]", "delete all", "resume",
         "wrdata second.txt mid"],
    ])
    first = measure.read_wrdata(tmp_path / "first.txt", ["mid"])
    second = measure.read_wrdata(tmp_path / "second.txt", ["mid"])
    assert 3e-9 <= first["time"][-1] < 3.1e-9
    assert second["time"][-1] == pytest.approx(10e-9)
    assert measure.sample(second["time"], second["mid"], [4e-9, 9e-9]) == pytest.approx([0.5, -1.0], rel=1e-3)


def test_session_error_raises(tmp_path):
    with pytest.raises(RuntimeError):
        session_record(tmp_path, [["tran 10p 10n", "wrdata out.txt nosuchnode"]])


def test_caller_parameters_become_param_lines():
    assert spice.parameters(["reset_words=32768", " txcm = 0 "]) == ".param reset_words=32768\n.param txcm=0\n"


@pytest.mark.parametrize("setting", ["reset_words", "=3", "reset words=3", "reset_words="])
def test_malformed_caller_parameters_raise(setting):
    with pytest.raises(ValueError):
        spice.parameters([setting])


RC_DECK = """rc
v1 in 0 pulse(0 1 0 1n 1n 5n 10n)
r1 in out 1k
c1 out 0 1p
.control
tran {step} {stop}
print v(out)[length(v(out)) - 1]
.endc
.end
"""


def test_execute_counts_the_cpu_of_its_ngspice(tmp_path):
    _, short = spice.execute(RC_DECK.format(step="1n", stop="20n"), tmp_path / "short")
    log, long = spice.execute(RC_DECK.format(step="1p", stop="2u"), tmp_path / "long")
    assert "v(out)" in log.lower() or "length" in log.lower()
    assert 0 <= short < long
    assert (tmp_path / "long" / "ngspice.log").read_text() == log


def test_execute_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        spice.execute("broken\nr1 a 0 nonsense\n.tran 1p 1n\n.end\n", tmp_path)
