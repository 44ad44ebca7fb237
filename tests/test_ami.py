# ----------------------------------------------------------------------------
# test_ami.py : receiver AMI library, its .ami file and its eye
# ----------------------------------------------------------------------------

import inspect
import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from scipy.signal import fftconvolve

from ibis import ami
from model import compare, figures, waveform
from model.lane import LaneModel
from spicebench import measure, prbs

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SAMPLE_S = 5e-12
BIT_S = 625e-12
TYPICAL_CODES = {"odt": 15, "vref": [33, 32, 34, 33, 32, 32, 33, 33]}
TRAINED_SWING_V = 0.36                  # pad swing about Vref at typical, either way


def parameters(corner):
    return json.loads((ROOT / "model" / "parameters" / f"{corner}.json").read_text())


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return ami.build(tmp_path_factory.mktemp("ami"))


@pytest.fixture(scope="module")
def ami_text():
    return ami.AMI_FILE.read_text()


def delta(rows, columns=1):
    impulse = np.zeros((columns, rows))
    impulse[:, 0] = 1.0 / SAMPLE_S
    return impulse


# ============================================================================
# Generated tables
# ============================================================================

def test_generated_tables_match_the_committed_parameter_files():
    from ibis import ami_generate as generate
    assert (ROOT / "ibis" / "abbot_pod_rx_corners.h").read_text() == generate.header_text()


def test_generated_ami_file_matches_its_trained_codes():
    from ibis import ami_generate as generate
    committed = ami.AMI_FILE.read_text()
    codes = generate.committed_vref_codes(committed)
    assert committed == generate.ami_text(codes)

    # the typical code is the one the lane's logic found on pin 0 (README Table 1)
    assert codes[0] == TYPICAL_CODES["vref"][0]
    for corner, code in zip(generate.CORNERS, codes):
        assert ami.corner_vref(committed, corner) == pytest.approx(
            parameters(corner)["vref_v"][code], abs=5e-5)
    with pytest.raises(ValueError, match="trained Vref codes"):
        generate.committed_vref_codes(committed.replace("trained pin 0", "pin 0"))
    with pytest.raises(ValueError, match="outside the ladder"):
        generate.ami_text([33, 64, 33])


# ============================================================================
# AMI_Init
# ============================================================================

@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_init_returns_the_two_pole_closed_form(library, ami_text, corner):
    # a unit impulse gives a pad eye of 1 V, so the gain is taken between -0.5 and +0.5 V
    values = ami.preamp_corner(parameters(corner))
    model, returned = ami.initialise(library, ami_text, corner, delta(600), SAMPLE_S, BIT_S)
    gain = 1e-3 * (np.interp(500.0, values["input_mv"], values["output_mv"])
                   - np.interp(-500.0, values["input_mv"], values["output_mv"]))
    assert ami.init_level(model) == pytest.approx((1.0, gain), rel=1e-3)
    alpha = ami.pole_alpha(values["pole_ghz"], SAMPLE_S)
    expected = gain * alpha ** 2 * (np.arange(600) + 1) * (1 - alpha) ** np.arange(600)
    assert np.allclose(returned[0] * SAMPLE_S, expected, rtol=0, atol=1e-9 * expected.max())


def test_init_against_the_continuous_time_poles(library, ami_text):
    # a 1 mV pad eye takes the small-signal gain, 2.66 at typical
    values = ami.preamp_corner(parameters("typical"))
    assert values["gain"] == pytest.approx(2.664, abs=0.01)
    tau_s = 1.0 / (2 * math.pi * values["pole_ghz"] * 1e9)
    _, returned = ami.initialise(library, ami_text, "typical", 1e-3 * delta(2000), SAMPLE_S, BIT_S)
    response = 1e3 * returned[0]

    # area is the DC gain, positive, and the peak is one time constant on
    # sample n holds the filters' state at the end of its interval, so it stands for (n + 1) dt
    assert np.sum(response) * SAMPLE_S == pytest.approx(values["gain"], rel=1e-3)
    time = (np.arange(2000) + 1) * SAMPLE_S
    assert abs(time[np.argmax(response)] - tau_s) <= SAMPLE_S
    continuous = values["gain"] * time / tau_s ** 2 * np.exp(-time / tau_s)
    assert np.max(abs(response - continuous)) < 0.011 * continuous.max()


def test_init_filters_each_aggressor_column(library, ami_text):
    impulse = delta(300, 3)
    impulse[1] *= -0.5
    impulse[2] = 0.0
    impulse[2, 20] = 2.0 / SAMPLE_S
    _, returned = ami.initialise(library, ami_text, "typical", impulse, SAMPLE_S, BIT_S)
    assert np.allclose(returned[1], -0.5 * returned[0], rtol=1e-12, atol=0)
    assert np.allclose(returned[2, 20:], 2.0 * returned[0, :280], rtol=1e-12, atol=0)
    assert np.all(returned[2, :20] == 0.0)


def test_init_fails_on_a_corner_the_library_lacks(library, ami_text):
    text = ami_text.replace('"fast")', '"nocorner")')
    with pytest.raises(RuntimeError, match="unknown corner"):
        ami.initialise(library, text, "fast", delta(50), SAMPLE_S, BIT_S)


def test_init_fails_without_a_reference(library, ami_text):
    text = ami_text.replace("(Vref          (Usage In)", "(Vdrop         (Usage In)")
    assert text != ami_text
    with pytest.raises(RuntimeError, match="no Vref"):
        ami.initialise(library, text, "typical", delta(50), SAMPLE_S, BIT_S)


# ============================================================================
# Signal level of AMI_Init
# ============================================================================

def test_pad_eye_of_known_impulses(library, ami_text):
    # one unit peak-to-peak through a flat channel is a 1 V eye, either polarity
    assert ami.pad_eye_height(delta(300), SAMPLE_S, BIT_S) == pytest.approx(1.0)
    assert ami.pad_eye_height(-delta(300), SAMPLE_S, BIT_S) == pytest.approx(1.0)

    # a post-cursor of 0.3 one bit later closes it by 0.3, an aggressor of -0.25 by 0.25
    echo = delta(300)
    echo[0, 125] = 0.3 / SAMPLE_S
    assert ami.pad_eye_height(echo, SAMPLE_S, BIT_S) == pytest.approx(0.7)
    crosstalk = delta(300, 2)
    crosstalk[1] *= -0.25
    assert ami.pad_eye_height(crosstalk, SAMPLE_S, BIT_S) == pytest.approx(0.75)

    # a channel that passes nothing has no eye, and takes the small-signal gain
    silent = np.zeros((1, 300))
    assert ami.pad_eye_height(silent, SAMPLE_S, BIT_S) == 0.0
    model, _ = ami.initialise(library, ami_text, "typical", silent, SAMPLE_S, BIT_S)
    assert ami.init_level(model) == pytest.approx(
        (0.0, ami.preamp_corner(parameters("typical"))["gain"]), rel=1e-3)

    # the library finds the same level
    for impulse in (echo, crosstalk, 0.3 * delta(300)):
        model, _ = ami.initialise(library, ami_text, "typical", impulse, SAMPLE_S, BIT_S)
        assert ami.init_level(model)[0] == pytest.approx(
            ami.pad_eye_height(impulse, SAMPLE_S, BIT_S), rel=1e-3)


def test_eye_gain_is_the_secant_across_the_eye():
    line = {"input_mv": np.array([-1000.0, 0.0, 1000.0]), "output_mv": np.array([-500.0, 0.0, 2000.0]),
            "gain": 1.25}
    assert ami.eye_gain(line, 0.4) == pytest.approx(1.25)
    assert ami.eye_gain(line, 0.4, offset=0.3) == pytest.approx(0.5)
    assert ami.eye_gain(line, 0.4, offset=-0.3) == pytest.approx(2.0)
    assert ami.eye_gain(line, 0.0) == 1.25
    assert ami.eye_gain(line, -0.1) == 1.25


# ============================================================================
# AMI_GetWave
# ============================================================================

@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_getwave_is_the_model_preamp(library, ami_text, corner):
    preamp = parameters(corner)["preamp"]
    model, _ = ami.initialise(library, ami_text, corner, delta(125 * 4), SAMPLE_S, BIT_S)
    rng = np.random.default_rng(11)
    levels = rng.uniform(-0.5, 0.5, 60)
    wave = np.repeat(levels, 37) + 0.02 * np.sin(np.arange(levels.size * 37) / 9.0)

    # calls of four bits cross many level steps, so the poles' state must carry over
    vref = ami.corner_vref(ami_text, corner)
    out, _, _ = model.getWave(vref + wave, bits_per_call=4)
    expected = 1e-3 * waveform.preamp(1e3 * wave, 0.0, preamp["input_mv"], preamp["output_mv"],
                                      preamp["bandwidth_ghz"], 1e12 * SAMPLE_S)
    assert out.size == wave.size
    assert np.max(abs(out - expected)) < 1e-9


def test_getwave_keeps_the_sign_and_limits(library, ami_text):
    model, _ = ami.initialise(library, ami_text, "typical", delta(500), SAMPLE_S, BIT_S)
    wave = np.concatenate((np.full(400, 0.01), np.full(400, -0.01), np.full(400, 0.6)))
    out, _, _ = model.getWave(ami.corner_vref(ami_text, "typical") + wave, bits_per_call=2)
    values = ami.preamp_corner(parameters("typical"))
    gain = values["gain"]
    assert out[399] == pytest.approx(0.01 * gain, rel=1e-3)
    assert out[799] == pytest.approx(-0.01 * gain, rel=1e-3)
    limited = 1e-3 * np.interp(600.0, values["input_mv"], values["output_mv"])
    assert 0.4 < limited < 0.7
    assert out[-1] == pytest.approx(limited, rel=0.01)


def test_getwave_subtracts_the_offset_reference(library, ami_text):
    values = ami.preamp_corner(parameters("typical"))
    vref = ami.corner_vref(ami_text, "typical")
    assert vref == pytest.approx(0.8514, abs=1e-4)
    levels = np.array([0.70, 0.80, 0.90, 1.00])
    for offset in (0.05, -0.05):
        model, _ = ami.initialise(library, ami_text, "typical", delta(500), SAMPLE_S, BIT_S,
                                  vref_offset=offset)
        out, _, _ = model.getWave(np.repeat(levels, 400))
        wanted = 1e-3 * np.interp(1e3 * (levels - vref - offset), values["input_mv"], values["output_mv"])
        assert np.allclose(out[399::400], wanted, rtol=0, atol=1e-6)


# ============================================================================
# As a signal-integrity user runs the view
# ============================================================================

def test_library_loads_from_where_the_ibs_names_it(tmp_path):
    from ibis import ibs
    text = (ami.IBIS_FOLDER / ibs.FILE_NAME).read_text()
    line = next(row for row in text.splitlines() if row.startswith("Executable"))
    assert line.split()[2:] == [ami.LIBRARY, ami.AMI_FILE.name]
    assert ami.AMI_FILE.parent == ami.IBIS_FOLDER
    assert inspect.signature(ami.build).parameters["folder"].default == ami.IBIS_FOLDER

    # the .ibs and .ami as shipped, the library built where make ami builds it, beside them
    for path in (ami.IBIS_FOLDER / ibs.FILE_NAME, ami.AMI_FILE):
        shutil.copy(path, tmp_path / path.name)
    ami.build(tmp_path)
    assert ibs.load_problems(tmp_path / ibs.FILE_NAME, ami) == []


def prbs_wave(bits, swing_v, samples_per_bit=125):
    """Plus and minus swing_v for each bit, and the stimulus of plus and minus half."""
    stimulus = np.repeat(np.asarray(bits, dtype=float) - 0.5, samples_per_bit)
    return 2 * swing_v * stimulus, stimulus


def height_mv(wave, bits):
    # the last bits are left out, so the search for bit 0 stays inside the wave
    bits = bits[:-8]
    time = SAMPLE_S * np.arange(wave.size)
    t_first = measure.find_t_first(time, wave, bits, BIT_S, 0.0, (0.0, 2e-9))
    return measure.eye(time, wave, BIT_S, t_first, bits).height_mv


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_init_and_getwave_agree_at_the_trained_swing(library, ami_text, corner):
    # PRBS7 of plus and minus 0.36 V about Vref through a 50 ps RC: GetWave's eye
    # was 0.58 of the small-signal impulse's at typical
    rows = 1000
    rc = np.exp(-SAMPLE_S * np.arange(rows) / 50e-12)
    impulse = 2 * TRAINED_SWING_V * rc / (rc.sum() * SAMPLE_S)
    model, returned = ami.initialise(library, ami_text, corner, impulse, SAMPLE_S, BIT_S)
    bits = prbs.prbs7(254)
    _, stimulus = prbs_wave(bits, TRAINED_SWING_V)
    pad = ami.corner_vref(ami_text, corner) + fftconvolve(stimulus, impulse * SAMPLE_S)[:stimulus.size]
    through_getwave = ami.getwave(model, pad)
    through_init = fftconvolve(stimulus, returned[0] * SAMPLE_S)[:stimulus.size]
    ratio = height_mv(through_init, bits) / height_mv(through_getwave, bits)
    assert ratio == pytest.approx(1.0, abs=0.05)
    assert height_mv(through_getwave, bits) > 900.0


def test_init_and_getwave_agree_on_the_channel(library, ami_text):
    # the burst's bits on the model's impulses, GetWave fed the same superposed pad
    values = parameters("typical")
    lane = LaneModel(values)
    bits, neighbours = figures.burst_patterns()
    impulses = ami.channel_impulses(lane, TYPICAL_CODES["odt"])
    model, returned = ami.initialise(library, ami_text, "typical", impulses, SAMPLE_S, BIT_S)
    grid = ami.replay_grid(lane, bits)
    pad = ami.superposed_pad(lane, impulses, [bits] + neighbours, grid)
    getwave_eye = ami.slicer_eye(grid, ami.getwave(model, pad), bits, lane.ui_ps)
    init_eye = ami.slicer_eye(grid, ami.init_slicer(lane, returned, [bits] + neighbours, grid),
                              bits, lane.ui_ps)
    assert init_eye[0] == pytest.approx(getwave_eye[0], rel=0.05)
    assert init_eye[1] == pytest.approx(getwave_eye[1], rel=0.05)

    # the small-signal gain alone would overstate it
    assert values["preamp"]["small_signal_gain"] / ami.init_level(model)[1] > 1.05


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_pad_wave_with_the_declared_reference_gives_an_open_eye(library, ami_text, corner):
    # the pad itself, VDDQ high and 0.72 V below, as an IBIS simulation hands it over
    model, _ = ami.initialise(library, ami_text, corner, 0.72 * delta(300), SAMPLE_S, BIT_S)
    vddq = parameters(corner)["corner"]["vddq"]
    bits = prbs.prbs7(254)
    swing, _ = prbs_wave(bits, TRAINED_SWING_V)
    pad = vddq - TRAINED_SWING_V + swing
    assert pad.min() == pytest.approx(vddq - 0.72) and pad.max() == pytest.approx(vddq)
    slicer = ami.getwave(model, pad)
    assert height_mv(slicer, bits) > 900.0
    assert abs(np.mean(slicer)) < 0.1


# ============================================================================
# Load checks
# ============================================================================

def test_the_product_files_load_without_error(library):
    assert ami.load_errors(ami.AMI_FILE, library) == []


def test_a_missing_ami_file_fails(library, tmp_path):
    errors = ami.load_errors(tmp_path / "none.ami", library)
    assert errors and "missing" in errors[0]


@pytest.mark.parametrize("damage", ["truncated", "no_getwave", "corners_swapped", "root", "no_vref",
                                    "vref_in_millivolts", "offset_fixed"])
def test_a_garbled_ami_file_fails(library, ami_text, tmp_path, damage):
    text = {"truncated": ami_text[:ami_text.index("(Model_Specific")],
            "no_getwave": ami_text.replace("GetWave_Exists", "GetWave_Is_There"),
            "corners_swapped": ami_text.replace('"typical" "slow" "fast"', '"typical" "fast" "slow"'),
            "root": ami_text.replace("(abbot_pod_rx\n", "(nokit_rx\n"),
            "no_vref": ami_text.replace("(Vref          (Usage In)", "(Vdrop         (Usage In)"),
            "vref_in_millivolts": ami_text.replace("(Format Corner 0.8514 0.8038 0.8919)",
                                                   "(Format Corner 851.4 803.8 891.9)"),
            "offset_fixed": ami_text.replace("(Format Range 0.0 -0.200 0.200)", "(Value 0.0)")}[damage]
    assert text != ami_text
    path = tmp_path / "abbot_pod_rx.ami"
    path.write_text(text)
    assert ami.load_errors(path, library)


def test_a_missing_or_garbled_library_fails(tmp_path):
    assert "missing" in ami.load_errors(ami.AMI_FILE, tmp_path / "none.so")[0]
    garbled = tmp_path / "garbled.so"
    garbled.write_text("not a shared object\n")
    errors = ami.load_errors(ami.AMI_FILE, garbled)
    assert len(errors) == 3 and all("garbled.so" in error for error in errors)


def test_a_library_with_the_gain_applied_twice_fails(tmp_path):
    # deliberate test bug, applied to a copy of the source
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "ibis", copy / "ibis", ignore=shutil.ignore_patterns("*.so", "__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i",
                    str(CASES / "ami_init_gain_doubled.patch")], check=True)
    library = ami.build(tmp_path / "build", source=copy / "ibis" / "abbot_pod_rx.cpp")
    errors = ami.load_errors(ami.AMI_FILE, library)
    assert len(errors) == 6 and all("AMI_Init column" in error for error in errors)


def test_a_library_without_the_reference_fails(tmp_path):
    # deliberate test bug, applied to a copy of the source
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "ibis", copy / "ibis", ignore=shutil.ignore_patterns("*.so", "__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i",
                    str(CASES / "ami_getwave_no_reference.patch")], check=True)
    library = ami.build(tmp_path / "build", source=copy / "ibis" / "abbot_pod_rx.cpp")
    errors = ami.load_errors(ami.AMI_FILE, library)
    assert len(errors) == 3 and all("AMI_GetWave is off" in error for error in errors)


def test_build_fails_loudly(tmp_path, monkeypatch):
    broken = tmp_path / "broken.cpp"
    broken.write_text("this is not C++\n")
    with pytest.raises(RuntimeError, match="g\\+\\+ failed"):
        ami.build(tmp_path / "out", source=broken)
    with pytest.raises(RuntimeError, match="missing"):
        ami.build(tmp_path / "out", source=tmp_path / "none.cpp")
    monkeypatch.setattr(ami.shutil, "which", lambda name: None)
    with pytest.raises(RuntimeError, match="not on the PATH"):
        ami.build(tmp_path / "out")


# ============================================================================
# Channel impulses and the eye
# ============================================================================

def test_impulses_give_back_the_model_pulse():
    lane = LaneModel(parameters("typical"))
    impulses = ami.channel_impulses(lane, lane.measured_odt_code)
    own, crosstalk = figures.pad_pulses(lane)
    samples_per_ui = 125
    for column, pulse in zip(impulses, [own] + list(crosstalk)):
        rebuilt = 1e3 * np.convolve(np.ones(samples_per_ui), column * SAMPLE_S)[:pulse.size]
        assert np.max(abs(rebuilt - pulse)) < 1e-9 * np.max(abs(own))
    assert np.min(own) < -100.0                  # a zero bit pulls the pad down


def test_impulses_scale_with_the_odt_code():
    lane = LaneModel(parameters("typical"))
    measured = ami.channel_impulses(lane, lane.measured_odt_code)
    weaker = ami.channel_impulses(lane, 5)
    assert np.allclose(weaker, lane._swing_scale(5) * measured)
    assert lane._swing_scale(5) != pytest.approx(1.0, abs=0.02)


def test_model_pad_is_the_model_eye_before_its_preamp():
    values = parameters("typical")
    lane = LaneModel(values)
    bits, neighbours = figures.burst_patterns()
    grid, slicer = lane.slicer_wave(bits, neighbours, 33, TYPICAL_CODES["odt"])
    pad = ami.model_pad(lane, bits, neighbours, TYPICAL_CODES["odt"], grid)
    preamp = values["preamp"]
    again = waveform.preamp(1e3 * pad, lane.vref_mv[33], preamp["input_mv"], preamp["output_mv"],
                            preamp["bandwidth_ghz"], lane.sample_ps)
    assert np.array_equal(grid, ami.replay_grid(lane, bits))
    assert np.max(abs(again - slicer)) < 1e-9

    # the superposed pulses reach further down than the solved driver
    superposed = ami.superposed_pad(lane, ami.channel_impulses(lane, TYPICAL_CODES["odt"]),
                                    [bits] + neighbours, grid)
    assert superposed.min() < pad.min() - 0.05


@pytest.mark.parametrize("corner, codes", [("typical", TYPICAL_CODES), ("slow", {"odt": 25, "vref": 32})])
def test_getwave_eye_is_the_model_eye_on_the_same_pad(library, corner, codes):
    values = parameters(corner)
    bits, neighbours = figures.burst_patterns()
    eyes = ami.ami_eyes(values, bits, neighbours, codes, library)
    model_height, model_width = compare.model_eye(values, bits, neighbours, codes)
    assert eyes["ami_eye_height_mv"] == pytest.approx(model_height, abs=1e-6)
    assert eyes["ami_eye_width_ui"] == pytest.approx(model_width, abs=1e-9)

    # the statistical view is lower, because its channel is the superposed pulses
    assert 0.8 * model_height < eyes["ami_init_eye_height_mv"] < model_height
    assert 0.5 < eyes["ami_init_eye_width_ui"] < 1.0


def test_comparison_errors_against_a_known_transistor_eye(library):
    values = parameters("typical")
    bits, neighbours = figures.burst_patterns()
    eyes = ami.ami_eyes(values, bits, neighbours, TYPICAL_CODES, library)
    result = ami.comparison(values, bits, neighbours, TYPICAL_CODES,
                            eyes["ami_eye_height_mv"] / 0.8, eyes["ami_eye_width_ui"] * 1.25, library)
    assert result["ami_eye_height_mv"] == pytest.approx(eyes["ami_eye_height_mv"])
    assert result["ami_height_error_pct"] == pytest.approx(20.0)
    assert result["ami_width_error_pct"] == pytest.approx(20.0)
    transistor = eyes["ami_eye_height_mv"] / 0.8
    assert result["ami_init_height_error_pct"] == pytest.approx(
        100 * abs(eyes["ami_init_eye_height_mv"] - transistor) / transistor)
    assert result["ami_init_width_error_pct"] == pytest.approx(
        100 * abs(eyes["ami_init_eye_width_ui"] / (eyes["ami_eye_width_ui"] * 1.25) - 1))


def test_the_eye_needs_both_neighbours(library):
    bits, neighbours = figures.burst_patterns()
    with pytest.raises(ValueError, match="neighbours"):
        ami.ami_eyes(parameters("typical"), bits, neighbours[:1], TYPICAL_CODES, library)
