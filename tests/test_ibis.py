# ----------------------------------------------------------------------------
# test_ibis.py : IBIS table extraction, file and comparison
# ----------------------------------------------------------------------------

import copy
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from spicebench import ngspice
from ibis import ibs, tables
from ibis.tables import TableError

CASES = Path(__file__).parent / "cases"
LIMIT_PCT = 2.0


# ============================================================================
# Synthetic corners
# ============================================================================

def edge(rising, low, high, t50_ps, width_ps):
    shape = 0.5 * (1 + np.tanh((tables.TIME_PS - t50_ps) / width_ps))
    return low + (high - low) * (shape if rising else 1 - shape)


def corner_data(name, vddq, temp, strength):
    """Tables of a 40/strength ohm pull-down and 60/strength ohm termination."""
    volts = tables.IV_VOLTS
    clamp = tables.CLAMP_VOLTS
    diode = -1e-3 * (np.exp(np.clip(-clamp - 0.6, -30, 5) / 0.05) - np.exp(-12))
    low = vddq * 40 / (40 + 50 * strength)
    half_low = 0.5 * vddq * 40 / (40 + 50 * strength)
    found = {
        "pulldown": strength * volts / 40.0,
        "write_gnd_clamp": diode,
        "write_power_clamp": -diode[::-1] * 0.5 + 1e-9 * clamp,
        "read_gnd_clamp": diode * 1.1,
        "read_power_clamp": -strength * clamp / 60.0,
        "falling_vddq": edge(False, low, vddq, 200 / strength, 30 / strength),
        "rising_vddq": edge(True, low, vddq, 220 / strength, 35 / strength),
        "falling_half": edge(False, half_low, vddq / 2, 200 / strength, 30 / strength),
        "rising_half": edge(True, half_low, vddq / 2, 220 / strength, 35 / strength),
    }
    return {"corner": {"name": name, "process": {"typical": "tt", "slow": "ss", "fast": "ff"}[name],
                       "vdd": vddq, "vddq": vddq, "temp": temp},
            "codes": {"pd": 15, "odt": 14},
            "c_comp": {ibs.WRITE: 0.74e-12 / strength, ibs.READ: 0.60e-12 / strength},
            "ramp": tables.ramp(found["rising_vddq"], found["falling_vddq"]),
            "tables": {key: value.tolist() for key, value in found.items()}}


def three_corners():
    return {"typical": corner_data("typical", 1.20, 25, 1.0),
            "slow": corner_data("slow", 1.14, 125, 0.8),
            "fast": corner_data("fast", 1.26, -40, 1.2)}


@pytest.fixture
def corners():
    return three_corners()


@pytest.fixture
def text(corners):
    return ibs.format_ibs(corners, "test")


def regenerated(corners, name):
    return {key: np.array(value) for key, value in corners[name]["tables"].items()}


# ============================================================================
# Known I-V answer through ngspice
# ============================================================================

def test_known_resistors_through_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    shutil.copy(CASES / "ibis_known.sp", tmp_path)
    _, values = ngspice.run(tmp_path / "ibis_known.sp", tmp_path,
                            outputs=("ibis_known_ground.txt", "ibis_known_power.txt"))
    names = ["v(pad)", "i(vson)", "i(vsoff)", "i(vsodt)", "i(vqon)", "i(vqoff)", "i(vqodt)", "i(vpad)"]
    keys = ["pad", "gnd_on", "gnd_off", "gnd_odt", "vddq_on", "vddq_off", "vddq_odt", "source"]
    sweeps = []
    for name in ("ibis_known_ground.txt", "ibis_known_power.txt"):
        columns = tables.read_columns(tmp_path / name, names)
        sweep = dict(zip(keys, (columns[name] for name in names)))
        tables.check_balance(sweep["source"], [sweep[key] for key in keys[1:-1]])
        sweeps.append(sweep)
    found = tables.iv_tables(sweeps[0], sweeps[1], 1.2)

    assert tables.ohms_at(tables.IV_VOLTS, found["pulldown"], 0.6) == pytest.approx(40.0, rel=1e-6)
    assert -tables.ohms_at(tables.CLAMP_VOLTS, found["read_power_clamp"], 0.36) == pytest.approx(
        60.0, rel=1e-6)
    assert np.all(found["read_power_clamp"][tables.CLAMP_VOLTS > 0] < 0)       # out of the pad
    assert np.all(found["pulldown"][tables.IV_VOLTS > 0] > 0)                  # into the pad
    assert np.max(np.abs(found["write_power_clamp"])) < 1e-9
    assert tables.capacitance(values["c_off_imag"]) == pytest.approx(1e-12, rel=1e-3)


def test_resistance_between_points():
    volts = tables.CLAMP_VOLTS
    assert tables.ohms_at(volts, volts / 60.0, 0.30) == pytest.approx(60.0, rel=1e-9)
    assert tables.ohms_at(volts, volts / 30.0, 0.30) == pytest.approx(30.0, rel=1e-9)
    with pytest.raises(TableError):
        tables.ohms_at(volts, volts / 60.0, 1.30)


def resistive_tables(pulldown_ohm, leak_ohm=1e6):
    return {"pulldown": tables.IV_VOLTS / pulldown_ohm,
            "write_gnd_clamp": tables.CLAMP_VOLTS / leak_ohm,
            "write_power_clamp": np.zeros(tables.CLAMP_VOLTS.size)}


@pytest.mark.parametrize("ohms, fixture_v, level", [(40.0, 1.2, 1.2 * 40 / 90),
                                                     (20.0, 1.2, 1.2 * 20 / 70),
                                                     (40.0, 0.6, 0.6 * 40 / 90)])
def test_settled_low_of_a_resistor(ohms, fixture_v, level):
    found = resistive_tables(ohms, leak_ohm=1e12)
    assert tables.settled_low(found, 1.2, fixture_v) == pytest.approx(level, abs=1e-6)


def test_settled_low_with_flipped_pulldown_fails():
    found = resistive_tables(40.0)
    found["pulldown"] = -found["pulldown"]
    with pytest.raises(TableError):
        tables.settled_low(found, 1.2, 1.2)


def test_missing_rail_fails():
    pad = np.linspace(0, 1, 5)
    with pytest.raises(TableError):
        tables.check_balance(-pad / 40 - pad / 60, [pad / 40])
    assert tables.check_balance(-pad / 40 - pad / 60, [pad / 40, pad / 60]) < 1e-12


def test_sweep_off_grid_fails():
    ground = {key: np.zeros(95) for key in ("gnd_on", "gnd_off", "gnd_odt")}
    ground["pad"] = tables.IV_VOLTS[:95]
    power = {"pad": 1.2 - tables.CLAMP_VOLTS, "vddq_off": np.zeros(65), "vddq_odt": np.zeros(65)}
    with pytest.raises(TableError):
        tables.iv_tables(ground, power, 1.2)


@pytest.mark.parametrize("body", ["", "v-sweep v(pad)\n0 0\n", "v-sweep v(pad)\n0 0\n1 x\n",
                                  "v-sweep v(pad)\n0 0\n1 1 1\n", "v-sweep v(pad)\n0 0\n1 nan\n"])
def test_garbled_sweep_fails(tmp_path, body):
    path = tmp_path / "sweep.txt"
    path.write_text(body)
    with pytest.raises(TableError):
        tables.read_columns(path, ["v(pad)"])


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(TableError):
        tables.read_columns(tmp_path / "none.txt", ["v(pad)"])


# ============================================================================
# Edges, ramp and capacitance
# ============================================================================

def test_ramp_of_linear_edges():
    rising = np.interp(tables.TIME_PS, [200, 300], [0.5, 1.2])
    falling = np.interp(tables.TIME_PS, [100, 300], [1.2, 0.5])
    result = tables.ramp(rising, falling)
    assert result["rising"] == pytest.approx([0.42, 60.0], rel=1e-9)
    assert result["falling"] == pytest.approx([0.42, 120.0], rel=1e-9)


def test_swapped_edges_fail():
    rising = np.interp(tables.TIME_PS, [200, 300], [0.5, 1.2])
    with pytest.raises(TableError):
        tables.ramp(rising[::-1] * 0 + rising.max() - (rising - rising.min()), rising)


def test_sample_needs_the_whole_window():
    time = np.linspace(0, 2e-9, 2001)
    wave = np.sin(time * 1e9)
    sampled = tables.sample(time, wave, 0.5e-9)
    assert sampled[0] == pytest.approx(math.sin(0.5), rel=1e-5)
    assert sampled[-1] == pytest.approx(math.sin(2.0), rel=1e-5)
    with pytest.raises(TableError):
        tables.sample(time, wave, 0.6e-9)


def test_capacitance_sign():
    omega = 2 * math.pi * tables.AC_FREQUENCY
    assert tables.capacitance(-omega * 0.5e-12) == pytest.approx(0.5e-12)
    with pytest.raises(TableError):
        tables.capacitance(omega * 0.5e-12)


# ============================================================================
# File, comparison and corners
# ============================================================================

def test_written_file_reads_back(corners, text):
    parsed = ibs.parse_tables(text)
    for name, column in ibs.CORNER_COLUMN.items():
        _, error = ibs.worst(ibs.compare(regenerated(corners, name), parsed, column))
        assert error < 1e-3
    assert ibs.corner_count(text) == 3


def test_table_shift_is_measured(corners, text):
    tables_now = regenerated(corners, "typical")
    tables_now["pulldown"] = tables_now["pulldown"] * 1.01
    errors = ibs.compare(tables_now, ibs.parse_tables(text), "typ")
    span = np.ptp(corners["typical"]["tables"]["pulldown"])
    expected = 100 * 0.01 * np.max(np.abs(corners["typical"]["tables"]["pulldown"])) / span
    assert errors["pulldown"] == pytest.approx(expected, rel=1e-3)


def test_flipped_sign_fails(corners, text):
    tables_now = regenerated(corners, "slow")
    tables_now["read_power_clamp"] = -tables_now["read_power_clamp"]
    name, error = ibs.worst(ibs.compare(tables_now, ibs.parse_tables(text), "min"))
    assert name == "read_power_clamp" and error > LIMIT_PCT


def test_swapped_waveforms_fail(corners, text):
    swapped = (text.replace("[Rising Waveform]", "[Swap]")
               .replace("[Falling Waveform]", "[Rising Waveform]")
               .replace("[Swap]", "[Falling Waveform]"))
    _, error = ibs.worst(ibs.compare(regenerated(corners, "typical"), ibs.parse_tables(swapped), "typ"))
    assert error > LIMIT_PCT


def test_swapped_columns_fail(corners, text):
    _, error = ibs.worst(ibs.compare(regenerated(corners, "fast"), ibs.parse_tables(text), "min"))
    assert error > LIMIT_PCT


def test_swapped_clamp_tables_fail(corners, text):
    swapped = text.replace("[GND Clamp]", "[Swap]").replace("[POWER Clamp]", "[GND Clamp]") \
                  .replace("[Swap]", "[POWER Clamp]")
    _, error = ibs.worst(ibs.compare(regenerated(corners, "typical"), ibs.parse_tables(swapped), "typ"))
    assert error > LIMIT_PCT


@pytest.mark.parametrize("order", [("pulldown", "rising_half"), ("rising_half", "pulldown")])
def test_worst_in_both_orders(corners, text, order):
    tables_now = regenerated(corners, "typical")
    small, large = order
    tables_now[small] = tables_now[small] + 0.005 * np.ptp(tables_now[small])
    tables_now[large] = tables_now[large] + 0.03 * np.ptp(tables_now[large])
    name, error = ibs.worst(ibs.compare(tables_now, ibs.parse_tables(text), "typ"))
    assert name == large and error == pytest.approx(3.0, rel=1e-3)
    assert ibs.worst({small: 0.5, large: 3.0}) == (large, 3.0)
    assert ibs.worst({large: 3.0, small: 0.5}) == (large, 3.0)


def test_missing_table_fails(corners, text):
    start = text.index("[Pulldown]")
    end = text.index("[GND Clamp]", start)
    with pytest.raises(TableError):
        ibs.compare(regenerated(corners, "typical"), ibs.parse_tables(text[:start] + text[end:]), "typ")
    with pytest.raises(TableError):
        ibs.corner_count(text[:start] + text[end:])
    partial = regenerated(corners, "typical")
    del partial["falling_half"]
    with pytest.raises(TableError):
        ibs.compare(partial, ibs.parse_tables(text), "typ")


def pulldown_row(text, index):
    lines = text.splitlines()
    start = lines.index("[Pulldown]")
    return [line for line in lines[start + 1:] if not line.startswith("|")][index]


@pytest.mark.parametrize("garble", [lambda fields: fields[:2] + ["1.0x0e-02"] + fields[3:],
                                    lambda fields: fields[:3],
                                    lambda fields: fields + ["0"]])
def test_garbled_row_fails(text, garble):
    line = pulldown_row(text, 20)
    with pytest.raises(TableError):
        ibs.parse_tables(text.replace(line, "  ".join(garble(line.split()))))


def test_missing_fixture_fails(text):
    with pytest.raises(TableError):
        ibs.parse_tables(text.replace("V_fixture = 0.6\n", "", 1))


def test_different_points_fail(corners, text):
    shifted = text.replace("\n+2.52    ", "\n+2.56    ")
    with pytest.raises(TableError):
        ibs.compare(regenerated(corners, "typical"), ibs.parse_tables(shifted), "typ")


def test_corner_count(corners, text):
    assert ibs.corner_count(text) == 3
    unnamed = "\n".join(line for line in text.splitlines() if not line.startswith("max column"))
    assert ibs.corner_count(unnamed) == 2

    copied = copy.deepcopy(corners)
    copied["slow"]["tables"] = copy.deepcopy(copied["typical"]["tables"])
    assert ibs.corner_count(ibs.format_ibs(copied, "test")) == 2

    line = next(line for line in text.splitlines() if line.startswith("+0.60"))
    fields = line.split()
    with_na = text.replace(line, " ".join(fields[:3] + ["NA"]))
    assert ibs.corner_count(with_na) == 2


def test_columns_follow_corners(text):
    assert "[Temperature Range] 25           125          -40" in text
    assert "[Voltage Range]     1.20         1.14         1.26" in text
    c_comp = next(line for line in text.splitlines() if line.startswith("C_comp ")).split()
    values = [ibs.number(value) for value in c_comp[1:]]
    assert values[1] == min(values) and values[2] == max(values)


# ============================================================================
# Loading in pyibis-ami
# ============================================================================

class LoadsClean:
    @staticmethod
    def load_errors(ami_file, library_file):
        assert Path(ami_file).name == ibs.AMI_FILE and Path(library_file).name == ibs.LIBRARY
        return []


class LoadsBadly:
    @staticmethod
    def load_errors(ami_file, library_file):
        return ["AMI_Init returned an error"]


def loadable(folder, text):
    (folder / ibs.FILE_NAME).write_text(text)
    (folder / ibs.AMI_FILE).write_text("(abbot_pod_rx)\n")
    (folder / ibs.LIBRARY).write_bytes(b"")
    return folder / ibs.FILE_NAME


def test_file_loads_without_warnings(tmp_path, text):
    assert ibs.load_problems(loadable(tmp_path, text), LoadsClean) == []


def test_library_errors_count(tmp_path, text):
    assert len(ibs.load_problems(loadable(tmp_path, text), LoadsBadly)) == 1


def test_undefined_model_counts(tmp_path, text):
    broken = text.replace("DQSc   DQS_c        dqs", "DQSc   DQS_c        nomodel")
    assert len(ibs.load_problems(loadable(tmp_path, broken), LoadsClean)) >= 1


def test_missing_library_counts(tmp_path, text):
    path = loadable(tmp_path, text)
    (tmp_path / ibs.LIBRARY).unlink()
    assert len(ibs.load_problems(path, LoadsClean)) == 1


def test_unreadable_file_counts(tmp_path, text):
    assert len(ibs.load_problems(loadable(tmp_path, text.replace("[End]", "")), LoadsClean)) >= 1
