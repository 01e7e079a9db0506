import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import hdl  # noqa: E402
import measure  # noqa: E402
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


@pytest.mark.parametrize("code, init", [(7, False), (0, False), (4, True)])
def test_trim_and_init_scale_both_gm(tmp_path, code, init):
    params = hdl.read_params(EXAMPLE)
    scale = params[f"TRIM_RATIO{code}"] / params[f"TRIM_RATIO{params['TRIM_REF']}"]
    scale *= params["INIT_GM_RATIO"] if init else 1.0
    scaled = dict(params, GM1_HIGH=params["GM1_HIGH"] * scale, GM2_HIGH=params["GM2_HIGH"] * scale)
    plusargs = ["range=0", f"trim={code}", f"steps={hdl.response_steps(scaled, 0)}"] + (["init"] if init else [])
    path = hdl.simulate("icarus", "tb_response", [hdl.MODEL / "tb_response.sv", hdl.MODEL_SOURCE], tmp_path,
                        EXAMPLE, plusargs)
    freq, response = hdl.response_from_record(path, scaled, 0)
    f0 = measure.peak(freq, abs(response))[0]
    assert f0 == pytest.approx(hdl.reference_f0_q(scaled, 0)[0], rel=2e-3)
    assert f0 / hdl.reference_f0_q(params, 0)[0] == pytest.approx(scale, rel=0.03)


def test_input_noise_density(tmp_path):
    params = hdl.read_params(EXAMPLE)
    window_steps = 40000
    window = window_steps * params["STEP"]
    cycles = round(1e6 * window)
    path = hdl.simulate("icarus", "tb_range", [hdl.MODEL / "tb_range.sv", hdl.MODEL_SOURCE], tmp_path, EXAMPLE,
                        ["points=2", "settle_steps=6000", f"window_steps={window_steps}", f"cycles={cycles}",
                         "amp_min_uv=1", "amp_max_uv=2"])
    data = hdl.read_record(path, 4)
    band = np.linspace(10e3, 5e6, 5000)
    gain = np.abs(hdl.reference_response(params, 0, band)) ** 2
    expected = params["NOISE_HIGH"] * math.sqrt(np.sum((gain[1:] + gain[:-1]) / 2 * np.diff(band)))
    for point in (0, 1):
        segment = data[data[:, 1] == point]
        noise = measure.tone_figures(segment[:, 0], segment[:, 3], cycles / window)[2]
        assert noise == pytest.approx(expected, rel=0.06)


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
