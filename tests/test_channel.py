# ----------------------------------------------------------------------------
# test_channel.py : channel model, its measurements and channel.sp
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from channel import build_channel, netlist_ac, step_response

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "channel" / "channel.sp"
KNOWN = Path(__file__).parent / "cases" / "channel_known.sp"

# Thru pulse against the model. A pulse within these limits can still hide half
# a dB at 800 MHz, so the loss and FEXT figures are checked on the .ac run.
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
    s[:, build_channel.DRAM, build_channel.CTL] = 0.5
    s[:, build_channel.DRAM, build_channel.CTL_N1] = fext_n1
    s[:, build_channel.DRAM, build_channel.CTL_N2] = fext_n2
    s[:, build_channel.CTL, build_channel.CTL_N1] = next_n1
    return network(s)


# ============================================================================
# Measurement helpers
# ============================================================================

def test_matched_thru_has_no_loss_and_its_delay():
    line = thru(600e-12)
    assert abs(build_channel.insertion_loss_db(line, 800e6, 1, 0)) < 1e-9
    assert build_channel.phase_delay_ps(line, 800e6, 1, 0) == pytest.approx(600.0, abs=0.01)


def test_half_voltage_is_six_db():
    assert build_channel.insertion_loss_db(attenuator(0.5), 800e6, 1, 0) == pytest.approx(6.0206, abs=1e-3)
    assert build_channel.insertion_loss_db(attenuator(0.25), 800e6, 1, 0) == pytest.approx(12.0412, abs=1e-3)


def test_swapped_ports_are_caught():
    with pytest.raises(ValueError):
        build_channel.insertion_loss_db(attenuator(0.5), 800e6, 0, 0)


def test_delay_sign_is_caught():
    advanced = thru(600e-12)
    advanced.s = np.conj(advanced.s)
    assert build_channel.phase_delay_ps(advanced, 800e6, 1, 0) == pytest.approx(-600.0, abs=0.01)


def test_frequency_outside_network_fails():
    with pytest.raises(ValueError):
        build_channel.insertion_loss_db(thru(1e-10), 5e9, 1, 0)


def test_fext_takes_worst_neighbour_in_both_orders():
    worst = 20 * np.log10(0.05)
    assert build_channel.fext_db(six_port(0.05, 0.02), 800e6) == pytest.approx(worst, abs=1e-9)
    assert build_channel.fext_db(six_port(0.02, 0.05), 800e6) == pytest.approx(worst, abs=1e-9)


def test_fext_reads_far_end_not_near_end():
    assert build_channel.fext_db(six_port(0.01, 0.01, next_n1=0.2), 800e6) == pytest.approx(-40.0, abs=1e-6)


def test_pulse_of_thru_arrives_after_its_delay():
    time, f = build_channel.pulse_grid()
    wave = build_channel.pulse_response(np.exp(-2j * np.pi * f * 300e-12), time)
    assert wave.max() == pytest.approx(0.5, abs=1e-3)
    expected = (build_channel.PULSE_START + build_channel.PULSE_EDGE / 2 + 300e-12) * 1e12
    assert build_channel.arrival_ps(time, wave) == pytest.approx(expected, abs=0.5)


def test_pulse_comparison_known_answers():
    time, f = build_channel.pulse_grid()
    reference = build_channel.pulse_response(np.exp(-2j * np.pi * f * 300e-12), time)
    later = build_channel.pulse_response(np.exp(-2j * np.pi * f * 320e-12), time)

    same = build_channel.compare_pulses(time, reference, reference)
    assert same["peak_error"] == 0 and same["rms_error"] == 0 and same["delay_ps"] == 0

    assert build_channel.compare_pulses(time, reference, later)["delay_ps"] == pytest.approx(20.0, abs=0.5)
    assert build_channel.compare_pulses(time, later, reference)["delay_ps"] == pytest.approx(-20.0, abs=0.5)
    assert build_channel.compare_pulses(time, reference, 0.5 * reference)["peak_error"] == pytest.approx(-0.5)
    assert build_channel.compare_pulses(time, reference, 2.0 * reference)["peak_error"] == pytest.approx(1.0)
    assert build_channel.compare_pulses(time, reference, -reference)["peak_error"] == pytest.approx(-2.0)


def test_garbled_pulse_fails():
    time, f = build_channel.pulse_grid()
    reference = build_channel.pulse_response(np.ones(f.size), time)
    broken = reference.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        build_channel.compare_pulses(time, reference, broken)
    with pytest.raises(ValueError):
        build_channel.compare_pulses(time, reference, reference[:-1])
    with pytest.raises(ValueError):
        build_channel.arrival_ps(time, np.zeros(time.size))


# ============================================================================
# Model
# ============================================================================

def test_trace_loss_at_800_mhz():
    trace = build_channel.build_dq([800e6], pads=False)
    line = build_channel.build_line([800e6], pads=False)
    assert build_channel.insertion_loss_db(trace, 800e6, build_channel.DRAM, build_channel.CTL) == pytest.approx(6.0, abs=0.1)
    assert build_channel.insertion_loss_db(line, 800e6, 1, 0) == pytest.approx(6.0, abs=0.1)


def test_fext_at_800_mhz():
    trace = build_channel.build_dq([800e6], pads=False)
    for aggressor in (build_channel.CTL_N1, build_channel.CTL_N2):
        assert build_channel.fext_db(trace, 800e6, aggressors_near=(aggressor,)) == pytest.approx(-26.0, abs=0.5)


def test_model_is_passive_and_reciprocal():
    network = build_channel.build_dq(np.linspace(1e6, 20e9, 200))
    assert np.linalg.svd(network.s, compute_uv=False).max() <= 1 + 1e-9
    assert np.allclose(network.s, np.swapaxes(network.s, 1, 2), atol=1e-9)


def test_summary():
    summary = build_channel.channel_summary()
    assert summary["loss_db"] == pytest.approx(6.0, abs=0.1)
    assert summary["fext_db"] == pytest.approx(-26.0, abs=0.5)
    assert 300 < summary["delay_ps"] < 1000


def test_netlist_is_current():
    assert NETLIST.read_text() == build_channel.netlist_text()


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

* Against a 1 ps limit, 5 ps moved each pulse figure by under 0.001 of the
* peak and 0.2 ps, at a fifth of the CPU time.
.tran 1p 10n 0 5p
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
        build_channel.PULSE_VOLTS, build_channel.PULSE_START * 1e12, build_channel.PULSE_EDGE * 1e12,
        build_channel.PULSE_EDGE * 1e12, (build_channel.PULSE_WIDTH - build_channel.PULSE_EDGE) * 1e12)
    (folder / "pulses.sp").write_text(DECK.format(pulse=pulse))
    run = subprocess.run([ngspice, "-b", "pulses.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    data = np.loadtxt(folder / "pulses.txt")
    assert data.ndim == 2 and data.shape[1] == 8 and data[-1, 0] > 9.9e-9, "ngspice output is incomplete"

    time, f = build_channel.pulse_grid()
    keep = time <= 10e-9
    waves = [np.interp(time[keep], data[:, 2 * k], data[:, 2 * k + 1]) for k in range(4)]
    return time[keep], dict(zip(["dq", "n1", "n2", "dqs"], waves))


@pytest.fixture(scope="module")
def model_pulses():
    time, f = build_channel.pulse_grid()
    f = np.maximum(f, 1e3)
    dq = build_channel.build_dq(f).s
    dqs = build_channel.build_line(f).s
    keep = time <= 10e-9
    transfers = {"dq": dq[:, build_channel.DRAM, build_channel.CTL], "n1": dq[:, build_channel.DRAM, build_channel.CTL_N1],
                 "n2": dq[:, build_channel.DRAM, build_channel.CTL_N2], "dqs": dqs[:, 1, 0]}
    return {name: build_channel.pulse_response(h, time)[keep] for name, h in transfers.items()}


@pytest.mark.parametrize("path", ["dq", "dqs"])
def test_spice_thru_pulse_matches_model(spice_pulses, model_pulses, path):
    time, spice = spice_pulses
    result = build_channel.compare_pulses(time, model_pulses[path], spice[path])
    assert abs(result["peak_error"]) <= PEAK_LIMIT, result
    assert result["rms_error"] <= RMS_LIMIT, result
    assert abs(result["delay_ps"]) <= DELAY_LIMIT_PS, result


@pytest.mark.parametrize("path", ["n1", "n2"])
def test_spice_fext_pulse_matches_model(spice_pulses, model_pulses, path):
    time, spice = spice_pulses
    result = build_channel.compare_pulses(time, model_pulses[path], spice[path])
    assert abs(result["peak_error"]) <= FEXT_PEAK_LIMIT, result
    assert abs(result["delay_ps"]) <= FEXT_DELAY_PS, result


def test_spice_comparison_sees_wrong_port(spice_pulses, model_pulses):
    time, spice = spice_pulses
    result = build_channel.compare_pulses(time, model_pulses["dq"], spice["n1"])
    assert abs(result["peak_error"]) > PEAK_LIMIT


# ============================================================================
# Netlist .ac measurements
# ============================================================================

AC_FREQS = np.linspace(10e6, 2e9, 200)


def delay_line(gain, delay):
    return gain * np.exp(-2j * np.pi * AC_FREQS * delay)


def wrdata_text(transfers):
    names = list(transfers)
    header = ["frequency"] + [f"v({netlist_ac.observed_node(name)})" for name in names for _ in range(2)]
    rows = [" ".join(header)]
    for k, f in enumerate(AC_FREQS):
        values = [f]
        for name in names:
            volts = transfers[name][k] / 2
            values += [volts.real, volts.imag]
        rows.append(" ".join(f"{value:.9e}" for value in values))
    return "\n".join(rows) + "\n"


def test_ac_loss_and_delay_known_answers():
    assert netlist_ac.loss_db(AC_FREQS, delay_line(0.5, 300e-12)) == pytest.approx(6.0206, abs=1e-3)
    assert netlist_ac.loss_db(AC_FREQS, delay_line(0.25, 300e-12)) == pytest.approx(12.0412, abs=1e-3)
    assert netlist_ac.phase_delay_ps(AC_FREQS, delay_line(0.5, 300e-12)) == pytest.approx(300.0, abs=0.1)
    assert netlist_ac.phase_delay_ps(AC_FREQS, delay_line(0.5, 600e-12)) == pytest.approx(600.0, abs=0.1)
    assert netlist_ac.phase_delay_ps(AC_FREQS, delay_line(0.5, -300e-12)) == pytest.approx(-300.0, abs=0.1)


def test_ac_worst_fext_in_both_orders():
    strong, weak = delay_line(0.05, 700e-12), delay_line(0.02, 700e-12)
    worst = 20 * np.log10(0.05)
    assert netlist_ac.worst_fext_db(AC_FREQS, [strong, weak]) == pytest.approx(worst, abs=1e-6)
    assert netlist_ac.worst_fext_db(AC_FREQS, [weak, strong]) == pytest.approx(worst, abs=1e-6)


def test_ac_measurements_refuse_bad_input():
    good = delay_line(0.5, 300e-12)
    with pytest.raises(netlist_ac.AcError):
        netlist_ac.loss_db(AC_FREQS, good, 3e9)
    with pytest.raises(netlist_ac.AcError):
        netlist_ac.loss_db(AC_FREQS, np.zeros_like(good))
    with pytest.raises(netlist_ac.AcError):
        netlist_ac.loss_db(AC_FREQS, good[:-1])
    with pytest.raises(netlist_ac.AcError):
        netlist_ac.worst_fext_db(AC_FREQS, [])
    broken = good.copy()
    broken[80] = np.nan
    with pytest.raises(netlist_ac.AcError):
        netlist_ac.loss_db(AC_FREQS, broken)


def test_ac_reader_known_answer():
    transfers = {name: delay_line(0.1 * (k + 1), 100e-12 * k) for k, name in enumerate(netlist_ac.PATHS)}
    freq, read = netlist_ac.read_output(wrdata_text(transfers), list(netlist_ac.PATHS))
    assert np.allclose(freq, AC_FREQS)
    for name in netlist_ac.PATHS:
        assert np.allclose(read[name], transfers[name], atol=1e-8)


@pytest.mark.parametrize("garble", ["header", "word", "nan", "ragged", "short", "order", "empty"])
def test_ac_reader_refuses_garbled_output(garble):
    transfers = {name: delay_line(0.5, 300e-12) for name in netlist_ac.PATHS}
    lines = wrdata_text(transfers).splitlines()
    if garble == "header":
        lines[0] = lines[0].replace("v(dq_dram)", "v(dq_ctl)")
    elif garble == "word":
        lines[5] = lines[5].replace(lines[5].split()[3], "overflow", 1)
    elif garble == "nan":
        lines[5] = lines[5].replace(lines[5].split()[3], "nan", 1)
    elif garble == "ragged":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif garble == "short":
        lines = lines[:2]
    elif garble == "order":
        lines[5], lines[6] = lines[6], lines[5]
    else:
        lines = []
    with pytest.raises(netlist_ac.AcError):
        netlist_ac.read_output("\n".join(lines), list(netlist_ac.PATHS))


def test_ac_run_on_known_netlist(tmp_path):
    freq, transfers = netlist_ac.run(KNOWN, tmp_path)
    result = netlist_ac.figures(freq, transfers)
    assert result["loss_db"] == pytest.approx(6.0206, abs=0.01)
    assert result["fext_n1_db"] == pytest.approx(-26.0, abs=0.01)
    assert result["fext_n2_db"] == pytest.approx(-32.0, abs=0.01)
    assert result["fext_db"] == pytest.approx(-26.0, abs=0.01)
    assert result["dqs_loss_db"] == pytest.approx(7.9588, abs=0.01)
    assert result["delay_ps"] == pytest.approx(300.0, abs=0.5)
    assert result["loss_with_pads_db"] == pytest.approx(12.0412, abs=0.01)
    assert result["fext_with_pads_db"] == pytest.approx(-20.0, abs=0.01)
    assert result["dqs_loss_with_pads_db"] == pytest.approx(13.9794, abs=0.01)
    assert result["delay_with_pads_ps"] == pytest.approx(500.0, abs=0.5)


def test_ac_run_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(netlist_ac.AcError):
        netlist_ac.run(KNOWN, tmp_path / "run")


def test_ac_run_fails_on_missing_netlist(tmp_path):
    with pytest.raises(netlist_ac.AcError):
        netlist_ac.run(tmp_path / "channel.sp", tmp_path / "run")


def test_ac_run_fails_on_garbled_netlist(tmp_path):
    text = NETLIST.read_text()
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(text[: len(text) // 2])
    with pytest.raises(netlist_ac.AcError):
        netlist_ac.run(garbled, tmp_path / "run")


# ============================================================================
# channel.sp between 50 ohm ends
# ============================================================================

@pytest.fixture(scope="module")
def netlist_response(tmp_path_factory):
    return netlist_ac.run(NETLIST, tmp_path_factory.mktemp("channel_ac"))


def test_netlist_trace_meets_loss_and_fext(netlist_response):
    result = netlist_ac.figures(*netlist_response)
    assert result["loss_db"] == pytest.approx(6.0, abs=0.1)
    assert result["dqs_loss_db"] == pytest.approx(6.0, abs=0.1)
    assert result["fext_n1_db"] == pytest.approx(-26.0, abs=0.5)
    assert result["fext_n2_db"] == pytest.approx(-26.0, abs=0.5)


def test_netlist_follows_model_to_1g6(netlist_response):
    freq, transfers = netlist_response
    keep = freq <= 1.6e9
    model = build_channel.build_dq(freq[keep]).s
    line = build_channel.build_line(freq[keep]).s

    def db(s):
        return 20 * np.log10(np.abs(s))

    pairs = [(transfers["dq_pads"], model[:, build_channel.DRAM, build_channel.CTL]),
             (transfers["dqs_pads"], line[:, 1, 0])]
    for spice, reference in pairs:
        assert np.max(np.abs(db(spice[keep]) - db(reference))) <= 0.15
    fext = np.abs(db(transfers["n1_pads"][keep]) - db(model[:, build_channel.DRAM, build_channel.CTL_N1]))
    assert np.max(fext[freq[keep] >= 100e6]) <= 0.15


# ============================================================================
# Steps from DC, netlist against model
# ============================================================================

# The edge itself is held as the pulse is. Past the edge and two round trips
# the step is set by the conductor loss below a few hundred MHz, where a ladder
# with too much low-frequency inductance would show.
STEP_EDGE_LIMIT = {"thru": 0.02, "dqs": 0.03, "near": 0.05, "fext_n1": 0.10, "fext_n2": 0.10}
STEP_TAIL_LIMIT = 0.005


def lowpass(tau):
    _, f = step_response.grid()
    return 2 / (1 + 2j * np.pi * f * tau)


def test_step_of_lowpass_known_answer():
    time, _ = step_response.grid()
    wave = step_response.step_wave(lowpass(1e-9), time)
    t, rising = step_response.rising_half(time, wave)
    assert rising[-1] == pytest.approx(1.0, abs=1e-6)
    # a ramp into a first-order lag lags the ideal step by half the ramp
    at = step_response.START + step_response.EDGE / 2 + 1e-9
    assert np.interp(at, t, rising) == pytest.approx(1 - np.exp(-1), abs=0.005)


def test_step_comparison_known_answers():
    time, _ = step_response.grid()
    t, slow = step_response.rising_half(time, step_response.step_wave(lowpass(2e-9), time))
    _, fast = step_response.rising_half(time, step_response.step_wave(lowpass(1e-9), time))

    same = step_response.compare_steps(t, fast, fast)
    assert same["max_error"] == 0 and same["tail_error"] == 0 and same["final_error"] == 0

    half = step_response.compare_steps(t, fast, 0.5 * fast)
    assert half["final_error"] == pytest.approx(-0.5, abs=1e-4)
    assert step_response.compare_steps(t, fast, 2 * fast)["final_error"] == pytest.approx(1.0, abs=1e-4)
    assert step_response.compare_steps(t, fast, -fast)["max_error"] == pytest.approx(-2.0, abs=1e-4)

    # the slower lag trails, so the sign follows the order
    ahead = step_response.compare_steps(t, slow, fast)
    behind = step_response.compare_steps(t, fast, slow)
    assert ahead["max_error"] > 0.2 and behind["max_error"] < -0.2
    assert ahead["tail_error"] == pytest.approx(np.exp(-5e-9 / 2e-9) - np.exp(-5e-9 / 1e-9), abs=0.01)
    assert ahead["tail_error_at_ns"] == pytest.approx(step_response.TAIL_START * 1e9, abs=0.05)


def test_garbled_step_fails():
    time, f = step_response.grid()
    t, wave = step_response.rising_half(time, step_response.step_wave(lowpass(1e-9), time))
    broken = wave.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        step_response.compare_steps(t, wave, broken)
    with pytest.raises(ValueError):
        step_response.compare_steps(t, wave, wave[:-1])
    with pytest.raises(ValueError):
        step_response.compare_steps(t, np.zeros_like(wave), wave)
    with pytest.raises(ValueError):
        step_response.compare_steps(t[:10], wave[:10], wave[:10])
    with pytest.raises(ValueError):
        step_response.step_wave(lowpass(1e-9)[:-1], time)


@pytest.fixture(scope="module")
def step_results(tmp_path_factory):
    return step_response.compare(NETLIST, tmp_path_factory.mktemp("channel_step"))


@pytest.mark.parametrize("path", list(step_response.PATHS))
def test_spice_step_from_dc_matches_model(step_results, path):
    result = step_results[path]
    assert abs(result["max_error"]) <= STEP_EDGE_LIMIT[path], result
    assert abs(result["tail_error"]) <= STEP_TAIL_LIMIT, result
    assert np.sign(result["candidate_peak"]) == np.sign(result["reference_peak"]), result


def test_step_comparison_fails_without_netlist(tmp_path):
    with pytest.raises(netlist_ac.AcError):
        step_response.compare(tmp_path / "channel.sp", tmp_path / "run")


# ============================================================================
# Touchstone file
# ============================================================================

def test_touchstone_is_written_and_reads_back(tmp_path):
    netlist, touchstone = tmp_path / "channel.sp", tmp_path / "build" / "channel_dq.s6p"
    run = subprocess.run([sys.executable, "-m", "channel.build_channel", "--netlist", str(netlist),
                          "--touchstone", str(touchstone)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    assert netlist.read_text() == NETLIST.read_text()

    network = skrf.Network(str(touchstone))
    assert network.nports == 6 and network.f[0] == 0 and network.f[-1] == pytest.approx(20e9)
    assert np.allclose(network.z0, 50)
    model = build_channel.build_dq([800e6])
    dram, ctl = build_channel.DRAM, build_channel.CTL
    loss = build_channel.insertion_loss_db(network, 800e6, dram, ctl)
    assert loss == pytest.approx(build_channel.insertion_loss_db(model, 800e6, dram, ctl), abs=1e-6)
    assert 6.0 < loss < 6.2
    assert build_channel.fext_db(network, 800e6) == pytest.approx(build_channel.fext_db(model, 800e6), abs=1e-6)
    assert network.s[0, dram, ctl].real == pytest.approx(100 / (100 + build_channel.R_DC_OHM_M * build_channel.LENGTH_M))


def test_touchstone_refuses_wrong_extension(tmp_path):
    with pytest.raises(ValueError):
        build_channel.write_touchstone(tmp_path / "channel_dq.s4p")
