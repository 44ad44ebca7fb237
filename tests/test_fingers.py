# ----------------------------------------------------------------------------
# test_fingers.py : parallel MOS fingers merged into one instance
# ----------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

from spicebench import fingers
from spicebench.corner import mismatch_header

CASES = Path(__file__).resolve().parent / "cases"
KNOWN = (CASES / "fingers_known.sp").read_text()


def instances(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def parameters(line):
    return dict(token.split("=") for token in line.split()[6:])


# ============================================================================
# Known answers
# ============================================================================

def test_three_fingers_either_way_round_become_one():
    merged = instances(fingers.merge(KNOWN))
    assert "X1" not in merged and "X2" not in merged
    line = merged["X0"]
    assert line.split()[1:6] == ["a", "g", "vss", "vss", "sg13_lv_nmos"]
    found = parameters(line)
    assert found["m"] == "3" and found["w"] == "1u" and found["l"] == "0.13u"
    # X1 runs source to drain, so its as and ps are the drain side's
    assert fingers.spice_number(found["ad"]) == pytest.approx((0.2e-12 + 0 + 0.2e-12) / 3)
    assert fingers.spice_number(found["as"]) == pytest.approx((0.1e-12 + 0.1e-12 + 0.3e-12) / 3)
    assert fingers.spice_number(found["pd"]) == pytest.approx((1.8e-6 + 0 + 1.8e-6) / 3)
    assert fingers.spice_number(found["ps"]) == pytest.approx((0.9e-6 + 0.9e-6 + 2.7e-6) / 3)


def test_other_net_or_width_stays_apart():
    merged = instances(fingers.merge(KNOWN))
    assert "w=1u" in merged["X3"] and "m=" not in merged["X3"]
    assert "w=2u" in merged["X4"] and "m=" not in merged["X4"]


def test_existing_multiplier_adds():
    merged = instances(fingers.merge(KNOWN))
    assert "X6" not in merged
    assert parameters(merged["X5"])["m"] == "3"


def test_total_multiplier_kept():
    assert fingers.count_devices(KNOWN) == (7, 8.0)
    assert fingers.count_devices(fingers.merge(KNOWN)) == (4, 8.0)


def test_continuation_and_other_lines_untouched():
    text = KNOWN.replace("X2 a g vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.3p ps=2.7u w=1u",
                         "X2 a g vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.3p ps=2.7u\n+ w=1u")
    merged = fingers.merge(text)
    assert "+ w=1u" in merged and "X2 a g vss vss" in merged
    assert parameters(instances(merged)["X0"])["m"] == "2"
    assert "C0 a vss 1f" in merged


def test_spice_numbers():
    assert fingers.spice_number("76f") == pytest.approx(76e-15)
    assert fingers.spice_number("0.114p") == pytest.approx(0.114e-12)
    assert fingers.spice_number("2e-6") == pytest.approx(2e-6)
    assert fingers.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert fingers.spice_number("0") == 0


@pytest.mark.parametrize("text", ["", "1.2x", "p", "1..2"])
def test_garbled_number_fails(text):
    with pytest.raises(fingers.FingerError):
        fingers.spice_number(text)


def test_garbled_parameter_fails():
    text = KNOWN.replace("w=2u", "w2u")
    with pytest.raises(fingers.FingerError):
        fingers.merge(text)


def test_mismatch_header_known_answers():
    assert mismatch_header(".lib /models/cornerMOSlv.lib mos_tt_mismatch\n")
    assert mismatch_header(".LIB x.lib res_typ_stat\n")
    assert not mismatch_header(".lib /models/cornerMOSlv.lib mos_tt\n.option seed=1\n")
    assert not mismatch_header("")


# ============================================================================
# The kit's models: the merged pair draws the same current and charge
# ============================================================================

PDK_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"


def measure(folder, netlist):
    osdi = PDK_MODELS.parent / "osdi"
    (folder / ".spiceinit").write_text("".join(f"osdi {osdi / name}\n"
                                               for name in ("psp103.osdi", "r3_cmc.osdi")))
    (folder / "cells.spice").write_text(netlist)
    deck = folder / "check.sp"
    deck.write_text(
        "finger check\n"
        f".lib {PDK_MODELS}/cornerMOSlv.lib mos_tt\n"
        ".include cells.spice\n"
        "vvdd vdd 0 1.2\nva a 0 0.6\nvb b 0 0.3\nvg g 0 0.7 ac 1\n"
        "x1 a b g vdd 0 pair\n"
        ".control\nop\nprint i(va) i(vb) i(vvdd)\n"
        "ac lin 1 1e9 1e9\nprint mag(i(vg))\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=120)
    values = {}
    for line in done.stdout.splitlines():
        for name in ("i(va)", "i(vb)", "i(vvdd)", "mag(i(vg))"):
            if line.startswith(name + " ="):
                values[name] = float(line.split("=")[1])
    return values


def test_merged_fingers_are_the_same_circuit(tmp_path):
    (tmp_path / "one").mkdir()
    (tmp_path / "two").mkdir()
    before = measure(tmp_path / "one", KNOWN)
    after = measure(tmp_path / "two", fingers.merge(KNOWN))
    assert sorted(before) == ["i(va)", "i(vb)", "i(vvdd)", "mag(i(vg))"]
    for name, value in before.items():
        assert after[name] == pytest.approx(value, rel=1e-6), name
    assert abs(before["i(va)"]) > 1e-4
