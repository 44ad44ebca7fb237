# ----------------------------------------------------------------------------
# test_channel.py : channel model, its measurements and channel.sp
# ----------------------------------------------------------------------------

import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "channel" / "channel.sp"

_spec = importlib.util.spec_from_file_location("build_channel", ROOT / "channel" / "build_channel.py")
channel = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(channel)

# thru pulse against the model
PEAK_LIMIT      = 0.03
RMS_LIMIT       = 0.015       # of the model's peak, over 0 to 10 ns
DELAY_LIMIT_PS  = 10.0

# FEXT pulse, a check of port order and sign
FEXT_PEAK_LIMIT = 0.10
FEXT_DELAY_PS   = 15.0


# ============================================================================
# Known networks
# ============================================================================

FREQS = np.linspace(1e6, 2e9, 2000)


def network(s):
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQS, unit="Hz"), s=s, z0=50)


def thru(delay):
    s = np.zeros((FREQS.size, 2, 2), complex)
    s[:, 1, 0] = s[:, 0, 1] = np.exp(-2j * np.pi * FREQS * delay)
    return network(s)


def attenuator(gain):
    s = np.zeros((FREQS.size, 2, 2), complex)
    s[:, 1, 0] = s[:, 0, 1] = gain
    return network(s)


def six_port(fext_n1, fext_n2, next_n1=0.0):
    s = np.zeros((FREQS.size, 6, 6), complex)
    s[:, channel.DRAM, channel.CTL] = 0.5
    s[:, channel.DRAM, channel.CTL_N1] = fext_n1
    s[:, channel.DRAM, channel.CTL_N2] = fext_n2
    s[:, channel.CTL, channel.CTL_N1] = next_n1
    return network(s)


# ============================================================================
# Measurement helpers
# ============================================================================

def test_matched_thru_has_no_loss_and_its_delay():
    line = thru(600e-12)
    assert abs(channel.insertion_loss_db(line, 800e6, 1, 0)) < 1e-9
    assert channel.phase_delay_ps(line, 800e6, 1, 0) == pytest.approx(600.0, abs=0.01)


def test_half_voltage_is_six_db():
    assert channel.insertion_loss_db(attenuator(0.5), 800e6, 1, 0) == pytest.approx(6.0206, abs=1e-3)
    assert channel.insertion_loss_db(attenuator(0.25), 800e6, 1, 0) == pytest.approx(12.0412, abs=1e-3)


def test_swapped_ports_are_caught():
    with pytest.raises(ValueError):
        channel.insertion_loss_db(attenuator(0.5), 800e6, 0, 0)


def test_delay_sign_is_caught():
    advanced = thru(600e-12)
    advanced.s = np.conj(advanced.s)
    assert channel.phase_delay_ps(advanced, 800e6, 1, 0) == pytest.approx(-600.0, abs=0.01)


def test_frequency_outside_network_fails():
    with pytest.raises(ValueError):
        channel.insertion_loss_db(thru(1e-10), 5e9, 1, 0)


def test_fext_takes_worst_neighbour_in_both_orders():
    worst = 20 * np.log10(0.05)
    assert channel.fext_db(six_port(0.05, 0.02), 800e6) == pytest.approx(worst, abs=1e-9)
    assert channel.fext_db(six_port(0.02, 0.05), 800e6) == pytest.approx(worst, abs=1e-9)


def test_fext_reads_far_end_not_near_end():
    assert channel.fext_db(six_port(0.01, 0.01, next_n1=0.2), 800e6) == pytest.approx(-40.0, abs=1e-6)


def test_pulse_of_thru_arrives_after_its_delay():
    time, f = channel.pulse_grid()
    wave = channel.pulse_response(np.exp(-2j * np.pi * f * 300e-12), time)
    assert wave.max() == pytest.approx(0.5, abs=1e-3)
    expected = (channel.PULSE_START + channel.PULSE_EDGE / 2 + 300e-12) * 1e12
    assert channel.arrival_ps(time, wave) == pytest.approx(expected, abs=0.5)


def test_pulse_comparison_known_answers():
    time, f = channel.pulse_grid()
    reference = channel.pulse_response(np.exp(-2j * np.pi * f * 300e-12), time)
    later = channel.pulse_response(np.exp(-2j * np.pi * f * 320e-12), time)

    same = channel.compare_pulses(time, reference, reference)
    assert same["peak_error"] == 0 and same["rms_error"] == 0 and same["delay_ps"] == 0

    assert channel.compare_pulses(time, reference, later)["delay_ps"] == pytest.approx(20.0, abs=0.5)
    assert channel.compare_pulses(time, later, reference)["delay_ps"] == pytest.approx(-20.0, abs=0.5)
    assert channel.compare_pulses(time, reference, 0.5 * reference)["peak_error"] == pytest.approx(-0.5)
    assert channel.compare_pulses(time, reference, 2.0 * reference)["peak_error"] == pytest.approx(1.0)
    assert channel.compare_pulses(time, reference, -reference)["peak_error"] == pytest.approx(-2.0)


def test_garbled_pulse_fails():
    time, f = channel.pulse_grid()
    reference = channel.pulse_response(np.ones(f.size), time)
    broken = reference.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        channel.compare_pulses(time, reference, broken)
    with pytest.raises(ValueError):
        channel.compare_pulses(time, reference, reference[:-1])
    with pytest.raises(ValueError):
        channel.arrival_ps(time, np.zeros(time.size))


# ============================================================================
# Model
# ============================================================================

def test_trace_loss_at_800_mhz():
    trace = channel.build_dq([800e6], pads=False)
    line = channel.build_line([800e6], pads=False)
    assert channel.insertion_loss_db(trace, 800e6, channel.DRAM, channel.CTL) == pytest.approx(6.0, abs=0.1)
    assert channel.insertion_loss_db(line, 800e6, 1, 0) == pytest.approx(6.0, abs=0.1)


def test_fext_at_800_mhz():
    trace = channel.build_dq([800e6], pads=False)
    for aggressor in (channel.CTL_N1, channel.CTL_N2):
        assert channel.fext_db(trace, 800e6, aggressors_near=(aggressor,)) == pytest.approx(-26.0, abs=0.5)


def test_model_is_passive_and_reciprocal():
    network = channel.build_dq(np.linspace(1e6, 20e9, 200))
    assert np.linalg.svd(network.s, compute_uv=False).max() <= 1 + 1e-9
    assert np.allclose(network.s, np.swapaxes(network.s, 1, 2), atol=1e-9)


def test_summary():
    summary = channel.channel_summary()
    assert summary["loss_db"] == pytest.approx(6.0, abs=0.1)
    assert summary["fext_db"] == pytest.approx(-26.0, abs=0.5)
    assert 300 < summary["delay_ps"] < 1000


def test_netlist_is_current():
    assert NETLIST.read_text() == channel.netlist_text()


# ============================================================================
# ngspice against the model
# ============================================================================

DECK = """channel pulse responses against the model

.include channel.sp

* DQ driven
vdq  sdq 0 {pulse}
rdq  sdq a1 50
xa   a1 a2 a3 a4 a5 a6 channel_dq
ra2  a2 0 50
ra3  a3 0 50
ra4  a4 0 50
ra5  a5 0 50
ra6  a6 0 50

* neighbour 1 driven
vn1  sn1 0 {pulse}
rn1  sn1 b3 50
xb   b1 b2 b3 b4 b5 b6 channel_dq
rb1  b1 0 50
rb2  b2 0 50
rb4  b4 0 50
rb5  b5 0 50
rb6  b6 0 50

* neighbour 2 driven
vn2  sn2 0 {pulse}
rn2  sn2 c5 50
xc   c1 c2 c3 c4 c5 c6 channel_dq
rc1  c1 0 50
rc2  c2 0 50
rc3  c3 0 50
rc4  c4 0 50
rc6  c6 0 50

* DQS line driven
vst  sst 0 {pulse}
rst  sst d1 50
xd   d1 d2 channel_line
rd2  d2 0 50

.tran 1p 10n 0 1p
.control
set num_threads=1
run
wrdata pulses.txt v(a2) v(b2) v(c2) v(d2)
.endc
.end
"""


@pytest.fixture(scope="module")
def spice_pulses(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    folder = tmp_path_factory.mktemp("channel")
    shutil.copy(NETLIST, folder / "channel.sp")
    pulse = "pulse(0 %g %gp %gp %gp %gp 100n)" % (
        channel.PULSE_VOLTS, channel.PULSE_START * 1e12, channel.PULSE_EDGE * 1e12,
        channel.PULSE_EDGE * 1e12, (channel.PULSE_WIDTH - channel.PULSE_EDGE) * 1e12)
    (folder / "pulses.sp").write_text(DECK.format(pulse=pulse))
    run = subprocess.run([ngspice, "-b", "pulses.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    data = np.loadtxt(folder / "pulses.txt")
    assert data.ndim == 2 and data.shape[1] == 8 and data[-1, 0] > 9.9e-9, "ngspice output is incomplete"

    time, f = channel.pulse_grid()
    keep = time <= 10e-9
    waves = [np.interp(time[keep], data[:, 2 * k], data[:, 2 * k + 1]) for k in range(4)]
    return time[keep], dict(zip(["dq", "n1", "n2", "dqs"], waves))


@pytest.fixture(scope="module")
def model_pulses():
    time, f = channel.pulse_grid()
    f = np.maximum(f, 1e3)
    dq = channel.build_dq(f).s
    dqs = channel.build_line(f).s
    keep = time <= 10e-9
    transfers = {"dq": dq[:, channel.DRAM, channel.CTL], "n1": dq[:, channel.DRAM, channel.CTL_N1],
                 "n2": dq[:, channel.DRAM, channel.CTL_N2], "dqs": dqs[:, 1, 0]}
    return {name: channel.pulse_response(h, time)[keep] for name, h in transfers.items()}


@pytest.mark.parametrize("path", ["dq", "dqs"])
def test_spice_thru_pulse_matches_model(spice_pulses, model_pulses, path):
    time, spice = spice_pulses
    result = channel.compare_pulses(time, model_pulses[path], spice[path])
    assert abs(result["peak_error"]) <= PEAK_LIMIT, result
    assert result["rms_error"] <= RMS_LIMIT, result
    assert abs(result["delay_ps"]) <= DELAY_LIMIT_PS, result


@pytest.mark.parametrize("path", ["n1", "n2"])
def test_spice_fext_pulse_matches_model(spice_pulses, model_pulses, path):
    time, spice = spice_pulses
    result = channel.compare_pulses(time, model_pulses[path], spice[path])
    assert abs(result["peak_error"]) <= FEXT_PEAK_LIMIT, result
    assert abs(result["delay_ps"]) <= FEXT_DELAY_PS, result


def test_spice_comparison_sees_wrong_port(spice_pulses, model_pulses):
    time, spice = spice_pulses
    result = channel.compare_pulses(time, model_pulses["dq"], spice["n1"])
    assert abs(result["peak_error"]) > PEAK_LIMIT
