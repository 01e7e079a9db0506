import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import spice  # noqa: E402

RAW = """Title: * settle
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xdut.vcm)\tvoltage
\t2\tv(n.xdut.xm1.nsg13_lv_pmos#gp)\tvoltage
Values:
 0\t2.9990000000000e-05
\t6.1000000000000e-01
\t1.0000000000000e-01
 1\t3.0000000000000e-05
\t6.2000000000000e-01
\t-2.0000000000000e-01
"""


def test_last_point_takes_the_last_row(tmp_path):
    raw = tmp_path / "settled.raw"
    raw.write_text(RAW)
    state = spice.last_point(raw)
    assert state["time"] == pytest.approx(3e-5)
    assert state["v(xdut.vcm)"] == pytest.approx(0.62)
    assert state["v(n.xdut.xm1.nsg13_lv_pmos#gp)"] == pytest.approx(-0.2)


def test_nodeset_leaves_out_device_nodes(tmp_path):
    raw = tmp_path / "settled.raw"
    raw.write_text(RAW)
    line = spice.nodeset(spice.last_point(raw))
    assert line == ".nodeset v(xdut.vcm)=0.62"


def test_truncated_raw_fails(tmp_path):
    raw = tmp_path / "short.raw"
    raw.write_text(RAW.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(spice.SpiceError):
        spice.last_point(raw)


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "bad.raw"
    raw.write_text(RAW.replace("6.2000000000000e-01", "nan"))
    with pytest.raises(spice.SpiceError):
        spice.last_point(raw)
    raw.write_text("no header\n")
    with pytest.raises(spice.SpiceError):
        spice.last_point(raw)
    with pytest.raises(spice.SpiceError):
        spice.last_point(tmp_path / "missing.raw")


def test_run_flags_ngspice_errors_not_figure_names(tmp_path, monkeypatch):
    def fake(args, cwd, stdout, stderr):
        stdout.write(log)

        class Done:
            returncode = 0
        return Done()

    monkeypatch.setattr(spice.subprocess, "run", fake)
    log = "gate_error_mv = 6.9e-01\nNote: fine\nvcm_vdd_db          =  -4.15e+01 at=  2.8e+04\nv(x) = 1\n"
    assert spice.run("deck", "* t\n.end\n", tmp_path) == {"gate_error_mv": 0.69, "vcm_vdd_db": -41.5}
    for line in ("Error: unknown subckt", "doAnalyses: TRAN:  Timestep too small",
                 "ERROR: fatal error in ngspice", "tran simulation(s) aborted"):
        log = f"a = 1\n{line}\n"
        with pytest.raises(spice.SpiceError):
            spice.run("deck", "* t\n.end\n", tmp_path)


RECORD = RAW.replace("v(n.xdut.xm1.nsg13_lv_pmos#gp)", "v(xdut.xcore.xota1.x1.g)")


def test_drift_names_the_node_that_moves_most(tmp_path):
    raw = tmp_path / "record.raw"
    raw.write_text(RECORD)
    change, node = spice.drift(raw)
    assert node == "v(xdut.xcore.xota1.x1.g)"
    assert change == pytest.approx(0.3)
    # the other order of sizes picks the other node
    raw.write_text(RECORD.replace("-2.0000000000000e-01", "1.0500000000000e-01"))
    change, node = spice.drift(raw)
    assert node == "v(xdut.vcm)"
    assert change == pytest.approx(0.01)


def test_drift_leaves_out_device_nodes_and_needs_two_points(tmp_path):
    raw = tmp_path / "record.raw"
    raw.write_text(RAW)
    assert spice.drift(raw) == (pytest.approx(0.01), "v(xdut.vcm)")
    one = RAW.replace("No. Points: 2", "No. Points: 1").split(" 1\t3.0")[0]
    raw.write_text(one)
    with pytest.raises(spice.SpiceError):
        spice.drift(raw)
    raw.write_text(RECORD.replace("6.2000000000000e-01", "nan"))
    with pytest.raises(spice.SpiceError):
        spice.drift(raw)


def test_newton_op_reads_the_fallback_note(tmp_path):
    (tmp_path / "op.log").write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert spice.newton_op(tmp_path, "op")
    (tmp_path / "op.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    assert not spice.newton_op(tmp_path, "op")
    with pytest.raises(spice.SpiceError):
        spice.newton_op(tmp_path, "missing")


SCHEMATIC = """.subckt renpilot_mirror vdd vss icore vbcn vbcp
XMb icore icore vdd vdd sg13_lv_pmos w=6u l=3u ng=2
.ends renpilot_mirror
.subckt renpilot_core vdd vss vcm v1 voutf vg vpr init icore
Xmirror vdd vss icore vbcn vbcp renpilot_mirror
Xota1 vdd vss vcm voutf v1 vg vpr init icore vbcn vbcp renpilot_ota
.ends renpilot_core
"""
FLAT = """* renpilot_core, extracted
.subckt renpilot_core vdd vss vcm v1 voutf vg vpr init icore
X0 vpr init xota2_x2_xr_p vss sg13_lv_nmos w=0.15u l=0.13u
X11 xota1_x2_xr_p xota1_x2_xr_m cap_cmim l=4u w=4u
C0 v1 vss 1.2f
.ends
"""


def test_extracted_core_tells_flat_from_hierarchical():
    assert spice.extracted_core(FLAT)
    assert not spice.extracted_core(SCHEMATIC)
    with pytest.raises(spice.SpiceError):
        spice.extracted_core(".subckt renpilot_bias a b\nM1 a b 0 0 n\n.ends\n")
    with pytest.raises(spice.SpiceError):
        spice.extracted_core(FLAT + FLAT)
    with pytest.raises(spice.SpiceError):
        spice.extracted_core(FLAT.replace(".ends\n", ""))
    with pytest.raises(spice.SpiceError):
        spice.extracted_core(".subckt renpilot_core a\nC0 a 0 1f\n.ends\n")


def test_core_probe_flattens_only_inside_the_core():
    assert spice.core_probe("xdut.xcore.xota1.x1.g", True) == "xdut.xcore.xota1_x1_g"
    assert spice.core_probe("xdut.xcore.xota1.x1.g", False) == "xdut.xcore.xota1.x1.g"
    assert spice.core_probe("xdut.xbuf.xinp1.g", True) == "xdut.xbuf.xinp1.g"


def test_report_prints_figures_of_the_extracted_core(capsys, monkeypatch):
    monkeypatch.delenv("RENPILOT_SCHEMATIC_CORE", raising=False)
    spice.report({"f0_high_khz": 981.5}, True, "f0")
    assert capsys.readouterr().out == "f0_high_khz = 981.5\n"


def test_report_fails_on_the_schematic_core_unless_accepted(capsys, monkeypatch):
    monkeypatch.delenv("RENPILOT_SCHEMATIC_CORE", raising=False)
    with pytest.raises(SystemExit) as stop:
        spice.report({"f0_high_khz": 981.5}, False, "f0")
    assert stop.value.code == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "schematic core: f0_high_khz 981.5" in captured.err
    monkeypatch.setenv("RENPILOT_SCHEMATIC_CORE", "1")
    spice.report({"f0_high_khz": 981.5}, False, "f0")
    assert capsys.readouterr().out == "f0_high_khz = 981.5\n"


CORE = """.subckt renpilot_core vdd vss v1
X0 v1 g s vdd sg13_lv_pmos w=2u l=0.5u
X1 a b vss rppd l=25u w=0.5u
C0 v1 vss 1.2f
.ends
Xtop v1 vdd 0 renpilot_core
"""

WELLS = """* netlist with wells
.subckt renpilot_core vdd vss v1
X0 v1 g s vdd sg13_lv_pmos w=2u l=0.5u
X1 a b vss rppd l=25u w=0.5u
C0 v1 vss 1.2f
* Xnwell0: n-well junction of vdd
Xnwell0 vdd vss ddnwpsub ab=33.9p pb=23.4u
Xnwell1 xota1_m vss ddnwpsub ab=12.5p pb=14.2u
.ends
"""


def test_wells_go_inside_the_core_before_its_end():
    text = spice.with_wells(CORE, WELLS)
    core = spice.core_block(text)
    assert "Xnwell0 vdd vss ddnwpsub ab=33.9p pb=23.4u" in core
    assert "Xnwell1 xota1_m vss ddnwpsub ab=12.5p pb=14.2u" in core
    assert core[:3] == CORE.splitlines()[1:4]
    assert text.splitlines()[-1] == "Xtop v1 vdd 0 renpilot_core"


def test_wells_of_another_layout_fail():
    other = WELLS.replace("l=25u", "l=26u")
    with pytest.raises(spice.SpiceError, match="different layouts"):
        spice.with_wells(CORE, other)


def test_a_wells_netlist_without_junctions_fails():
    bare = "\n".join(line for line in WELLS.splitlines() if "ddnwpsub" not in line)
    with pytest.raises(spice.SpiceError, match="no n-well junction"):
        spice.with_wells(CORE, bare)


def test_the_schematic_core_gets_no_wells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt renpilot_core vdd vss\nXota a b renpilot_ota\n.ends\n")
    assert spice.netlist({"SIGNOFF_NETLIST": str(path)}) == f".include {path}"


def test_a_netlist_without_the_core_gets_no_wells(tmp_path):
    path = tmp_path / "netlist.spice"
    path.write_text(".subckt renpilot_bias vdd vss\nXM1 a b c d sg13_lv_nmos w=1u l=1u\n.ends\n")
    assert spice.netlist({"SIGNOFF_NETLIST": str(path)}) == f".include {path}"


BANK = """* bank with one open plate
.subckt bank v1 vin
XCf1 v1 vin cap_cmim w=20u l=20u   $ a unit
XCf2 v1 open cap_cmim w=20u l=20u
Cs a b 1f
Cs2 b v1 1f
XMg vin g 0 0 sg13_lv_nmos w=1u l={2.1 * lq}
Cg g v1 1f
R1 a 0 1k
.ends
"""

TOP = """* deck
.lib /kit/models/cornerMOSlv.lib mos_tt
.include {bank}
Vin in 0 dc 0.6
Xdut x in bank
+ params: k=1
Cx x 0 1p
.control
tran 1u 1m
.endc
.end
"""


def test_capacitor_only_nets_are_the_plates_with_no_dc_path(tmp_path):
    bank = tmp_path / "bank.spice"
    bank.write_text(BANK)
    nets = spice.capacitor_only_nets(TOP.format(bank=bank), kit="/kit")
    # the open plate, and the middle of two capacitors in series; the gate touches the
    # transistor, a touches R1, and x (the port) touches only capacitors at the top level too
    assert nets == {"xdut.open", "xdut.b", "x"}


def test_a_net_with_a_conducting_element_is_judged(tmp_path):
    bank = tmp_path / "bank.spice"
    bank.write_text(BANK)
    deck = TOP.format(bank=bank).replace("Cx x 0 1p", "Cx x 0 1p\nRx x in 1meg")
    assert spice.capacitor_only_nets(deck, kit="/kit") == {"xdut.open", "xdut.b"}
    # the open plate tied by a resistor inside the cell is judged; b still is not
    bank.write_text(BANK.replace("R1 a 0 1k", "R1 a 0 1k\nRo open 0 1g"))
    assert spice.capacitor_only_nets(deck, kit="/kit") == {"xdut.b"}


def test_garbled_decks_fail(tmp_path):
    bank = tmp_path / "bank.spice"
    bank.write_text(BANK)
    deck = TOP.format(bank=bank)
    with pytest.raises(spice.SpiceError, match="pins"):
        spice.capacitor_only_nets(deck.replace("Xdut x in bank", "Xdut x bank"), kit="/kit")
    with pytest.raises(spice.SpiceError):
        spice.capacitor_only_nets(deck.replace(str(bank), str(tmp_path / "none.spice")), kit="/kit")
    bank.write_text(BANK.replace(".ends\n", ""))
    with pytest.raises(spice.SpiceError, match="no .ends"):
        spice.capacitor_only_nets(deck, kit="/kit")
    bank.write_text(BANK.replace("Cs2 b v1 1f", "Xloop a b bank"))
    with pytest.raises(spice.SpiceError, match="calls itself"):
        spice.capacitor_only_nets(deck, kit="/kit")


def test_drift_leaves_out_the_nets_it_is_told_to_skip(tmp_path):
    raw = tmp_path / "record.raw"
    raw.write_text(RECORD)
    assert spice.drift(raw, skip=["xdut.xcore.xota1.x1.g"]) == (pytest.approx(0.01), "v(xdut.vcm)")
    assert spice.drift(raw, skip=["xdut.vcm"]) == (pytest.approx(0.3), "v(xdut.xcore.xota1.x1.g)")


def test_state_of_reads_back_what_nodeset_writes():
    state = {"v(xdut.vcm)": 0.6, "v(xdut.xbias.vg)": 0.281, "v(vdd)": 1.2}
    assert spice.state_of(spice.nodeset(state)) == state
    for line in ("v(xdut.vcm)=0.6", ".nodeset", ".nodeset v(xdut.vcm)=", ".nodeset v(a)=0.6 b=1",
                 ".nodeset v(a)0.6"):
        with pytest.raises(spice.SpiceError):
            spice.state_of(line)
