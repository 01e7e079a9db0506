"""The trim search's result shared between runs of one corner."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bench  # noqa: E402
import spice  # noqa: E402

RESULT = (3, -2.5, 1.25, {3: 975e3, 4: 1048e3}, {3: 244e3, 4: 262e3})


def counting(result):
    calls = []

    def search():
        calls.append(1)
        return result
    return search, calls


def test_second_run_reads_the_first_result(tmp_path):
    search, calls = counting(RESULT)
    assert bench.cached_search(tmp_path, "key", search) == RESULT
    assert bench.cached_search(tmp_path, "key", search) == RESULT
    assert len(calls) == 1


def test_another_key_searches_again(tmp_path):
    first, _ = counting(RESULT)
    other = (5, 0.5, -0.75, {5: 1005e3}, {5: 248e3})
    second, calls = counting(other)
    bench.cached_search(tmp_path, "tt", first)
    assert bench.cached_search(tmp_path, "slow_cold", second) == other
    assert len(calls) == 1


def test_garbled_or_partial_result_fails(tmp_path):
    (tmp_path / "key.json").write_text("{\"code\": 3, \"high_error\": ")
    search, calls = counting(RESULT)
    with pytest.raises(spice.SpiceError):
        bench.cached_search(tmp_path, "key", search)
    (tmp_path / "key.json").write_text("{\"code\": 3}")
    with pytest.raises(spice.SpiceError):
        bench.cached_search(tmp_path, "key", search)
    assert not calls


def test_key_ignores_the_seed_but_not_the_corner(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt renpilot_bias vdd vss\n.ends\n")
    headers = []
    for name, text in (("a", "* tt sample 1\n.lib m.lib mos_tt_mismatch\n.option seed=1 gmin=1e-12\n.temp 100\n"),
                       ("b", "* tt\n.lib m.lib mos_tt\n.option seed=7 gmin=1e-12\n.temp -20\n"),
                       ("c", ".lib m.lib mos_ss_mismatch\n.option seed=1 gmin=1e-12\n.temp 100\n")):
        path = tmp_path / f"{name}.spice"
        path.write_text(text)
        headers.append(bench.search_key({"SIGNOFF_HEADER": str(path), "SIGNOFF_NETLIST": str(netlist)}))
    assert headers[0] == headers[1]
    assert headers[0] != headers[2]


def test_key_follows_the_unlisted_top_level(tmp_path, monkeypatch):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt renpilot_bias vdd vss\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(".lib m.lib mos_tt\n")
    (tmp_path / "cells").mkdir()
    analog = tmp_path / "cells" / "renpilot_analog.spice"
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    analog.write_text("Xc2 voutf range init vss renpilot_c2bank\n")
    first = bench.search_key(env)
    analog.write_text("Xc2 voutf range vss vss renpilot_c2bank\n")
    assert bench.search_key(env) != first
