# ----------------------------------------------------------------------------
# test_pad_stress.py : pad peaks and device voltages of the write burst
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from spicebench import measure

ROOT = Path(__file__).resolve().parents[1]

CELL = """* two legs
.subckt leg pad d vddq vss
xmn  nr d  vss vss sg13_lv_nmos w=1u l=0.13u   $ data device
xmp  nr g  vddq
+ vddq sg13_lv_pmos w=1u l=0.13u
xr   pad nr vss rppd w=1u l=2u
xinv g d vddq vss inverter
.ends leg
"""

TIME = np.linspace(0, 10e-9, 1001)


def ramp(top):
    return top * TIME / TIME[-1]


def nmos(name, drain, gate, source):
    return measure.Mos(name, "n", drain, gate, source, "0")


# ============================================================================
# Peaks
# ============================================================================

def test_highest_of_triangle():
    wave = 1.2 - np.abs(TIME - 4e-9) * 1e8
    value, at = measure.highest(TIME, wave)
    assert value == pytest.approx(1.2) and at == pytest.approx(4e-9)


def test_highest_rejects_garbage():
    with pytest.raises(ValueError):
        measure.highest(TIME, np.full(TIME.size, np.nan))
    with pytest.raises(ValueError):
        measure.highest(TIME, ramp(1.0)[:-1])


def test_lowest_after_takes_only_the_tail():
    wave = 1.2 - np.abs(TIME - 4e-9) * 1e8 - np.abs(TIME - 8e-9) * 5e7
    assert measure.lowest_after(TIME, wave, 6e-9) == pytest.approx(wave[TIME >= 6e-9].min())
    assert measure.lowest_after(TIME, -wave, 6e-9) == pytest.approx(-wave[TIME >= 6e-9].max())
    assert measure.lowest_after(TIME, ramp(1.0), 5e-9) == pytest.approx(0.5)


def test_lowest_after_refuses_an_empty_tail_and_garbage():
    with pytest.raises(ValueError, match="fewer than two"):
        measure.lowest_after(TIME, ramp(1.0), 10e-9)
    with pytest.raises(ValueError):
        measure.lowest_after(TIME, np.full(TIME.size, np.nan), 0.0)
    with pytest.raises(ValueError):
        measure.lowest_after(TIME, ramp(1.0), "late")


# ============================================================================
# Devices of a cell
# ============================================================================

def test_mos_devices_map_ports_and_inner_nodes():
    devices = measure.mos_devices(CELL, "leg", "xtx.xu", {"pad": "dq", "d": "xtx.drv", "vddq": "vddq_dq", "vss": "0"})
    assert devices == [measure.Mos("xtx.xu.xmn", "n", "xtx.xu.nr", "xtx.drv", "0", "0"),
                       measure.Mos("xtx.xu.xmp", "p", "xtx.xu.nr", "xtx.xu.g", "vddq_dq", "vddq_dq")]


def test_mos_devices_refuses_bad_cells():
    ports = {"pad": "dq", "d": "drv", "vddq": "vddq", "vss": "0"}
    with pytest.raises(ValueError):
        measure.mos_devices(CELL, "leg", "xu", {"pad": "dq", "d": "drv", "vddq": "vddq"})
    with pytest.raises(ValueError):
        measure.mos_devices(CELL, "nocell", "xu", ports)
    with pytest.raises(ValueError):
        measure.mos_devices(CELL.replace(".ends leg", ""), "leg", "xu", ports)
    with pytest.raises(ValueError):
        measure.mos_devices(CELL + CELL, "leg", "xu", ports)
    with pytest.raises(ValueError):
        measure.mos_devices(CELL.replace("sg13_lv_", "other_"), "leg", "xu", ports)


# six legs a unit, each with its own device to the rail
@pytest.mark.parametrize("cell, kind, rail", [("tx_pd_unit", "n", "vss"), ("odt_unit", "p", "vddq")])
def test_mos_devices_of_the_pad_cells(cell, kind, rail):
    text = (ROOT / "spice" / f"{cell}.sp").read_text()
    ports = {port: port for port in text.split(f".subckt {cell}")[1].splitlines()[0].split()}
    devices = measure.mos_devices(text, cell, "xu", ports)
    legs = [device for device in devices if device.kind == kind and device.source == rail]
    assert len(legs) >= 6
    assert all(device.drain != device.source for device in devices)


# ============================================================================
# Stress
# ============================================================================

def test_off_nmos_under_an_overshooting_pad():
    waves = {"pad": ramp(1.5), "gate": np.zeros(TIME.size)}
    stress = measure.device_stress(waves, [nmos("xoff", "pad", "gate", "0")])
    assert stress.gate_v == pytest.approx(1.5) and stress.vds_v == pytest.approx(1.5)
    assert stress.gate_device == stress.vds_device == "xoff"


def test_on_pmos_termination_leg():
    waves = {"pad": ramp(1.5), "vddq": np.full(TIME.size, 1.2), "g": np.zeros(TIME.size)}
    leg = measure.Mos("xleg", "p", "pad", "g", "vddq", "vddq")
    stress = measure.device_stress(waves, [leg])
    assert stress.gate_v == pytest.approx(1.5)
    assert stress.vds_v == pytest.approx(1.2)


def test_drain_below_source_counts():
    waves = {"a": ramp(0.3), "b": np.full(TIME.size, 1.0), "g": np.full(TIME.size, 0.6)}
    stress = measure.device_stress(waves, [nmos("x", "a", "g", "b")])
    assert stress.vds_v == pytest.approx(1.0) and stress.gate_v == pytest.approx(0.6)


def test_worst_device_in_both_orders():
    waves = {"high": ramp(1.6), "low": ramp(0.8), "gate": np.zeros(TIME.size)}
    high, low = nmos("xhigh", "high", "gate", "0"), nmos("xlow", "low", "gate", "0")
    for order in ([high, low], [low, high]):
        stress = measure.device_stress(waves, order)
        assert stress.vds_v == pytest.approx(1.6) and stress.vds_device == "xhigh"
        assert stress.gate_v == pytest.approx(1.6) and stress.gate_device == "xhigh"


def test_gate_and_drain_worst_on_different_devices():
    waves = {"pad": ramp(1.4), "vdd": np.full(TIME.size, 1.3), "hot": np.full(TIME.size, 1.65)}
    off = nmos("xoff", "pad", "0", "0")
    gate = nmos("xgate", "0", "hot", "0")
    stress = measure.device_stress(waves, [off, gate])
    assert (stress.gate_device, stress.gate_v) == ("xgate", pytest.approx(1.65))
    assert (stress.vds_device, stress.vds_v) == ("xoff", pytest.approx(1.4))


def test_stress_rejects_bad_input():
    good = {"pad": ramp(1.5), "gate": np.zeros(TIME.size)}
    device = [nmos("x", "pad", "gate", "0")]
    with pytest.raises(ValueError):
        measure.device_stress(good, [])
    with pytest.raises(ValueError):
        measure.device_stress({"pad": ramp(1.5)}, device)
    with pytest.raises(ValueError):
        measure.device_stress({"pad": ramp(1.5), "gate": np.zeros(TIME.size - 1)}, device)
    broken = ramp(1.5)
    broken[10] = np.nan
    with pytest.raises(ValueError):
        measure.device_stress({"pad": broken, "gate": np.zeros(TIME.size)}, device)


# ============================================================================
# Devices of the write deck
# ============================================================================

def test_write_deck_pad_devices():
    from benches import lane

    cells = "\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in ("tx_pd_unit", "odt_unit"))
    devices = lane.pad_devices(cells)
    deck = (ROOT / "benches" / "lane_write.sp").read_text()
    deck_words = set(deck.replace("\n", " ").split())

    # every top-level net is in the deck or among the generated code sources
    codes = {f"{prefix}{bit}" for prefix in "po" for bit in range(5)}
    for group in ("pd", "odt"):
        prefixes = {device.name.rsplit(".", 1)[0] for device in devices[group]}
        assert len(prefixes) == 3
        for device in devices[group]:
            for net in (device.drain, device.gate, device.source, device.bulk):
                if "." not in net:
                    assert net == "0" or net in deck_words or net in codes, net
    pads = {device.drain for device in devices["pd"]} | {device.source for device in devices["odt"]}
    assert "xtxdq.xu.nrb" in pads and "vddq_dq" in pads and "vddq_dqs" in pads
    assert {device.gate for device in devices["pd"]} >= {"xtxdq.drv", "xtxdqs.drvt", "xtxdqs.drvc"}
    assert all(name in deck_words for name in ("xtxdq", "xtxdqs", "xodtd", "xodtt", "xodtc"))
