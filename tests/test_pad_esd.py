# ----------------------------------------------------------------------------
# test_pad_esd.py : pad protection in the decks and the channel's ends
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from channel import build_channel

ROOT = Path(__file__).resolve().parent.parent


# ============================================================================
# Instance lines
# ============================================================================

def instances(text):
    """Instance name, nodes and subcircuit of every x line, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0].lower().startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            found.append((fields[0], nodes[:-1], nodes[-1]))
    return found


def protected_inputs(text, receiver, inputs):
    """Receiver input nodes of a deck that are fed by rx_esd from a pad carrying pad_esd."""
    cells = instances(text)
    primary = {nodes[0] for _, nodes, cell in cells if cell == "pad_esd"}
    secondary = {nodes[1]: nodes[0] for _, nodes, cell in cells if cell == "rx_esd"}
    results = []
    for _, nodes, cell in cells:
        if cell == receiver:
            for index in inputs:
                gate = nodes[index]
                results.append(gate in secondary and secondary[gate] in primary)
    if not results:
        raise ValueError(f"no {receiver} in the deck")
    return results


@pytest.mark.parametrize("path, receiver, inputs", [
    ("spice/rx_dq.sp", "rx_preamp", [0]),
    ("spice/rx_dqs.sp", "dqs_rx", [0, 1]),
    ("benches/lane_dqs_idle.sp", "dqs_rx", [0, 1]),
])
def test_receiver_inputs_are_protected(path, receiver, inputs):
    assert all(protected_inputs((ROOT / path).read_text(), receiver, inputs))


def test_bare_pad_is_caught():
    deck = "xpre pad vref en nbias outp outn vdd 0 rx_preamp\nxesd pad vddq 0 pad_esd\n"
    assert protected_inputs(deck, "rx_preamp", [0]) == [False]


def test_secondary_without_primary_is_caught():
    deck = ("xesdr pad gate vdd 0 rx_esd\n"
            "xpre gate vref en nbias outp outn vdd 0 rx_preamp\n")
    assert protected_inputs(deck, "rx_preamp", [0]) == [False]


def test_missing_receiver_fails():
    with pytest.raises(ValueError):
        protected_inputs("xesd pad vddq 0 pad_esd\n", "rx_preamp", [0])


def test_pads_of_the_write_deck():
    cells = instances((ROOT / "benches/lane_write.sp").read_text())
    primary = sorted(nodes[0] for _, nodes, cell in cells if cell == "pad_esd")
    assert primary == ["dq", "dqs_c", "dqs_t", "n1", "n2"]


# ============================================================================
# Channel ends
# ============================================================================

def test_netlist_pad_capacitors_by_end():
    text = build_channel.netlist_text()
    values = dict(re.findall(r"^cpad_(\w+)\s+\w+\s+0\s+(\S+)", text, re.M))
    assert values["ctl"] == values["ctl_n1"] == values["ctl_n2"] == "148f"
    assert values["dram"] == values["dram_n1"] == values["dram_n2"] == "200f"


@pytest.mark.parametrize("build, ports", [
    (build_channel.build_line, {0: "ctl", 1: "dram"}),
    (build_channel.build_dq, dict(enumerate(build_channel.DQ_PORTS))),
])
def test_model_pad_capacitance_by_end(build, ports):
    f = 100e6
    with_pads = build([f]).y[0]
    without = build([f], pads=False).y[0]
    added = np.imag(np.diag(with_pads - without)) / (2 * np.pi * f)
    for index, port in ports.items():
        expected = build_channel.CTL_PAD_F if port.startswith("ctl") else build_channel.PAD_F
        assert added[index] == pytest.approx(expected, rel=1e-6)
