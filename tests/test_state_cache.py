"""A settled state shared between the runs of one configuration."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bench  # noqa: E402
import spice  # noqa: E402

STATE = ".nodeset v(xdut.vcm)=0.6 v(xdut.vg)=0.28"


def counting(state):
    calls = []

    def compute():
        calls.append(1)
        return state
    return compute, calls


def test_second_run_reads_the_first_state_and_names_its_folder(tmp_path):
    compute, calls = counting(STATE)
    first, second = tmp_path / "tune" / "settle", tmp_path / "noise" / "settle"
    assert bench.cached_state(tmp_path / "settled", "key", first, compute) == STATE
    assert bench.cached_state(tmp_path / "settled", "key", second, compute) == STATE
    assert len(calls) == 1
    assert str(first) in (second / "shared.txt").read_text()


def test_another_key_settles_again(tmp_path):
    first, _ = counting(STATE)
    other = ".nodeset v(xdut.vcm)=0.55"
    second, calls = counting(other)
    bench.cached_state(tmp_path, "tt", tmp_path / "a", first)
    assert bench.cached_state(tmp_path, "slow_cold", tmp_path / "b", second) == other
    assert len(calls) == 1


def test_a_failed_settle_leaves_nothing_to_read(tmp_path):
    def fails():
        raise spice.SpiceError("circuit: v(xdut.vg) still moves")
    with pytest.raises(spice.SpiceError):
        bench.cached_state(tmp_path, "key", tmp_path / "a", fails)
    compute, calls = counting(STATE)
    assert bench.cached_state(tmp_path, "key", tmp_path / "b", compute) == STATE
    assert len(calls) == 1


def test_garbled_or_partial_state_fails(tmp_path):
    compute, calls = counting(STATE)
    for text in ("{\"nodeset\": ", "{\"nodeset\": \".nodeset v(a)=1\"}",
                 "{\"nodeset\": \"v(a)=1\", \"folder\": \"x\"}"):
        (tmp_path / "key.json").write_text(text)
        with pytest.raises(spice.SpiceError):
            bench.cached_state(tmp_path, "key", tmp_path / "a", compute)
    assert not calls


def test_key_follows_the_seed_and_the_harness(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt renpilot_bias vdd vss\n.ends\n")
    keys = []
    for name, text in (("a", ".lib m.lib mos_tt_mismatch\n.option seed=1\n"),
                       ("b", ".lib m.lib mos_tt_mismatch\n.option seed=2\n"),
                       ("c", ".lib m.lib mos_tt_mismatch\n.option seed=1\n")):
        path = tmp_path / f"{name}.spice"
        path.write_text(text)
        env = {"SIGNOFF_HEADER": str(path), "SIGNOFF_NETLIST": str(netlist)}
        keys.append(bench.state_key(env, "ramp", "steady", False))
    assert keys[0] != keys[1]
    assert keys[0] == keys[2]
    env = {"SIGNOFF_HEADER": str(tmp_path / "a.spice"), "SIGNOFF_NETLIST": str(netlist)}
    assert bench.state_key(env, "ramp", "steady rs=1m", False) != keys[0]
    assert bench.state_key(env, "steady", "ramp", False) != keys[0]


def fake_runs(monkeypatch, failures):
    """spice.run that fails the first runs with `failures` and writes a log for each run."""
    calls = []

    def run(name, text, folder):
        calls.append(text)
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / f"{name}.log").write_text("ngspice log\n")
        if len(calls) <= len(failures):
            raise spice.SpiceError(failures[len(calls) - 1])
        return {}
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "deck", lambda title, body, env, trim=False: body)
    return calls


def body(step):
    return f"tran {step:.6g} 1 0.9 {step:.6g}"


def test_a_run_stopped_on_its_step_runs_again_at_the_fine_step(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, ["record: doAnalyses: TRAN:  Timestep too small; time = 6.9e-04"])
    text = bench.stepped_run("record", "circuit, DC record", body, (100e-6, 20e-6), {}, False, tmp_path)
    assert calls == ["tran 0.0001 1 0.9 0.0001", "tran 2e-05 1 0.9 2e-05"]
    assert text == calls[1]
    assert (tmp_path / "record_coarse.log").is_file()


def test_a_run_that_fails_otherwise_or_at_every_step_fails(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, ["record: ngspice exit 1"])
    with pytest.raises(spice.SpiceError, match="exit 1"):
        bench.stepped_run("record", "circuit, DC record", body, (100e-6, 20e-6), {}, False, tmp_path)
    assert len(calls) == 1
    fake_runs(monkeypatch, ["record: Timestep too small", "record: Timestep too small"])
    with pytest.raises(spice.SpiceError, match="too small"):
        bench.stepped_run("record", "circuit, DC record", body, (100e-6, 20e-6), {}, False, tmp_path)
