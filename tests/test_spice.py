"""Run seed and seeded header tests."""

import os

import pytest

from pll import spice


def write_header(path, seed_line):
    path.write_text(f"* tt\n.include models.pm\n{seed_line}\n.temp 25\n.param vtsigma=0.015\n")
    return str(path)


def test_seed_from_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert spice.run_seed() == 3


def test_seed_from_the_header_when_signoff_leaves_it_empty(tmp_path, monkeypatch):
    print("checking that an empty SIGNOFF_SEED falls back to the header's .option seed")
    monkeypatch.setenv("SIGNOFF_SEED", "")
    monkeypatch.setenv("SIGNOFF_HEADER", write_header(tmp_path / "header.spice", ".option seed=7 "))
    assert spice.run_seed() == 7


def test_seed_without_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert spice.run_seed() == 1


@pytest.mark.parametrize("value", ["x", "-1", "1.5"])
def test_garbled_seed(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_SEED", value)
    with pytest.raises(spice.SimError):
        spice.run_seed()


def test_header_without_a_seed_line(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    monkeypatch.setenv("SIGNOFF_HEADER", write_header(tmp_path / "header.spice", "* no seed here"))
    with pytest.raises(spice.SimError):
        spice.run_seed()


def test_seeded_header_replaces_the_seed(tmp_path):
    header = write_header(tmp_path / "header.spice", ".option seed=1 ")
    copy = spice.seeded_header(header, 4, str(tmp_path))
    text = open(copy).read()
    assert ".option seed=4" in text and "seed=1" not in text
    assert ".param vtsigma=0.015" in text


class FakeRun:
    def __init__(self, text):
        self.returncode = 0
        self.stdout = text
        self.stderr = ""


PAUSED = """9 : condition met: stop  when time > 3.8668e-07
doAnalyses: Too many iterations without convergence

tran simulation interrupted
10: condition met: stop  when time > 4.02681e-07
doAnalyses: pause requested

simulation interrupted
SIMULATION DONE
"""


def test_run_passes_a_paused_and_resumed_transient(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: FakeRun(PAUSED))
    assert "SIMULATION DONE" in spice.run("* deck\n", str(tmp_path), "paused")


@pytest.mark.parametrize("ending", ["tran simulation(s) aborted", "Error: no such vector"])
def test_run_fails_an_analysis_error_that_is_not_a_pause(tmp_path, monkeypatch, ending):
    text = f"doAnalyses: Too many iterations without convergence\n\n{ending}\nSIMULATION DONE\n"
    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: FakeRun(text))
    with pytest.raises(spice.SimError):
        spice.run("* deck\n", str(tmp_path), "failed")


def fake_runs(monkeypatch, logs):
    """spice.run replaced by one that writes each given log in turn and fails on a bad one."""
    calls = []

    def run(deck, workdir, name):
        log = logs[len(calls)]
        calls.append(deck)
        with open(os.path.join(workdir, name + ".log"), "w") as handle:
            handle.write(log)
        if "SIMULATION DONE" not in log:
            raise spice.SimError(f"{name}: failed")
        return log

    monkeypatch.setattr(spice, "run", run)
    return calls


def test_run_finer_moves_on_only_after_a_stall(tmp_path, monkeypatch):
    print("a stall at the first step runs the second, which is returned with its deck")
    calls = fake_runs(monkeypatch, ["doAnalyses: Timestep too small", "SIMULATION DONE"])
    setting, built = spice.run_finer(lambda step: (f"deck at {step}", step * 2), (4, 3), str(tmp_path), "case")
    assert (setting, built) == (3, ("deck at 3", 6))
    assert calls == ["deck at 4", "deck at 3"]

    print("a first run that passes is the only run")
    calls = fake_runs(monkeypatch, ["SIMULATION DONE"])
    assert spice.run_finer(lambda step: (f"deck at {step}",), (4, 3), str(tmp_path), "case")[0] == 4
    assert calls == ["deck at 4"]


def test_run_finer_raises_other_failures_and_the_last_stall(tmp_path, monkeypatch):
    print("a failure that is not a stall is raised at once")
    calls = fake_runs(monkeypatch, ["Error: unknown subckt", "SIMULATION DONE"])
    with pytest.raises(spice.SimError):
        spice.run_finer(lambda step: (f"deck at {step}",), (4, 3), str(tmp_path), "case")
    assert len(calls) == 1

    print("a stall at the last setting is raised")
    fake_runs(monkeypatch, ["Timestep too small", "Timestep too small"])
    with pytest.raises(spice.SimError):
        spice.run_finer(lambda step: (f"deck at {step}",), (4, 3), str(tmp_path), "case")


STALLED = """doAnalyses: TRAN:  Timestep too small; time = 1.06674e-10, timestep = 5e-24: trouble with node "xtie_hi.n_m0_g"

tran simulation(s) aborted
"""


def test_stall_time_of_a_log():
    print("the first stall's time is read, and a log without one gives None")
    assert spice.stall_time(STALLED) == pytest.approx(1.06674e-10)
    twice = STALLED.replace("1.06674e-10", "6.59395e-10") + STALLED
    assert spice.stall_time(twice) == pytest.approx(6.59395e-10)
    assert spice.stall_time("SIMULATION DONE\n") is None
    assert spice.stall_time("Timestep too small; time = nothing\n") is None


def test_run_finer_keeps_the_stalled_log(tmp_path, monkeypatch):
    print("the stalled run's log is kept under its own name, and the run that follows writes the usual one")
    fake_runs(monkeypatch, [STALLED, STALLED.replace("1.06674e-10", "2e-9"), "SIMULATION DONE"])
    setting, _ = spice.run_finer(lambda step: (f"deck at {step}",), (4, 2, 1), str(tmp_path), "case")
    assert setting == 1
    with open(tmp_path / "case_stalled0.log") as handle:
        assert spice.stall_time(handle.read()) == pytest.approx(1.06674e-10)
    with open(tmp_path / "case_stalled1.log") as handle:
        assert spice.stall_time(handle.read()) == pytest.approx(2e-9)
    with open(tmp_path / "case.log") as handle:
        assert handle.read() == "SIMULATION DONE"

    print("a stall at the last setting leaves its log under the usual name")
    fake_runs(monkeypatch, [STALLED, STALLED])
    with pytest.raises(spice.SimError):
        spice.run_finer(lambda step: (f"deck at {step}",), (4, 2), str(tmp_path), "last")
    assert os.path.exists(tmp_path / "last_stalled0.log")
    assert os.path.exists(tmp_path / "last.log")


CELLS = """.subckt pfd vdd vss ref up wire=2
Cw1 up vss {wire*cwire}
.ends pfd
.subckt cp vdd vss up cpout wire=2
Cw1 cpout vss {wire*cwire}
.ends cp
.subckt ring vdd vss ck wire=2
.ends ring
"""


def test_wire_load_defaults_to_the_cells(monkeypatch):
    print("without WIRE_LOAD the netlist keeps the cells' doubled default")
    monkeypatch.delenv("WIRE_LOAD", raising=False)
    assert spice.wire_load() is None and spice.load_tag() == ""
    text = spice.netlist_text(("pfd", "cp"))
    assert ".subckt pfd vdd vss ref fb en up upb dn dnb phase_ok wire=2" in text
    assert "presetb drive vmid cpout c2 wire=2" in text


def test_single_wire_load_reaches_only_the_detector_and_pump(monkeypatch):
    print("WIRE_LOAD=1 sets the detector's and pump's default to 1 and leaves other cells alone")
    monkeypatch.setenv("WIRE_LOAD", "1")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert spice.wire_load() == 1 and spice.load_tag() == "_wire1"
    lines = spice.set_wire_load(CELLS, 1).splitlines()
    assert lines[0] == ".subckt pfd vdd vss ref up wire=1"
    assert lines[3] == ".subckt cp vdd vss up cpout wire=1"
    assert lines[6] == ".subckt ring vdd vss ck wire=2"
    text = spice.netlist_text()
    assert "phase_ok wire=1" in text and "cpout c2 wire=1" in text and "wire=2" not in text


def test_wire_load_without_a_parameter_fails():
    print("a detector without the wire parameter cannot be set to the single load")
    with pytest.raises(spice.SimError):
        spice.set_wire_load(CELLS.replace(" up wire=2", " up"), 1)


@pytest.mark.parametrize("value", ["0", "1.5", "two", "3"])
def test_garbled_wire_load(monkeypatch, value):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("WIRE_LOAD", value)
    with pytest.raises(spice.SimError):
        spice.wire_load()


def test_wire_load_is_refused_under_signoff(tmp_path, monkeypatch):
    print("sign-off runs the cells' own load, so WIRE_LOAD is refused there")
    monkeypatch.setenv("WIRE_LOAD", "1")
    monkeypatch.setenv("SIGNOFF_HEADER", write_header(tmp_path / "header.spice", ".option seed=1"))
    with pytest.raises(spice.SimError):
        spice.wire_load()
