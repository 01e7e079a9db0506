import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import deckrun  # noqa: E402

DECK = """* test deck
Vdd vdd 0 {vdd}
Vinit initd 0 pwl(0 0 1u 0 1.001u {vdd} 11u {vdd} 11.001u 0)
Rinit initd init 1k
Vd inpd inp dc 0 ac 1 sin(0 0.15 1meg)
Ib 0 x dc 1u pulse(1u 2u 0 1n 1n 1u 2u)
.control
op
.endc
"""


def test_circuits_ramp_the_supply_and_hold_init_low_at_dc():
    _, body = deckrun.body_of_text(DECK)
    ramp, steady = deckrun.circuits(body)
    assert "Vdd vdd 0 pwl(0 0 5e-06 {vdd})" in ramp
    assert "Vinit initd 0 pwl(0 0 5e-06 {vdd} 4.5e-05 {vdd} 4.5001e-05 0)" in ramp
    assert "Vinit initd 0 0\n" in steady
    assert "Vdd vdd 0 {vdd}" in steady
    assert "Vd inpd inp dc 0 ac 1\n" in steady and "sin(0 0.15 1meg)" in ramp
    assert "Ib 0 x dc 1u" in steady.splitlines()
    assert ".control" not in ramp and ".control" not in steady


def test_flat_probes_rename_core_nets_once_extracted():
    line = "wrdata g.txt v(xdut.xcore.xota1.x1.g)-v(xdut.vg) v(xdut.xbuf.xinp1.g)\nIp0 0 xdut.xcore.xota2.x2.g dc 0"
    flat = deckrun.flat_probes(line, True)
    assert "v(xdut.xcore.xota1_x1_g)" in flat and "xdut.xcore.xota2_x2_g dc" in flat
    assert "v(xdut.xbuf.xinp1.g)" in flat
    assert deckrun.flat_probes(line, False) == line
    core = deckrun.flat_probes("v(xdut.xota1.x1.g) v(vg)", True, "xdut")
    assert core == "v(xdut.xota1_x1_g) v(vg)"


def test_flat_probes_of_two_cores_and_a_deck_from_power_up():
    deck = "* two circuits\nVdd vdd 0 pwl(0 0 5u {vdd})\n.control\ntran 1n 1u\nwrdata a.txt v(xdut1.xcore.xota1.x1.g) v(xdut2.xcore.xota2.x2.g)\n.endc\n"
    _, body = deckrun.body_of_text(deck, ramp=False)
    for core in ("xdut1.xcore", "xdut2.xcore"):
        body = deckrun.flat_probes(body, True, core)
    assert "v(xdut1.xcore.xota1_x1_g) v(xdut2.xcore.xota2_x2_g)" in body
    try:
        deckrun.body_of_text(deck)
    except deckrun.spice.SpiceError as error:
        assert "to ramp" in str(error)
    else:
        raise AssertionError("a deck without a DC supply must need --from-power-up")
