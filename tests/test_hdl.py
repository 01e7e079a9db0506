import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import hdl  # noqa: E402
from hdl import HdlError  # noqa: E402

EXAMPLE = hdl.MODEL / "params" / "example.svh"


@pytest.fixture(scope="module")
def responses(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return {simulator: (hdl.model_response(simulator, EXAMPLE, folder / simulator), folder / simulator)
            for simulator in hdl.SIMULATORS}


@pytest.mark.parametrize("simulator", hdl.SIMULATORS)
def test_model_f0_and_q_match_the_equations(responses, simulator):
    params = hdl.read_params(EXAMPLE)
    results, _ = responses[simulator]
    for rng in (0, 1):
        f0, q = results[rng]
        reference_f0, reference_q = hdl.reference_f0_q(params, rng)
        assert f0 == pytest.approx(reference_f0, rel=2e-3)
        assert q == pytest.approx(reference_q, rel=2e-3)
        assert f0 == pytest.approx(hdl.ideal_f0_q(params, rng)[0], rel=0.03)


def test_simulators_agree(responses):
    icarus, icarus_folder = responses["icarus"]
    verilator, verilator_folder = responses["verilator"]
    for rng in (0, 1):
        assert verilator[rng] == pytest.approx(icarus[rng], rel=1e-9)
        name = f"response_range{rng}.txt"
        first = hdl.read_record(icarus_folder / name, 2)
        second = hdl.read_record(verilator_folder / name, 2)
        assert first.shape == second.shape
        assert np.abs(first - second).max() < 1e-11


@pytest.mark.parametrize("simulator", hdl.SIMULATORS)
def test_broken_source_fails_with_its_log(tmp_path, simulator):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; real x = ; endmodule\n")
    with pytest.raises(HdlError, match="log"):
        hdl.simulate(simulator, "broken", [source], tmp_path / "run", EXAMPLE)


def test_run_without_end_line_fails(tmp_path):
    source = tmp_path / "quits.sv"
    source.write_text('module quits; int f; string p;\n'
                      'initial begin void\'($value$plusargs("out=%s", p)); f = $fopen(p, "w");\n'
                      '$fwrite(f, "0 0.6\\n"); $fclose(f); $finish; end\nendmodule\n')
    with pytest.raises(HdlError, match="end line"):
        hdl.simulate("icarus", "quits", [source], tmp_path / "run", EXAMPLE)


@pytest.mark.parametrize("simulator", hdl.SIMULATORS)
def test_counter_in_nested_timed_loops(tmp_path, simulator):
    source = tmp_path / "rows.sv"
    source.write_text("""`timescale 1ns / 1ps
module rows;
  logic clk = 1'b0;
  int rows, count, point, file;
  string path;
  always #1 clk = ~clk;
  initial begin
    void'($value$plusargs("out=%s", path));
    file = $fopen(path, "w");
    rows = 0;
    for (point = 0; point < 2; point++)
      for (count = 0; count < 5; count++) begin
        @(negedge clk);
        $fwrite(file, "%0d %0d\\n", point, count);
        rows++;
      end
    $fwrite(file, "end %0d\\n", rows);
    $fclose(file);
    $finish;
  end
endmodule
""")
    path = hdl.simulate(simulator, "rows", [source], tmp_path / "run", EXAMPLE)
    assert hdl.read_record(path, 2).shape == (10, 2)


def test_unknown_simulator_fails(tmp_path):
    with pytest.raises(HdlError):
        hdl.simulate("nosim", "tb_response", [hdl.MODEL / "tb_response.sv", hdl.MODEL_SOURCE], tmp_path, EXAMPLE)
