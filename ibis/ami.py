# ----------------------------------------------------------------------------
# ami.py : receiver AMI library, its checks and its eye
# ----------------------------------------------------------------------------

import json
import math
import re
import shutil
import subprocess
import sys
from ctypes import c_double
from pathlib import Path

import numpy as np
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.model import AMIModel, AMIModelInitializer
from pyibisami.ami.parser import parse_ami_file_contents
from scipy.signal import fftconvolve

from spicebench import measure, prbs
from model import figures
from model.compare import error_pct
from model.lane import LaneModel

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "ibis" / "abbot_pod_rx.cpp"
IBIS_FOLDER = ROOT / "ibis"
AMI_FILE = IBIS_FOLDER / "abbot_pod_rx.ami"
PARAMETERS = ROOT / "model" / "parameters"
LIBRARY = "abbot_pod_rx_x86_64.so"
ROOT_NAME = "abbot_pod_rx"
CORNER_PARAMETER = "Preamp_Corner"
VREF_PARAMETER = "Vref"
OFFSET_PARAMETER = "Vref_Offset"
OFFSET_RANGE_V = (-0.2, 0.2)
COMPILE = ("-O2", "-fPIC", "-shared", "-std=c++17", "-Wall")

PATTERN_BITS = 127                      # PRBS7 period of AMI_Init's level estimate
AGGRESSOR_SHIFT = 42                    # bits between the lines' patterns there

SIM_CORNERS = {"typical": "typ", "slow": "min", "fast": "max"}

CHECK_SAMPLE_S = 5e-12
CHECK_BIT_S = 625e-12
CHECK_ROWS = 400
CHECK_AGGRESSOR = -0.25                 # known crosstalk column, relative to the main one
CHECK_LEVELS_V = (-0.8, -0.12, -0.01, 0.0, 0.02, 0.15, 0.9)
CHECK_TOLERANCE = 1e-6                  # relative, against the closed form


# ============================================================================
# Preamp of one corner, as the model uses it
# ============================================================================

def preamp_corner(parameters):
    """Preamp transfer, small-signal gain at zero input and the pole of each of its two poles."""
    preamp = parameters["preamp"]
    curve_in = np.array(preamp["input_mv"], dtype=float)
    curve_out = np.array(preamp["output_mv"], dtype=float)
    if curve_in.size < 2 or curve_in.size != curve_out.size or np.any(np.diff(curve_in) <= 0):
        raise ValueError("the preamp's transfer needs rising inputs and one output each")

    # slope of the segment holding zero, as np.interp reads the table
    step = 1e-6
    gain = float((np.interp(step, curve_in, curve_out) - np.interp(-step, curve_in, curve_out))
                 / (2 * step))

    # two equal poles that together give the measured -3 dB bandwidth, as waveform.preamp places them
    pole_ghz = float(preamp["bandwidth_ghz"]) / math.sqrt(math.sqrt(2.0) - 1.0)
    return {"input_mv": curve_in, "output_mv": curve_out, "gain": gain, "pole_ghz": pole_ghz}


def pole_alpha(pole_ghz, sample_s):
    return 1.0 - math.exp(-sample_s * 2 * math.pi * pole_ghz * 1e9)


def two_pole_impulse(gain, alpha, rows, sample_s):
    """Closed form of the gain and both poles on a unit-area impulse at sample 0 (1/s)."""
    n = np.arange(rows)
    return gain * alpha ** 2 * (n + 1) * (1 - alpha) ** n / sample_s


# ============================================================================
# AMI_Init's signal level, as the library computes it
# ============================================================================

def pad_eye_height(impulses, sample_s, bit_s):
    """Pad eye height (V) of a PRBS7 stimulus of one unit peak-to-peak through impulses (1/s).

    The own line is column 0 and each aggressor carries the sequence shifted
    by AGGRESSOR_SHIFT bits a column. The best sampling phase is taken, and the
    sign of the own line's main cursor sets the polarity.
    """
    impulses = np.atleast_2d(np.asarray(impulses, dtype=float))
    samples_per_bit = max(1, int(round(bit_s / sample_s)))
    pulses = np.array([np.convolve(column, np.ones(samples_per_bit)) * sample_s
                       for column in impulses])
    bits = prbs.prbs7(PATTERN_BITS).astype(float)
    best = -math.inf
    for phase in range(samples_per_bit):
        cursors = pulses[:, phase::samples_per_bit]
        main = int(np.argmax(abs(cursors[0])))
        if cursors[0, main] == 0.0:
            continue
        sign = math.copysign(1.0, cursors[0, main])
        level = np.zeros(PATTERN_BITS)
        for column, values in enumerate(cursors):
            shifted = np.roll(bits, -column * AGGRESSOR_SHIFT) - 0.5
            for cursor, value in enumerate(values):
                if value != 0.0:
                    level += sign * value * np.roll(shifted, cursor)
        sent = np.roll(bits, main) > 0.5
        best = max(best, float(level[sent].min() - level[~sent].max()))
    return best if math.isfinite(best) else 0.0


def eye_gain(values, pad_eye, offset=0.0):
    """Preamp gain between the pad eye's inner levels either side of the reference."""
    half = 0.5 * pad_eye
    if not half > 1e-6:
        return values["gain"]
    curve_in, curve_out = values["input_mv"], values["output_mv"]
    return 1e-3 * float(np.interp(1e3 * (half - offset), curve_in, curve_out)
                        - np.interp(1e3 * (-half - offset), curve_in, curve_out)) / pad_eye


# ============================================================================
# Build
# ============================================================================

def build(folder=IBIS_FOLDER, source=SOURCE):
    """Compile the receiver library into folder with g++; raises when it can't.

    The default folder is that of the .ibs file, which names the library
    without a path.
    """
    compiler = shutil.which("g++")
    if compiler is None:
        raise RuntimeError("g++ is not on the PATH, so the AMI library can't be built")
    source = Path(source)
    if not source.is_file():
        raise RuntimeError(f"the AMI source {source} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / LIBRARY
    library.unlink(missing_ok=True)
    result = subprocess.run([compiler, *COMPILE, "-o", str(library), str(source)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not library.is_file():
        raise RuntimeError(f"g++ failed on {source.name}:\n{result.stderr.strip()}")
    return library


# ============================================================================
# Loading through pyibis-ami
# ============================================================================

def configurator_for(ami_text, corner):
    if corner not in SIM_CORNERS:
        raise ValueError(f"the AMI model has no corner '{corner}'")
    configurator = AMIParamConfigurator(ami_text)
    problems = configurator.ami_parsing_errors
    if problems:
        raise ValueError("the .ami file parses with problems: " + "; ".join(problems))
    configurator.sim_corner = SIM_CORNERS[corner]
    return configurator


def parameters_for(ami_text, corner, vref_offset=0.0):
    """AMI_Init's parameters and the reserved ones at one of the model's corners."""
    configurator = configurator_for(ami_text, corner)
    if vref_offset:
        configurator.set_param_val(["Model_Specific", OFFSET_PARAMETER], float(vref_offset))
    return configurator.input_ami_params, configurator.info_ami_params


def corner_vref(ami_text, corner):
    """The Vref (V) that the .ami file gives at a corner."""
    value = configurator_for(ami_text, corner).input_ami_params.get(VREF_PARAMETER)
    if value is None:
        raise ValueError(f"the .ami file has no {VREF_PARAMETER}")
    return float(value)


def initialise(library_file, ami_text, corner, impulses, sample_s, bit_s, vref_offset=0.0):
    """Load the library and run AMI_Init on the columns of impulses (1/s).

    Returns the model, for AMI_GetWave, and the columns it returned.
    """
    impulses = np.atleast_2d(np.asarray(impulses, dtype=float))
    columns, rows = impulses.shape
    ami_parameters, info = parameters_for(ami_text, corner, vref_offset)
    matrix = (c_double * impulses.size)(*impulses.ravel())
    initialiser = AMIModelInitializer(ami_parameters, info_params=info, channel_response=matrix,
                                      row_size=rows, num_aggressors=columns - 1,
                                      sample_interval=c_double(sample_s),
                                      bit_time=c_double(bit_s))
    model = AMIModel(str(library_file))
    model.initialize(initialiser)

    # AMIModel drops AMI_Init's return value, so its message carries the failure
    message = (model.msg or b"").decode(errors="replace")
    if not message.startswith(f"{ROOT_NAME} ") or "error" in message:
        raise RuntimeError(f"AMI_Init failed: {message or 'no message'}")
    returned = np.array(model.initOut).reshape(columns, rows)
    if not np.all(np.isfinite(returned)):
        raise RuntimeError("AMI_Init returned values that are not finite")
    return model, returned


def load_errors(ami_file, library_file, parameter_folder=PARAMETERS):
    """What is wrong with the .ami file and the built library; empty when both are right.

    The .ami must parse in pyibis-ami with its reserved parameters, the
    corner selection and the reference. At each corner the library's AMI_Init
    must return the closed form of the corner's preamp (the gain across the
    pad eye of pad_eye_height and two poles, from the committed parameter
    file) on a unit impulse and a known crosstalk column, and AMI_GetWave must
    return the preamp's DC transfer of the pad less Vref on flat inputs.
    """
    errors = []

    # .ami file
    ami_file, library_file = Path(ami_file), Path(library_file)
    if not ami_file.is_file():
        return [f"the .ami file {ami_file} is missing"]
    text = ami_file.read_text(errors="replace")
    try:
        parse_errors, _, root_name, _, reserved, specific = parse_ami_file_contents(text)
    except Exception as error:                          # any parser failure is a load error
        return [f"the .ami file does not parse: {error}"]
    errors += [f".ami: {message}" for message in parse_errors]
    if root_name != ROOT_NAME:
        errors.append(f".ami: root is '{root_name}', not '{ROOT_NAME}'")
    for name in ("Init_Returns_Impulse", "GetWave_Exists"):
        if name not in reserved or reserved[name].pvalue is not True:
            errors.append(f".ami: {name} is not declared True")
    corner_parameter = specific.get(CORNER_PARAMETER)
    expected_corners = {sim: name for name, sim in SIM_CORNERS.items()}
    if corner_parameter is None or getattr(corner_parameter, "pcorners", None) != expected_corners:
        errors.append(f".ami: {CORNER_PARAMETER} does not select {expected_corners}")
    vref = specific.get(VREF_PARAMETER)
    if (vref is None or vref.ptype != "Float" or vref.pformat != "Corner"
            or not all(0.0 < float(value) < 2.0 for value in vref.pcorners.values())):
        errors.append(f".ami: {VREF_PARAMETER} is not a Float in volts at each corner")
    offset = specific.get(OFFSET_PARAMETER)
    if offset is None or offset.ptype != "Float" or offset.pformat != "Range" or offset.pvalue != 0.0:
        errors.append(f".ami: {OFFSET_PARAMETER} is not a Float range starting at 0")
    if errors:
        return errors

    # library
    if not library_file.is_file():
        return [f"the library {library_file} is missing"]
    impulse = np.zeros((2, CHECK_ROWS))
    impulse[0, 0] = 1.0 / CHECK_SAMPLE_S
    impulse[1, 0] = CHECK_AGGRESSOR / CHECK_SAMPLE_S
    for corner in SIM_CORNERS:
        try:
            values = preamp_corner(json.loads((Path(parameter_folder) / f"{corner}.json").read_text()))
            model, returned = initialise(library_file, text, corner, impulse, CHECK_SAMPLE_S,
                                         CHECK_BIT_S)
        except (OSError, RuntimeError, ValueError, AttributeError) as error:
            errors.append(f"{corner}: {error}")
            continue

        # AMI_Init on the known impulse
        alpha = pole_alpha(values["pole_ghz"], CHECK_SAMPLE_S)
        gain = eye_gain(values, pad_eye_height(impulse, CHECK_SAMPLE_S, CHECK_BIT_S))
        expected = two_pole_impulse(gain, alpha, CHECK_ROWS, CHECK_SAMPLE_S)
        scale = np.max(abs(expected))
        for column, share in enumerate((1.0, CHECK_AGGRESSOR)):
            worst = np.max(abs(returned[column] - share * expected)) / scale
            if not worst < CHECK_TOLERANCE:
                errors.append(f"{corner}: AMI_Init column {column} is off its closed form by "
                              f"{worst:.3g} of its peak")

        # AMI_GetWave on flat pad levels, each run long enough to settle the poles
        settle = int(round(20 / alpha))
        vref = corner_vref(text, corner)
        wave = vref + np.repeat(np.array(CHECK_LEVELS_V, dtype=float), settle)
        try:
            out, _, _ = model.getWave(wave)
        except OSError as error:
            errors.append(f"{corner}: AMI_GetWave failed: {error}")
            continue
        if out.size != wave.size:
            errors.append(f"{corner}: AMI_GetWave returned {out.size} samples for {wave.size}")
            continue
        settled = out[settle - 1::settle]
        wanted = 1e-3 * np.interp(1e3 * np.array(CHECK_LEVELS_V), values["input_mv"],
                                  values["output_mv"])
        worst = np.max(abs(settled - wanted))
        if not worst < 1e-6:
            errors.append(f"{corner}: AMI_GetWave is off the DC transfer by {1e3 * worst:.3g} mV")
    return errors


# ============================================================================
# Channel impulse responses from the model
# ============================================================================

def channel_impulses(lane, odt_code):
    """Pad impulse responses (V/s) of the own line and both neighbours at an ODT code.

    The drive is the DRAM's pull-down, one while a zero bit is sent. Each
    column is the derivative of the step that the model's single-zero pulse
    sums to, so the drive convolved with it gives back that pulse.
    """
    samples_per_ui = lane.ui_ps / lane.sample_ps
    if abs(samples_per_ui - round(samples_per_ui)) > 1e-9:
        raise ValueError("the model's sample time does not divide the UI")
    samples_per_ui = int(round(samples_per_ui))
    own, crosstalk = figures.pad_pulses(lane)
    scale = lane._swing_scale(odt_code)
    columns = []
    for pulse in [own] + list(crosstalk):
        step = np.zeros(pulse.size)
        for shift in range(0, pulse.size, samples_per_ui):
            step[shift:] += pulse[:pulse.size - shift]
        columns.append(1e-3 * scale * np.diff(step, prepend=0.0) / (1e-12 * lane.sample_ps))
    return np.array(columns)


def superposed_pad(lane, impulses, patterns, grid_ps):
    """Pad (V) from superposing the impulse columns' responses to the three lines' drives.

    This is the linear channel that a statistical simulation sees. It leaves
    out the dependence of the DRAM's pull-down current on the line voltage.
    """
    sample_s = 1e-12 * lane.sample_ps
    wave = np.full(grid_ps.size, 1e-3 * lane.high_mv)
    for column, pattern in zip(impulses, patterns):
        wave += fftconvolve(drive(lane, pattern, grid_ps), column * sample_s)[:grid_ps.size]
    return wave


def drive(lane, pattern, grid_ps):
    """The DRAM's pull-down drive (1 while a zero bit is sent) on the grid, without edges."""
    pattern = np.asarray(pattern, dtype=float)
    index = np.floor(grid_ps / lane.ui_ps + 1e-9).astype(int)
    inside = (index >= 0) & (index < pattern.size)
    level = np.zeros(grid_ps.size)
    level[inside] = 1.0 - pattern[index[inside]]
    return level


def model_pad(lane, bits, neighbours, odt_code, grid_ps):
    """Pad (V) as the lane model forms it for its eye: the DRAM driver solved against the line.

    The same sums as LaneModel.slicer_wave, before its preamp.
    """
    pad = lane._response(lane._current(bits, grid_ps, "dq"), "dq_pad")
    for side, pattern in zip(("n1", "n2"), neighbours):
        pad = pad + lane._response(lane._current(pattern, grid_ps, "dq"), f"{side}_pad")
    return 1e-3 * (lane.high_mv + lane._swing_scale(odt_code) * pad)


# ============================================================================
# Eyes through the library
# ============================================================================

def replay_grid(lane, bits):
    """The model's replay grid (ps), from the DRAM's launch of bit 0."""
    start_ps, stop_ps = -12.0 * lane.ui_ps, (len(bits) + 12) * lane.ui_ps
    return start_ps + lane.sample_ps * np.arange(int(round((stop_ps - start_ps) / lane.sample_ps)))


def slicer_eye(grid_ps, slicer_v, bits, ui_ps):
    """Eye height (mV) and width (UI) of a slicer input, as model.compare.model_eye measures."""
    time = 1e-12 * grid_ps
    ui = 1e-12 * ui_ps
    t_first = measure.find_t_first(time, slicer_v, bits, ui, 0.0, (0.0, 3e-9))
    eye = measure.eye(time, slicer_v, ui, t_first, bits)
    return eye.height_mv, eye.width_ui


def getwave(model, pad_v):
    slicer, _, _ = model.getWave(np.asarray(pad_v, dtype=float))
    if slicer.size != len(pad_v) or not np.all(np.isfinite(slicer)):
        raise RuntimeError("AMI_GetWave returned a short or broken wave")
    return slicer


def init_slicer(lane, returned, patterns, grid_ps):
    """Slicer input (V) of the impulses that AMI_Init returned, on stimuli of plus and minus half.

    This is the view of a statistical simulation, centred on the eye's middle
    and without the preamp's DC offset.
    """
    sample_s = 1e-12 * lane.sample_ps
    wave = np.zeros(grid_ps.size)
    for column, pattern in zip(returned, patterns):
        stimulus = drive(lane, pattern, grid_ps) - 0.5
        wave += fftconvolve(stimulus, column * sample_s)[:grid_ps.size]
    return wave


INIT_MESSAGE = re.compile(r"pad eye (\S+) V, preamp gain (\S+) across it")


def init_level(model):
    """Pad eye (V) and gain that AMI_Init reported in its message."""
    message = (model.msg or b"").decode(errors="replace")
    match = INIT_MESSAGE.search(message)
    if match is None:
        raise RuntimeError(f"AMI_Init's message gives no pad eye and gain: {message!r}")
    return float(match[1]), float(match[2])


def ami_eyes(values, bits, neighbours, codes, library_file, ami_file=AMI_FILE):
    """Eyes (mV, UI) at the slicer input through AMI_GetWave and through AMI_Init.

    The model's pad impulse responses at the ODT code go to AMI_Init, with
    Vref_Offset moving the file's Vref to the pin 0 code. AMI_GetWave takes
    the pad that the model's own eye uses, so its eye differs from the model's
    only by the library. The AMI_Init eye superposes the impulses it returned
    on stimuli of plus and minus half on the three lines, as a statistical
    simulation does.
    """
    lane = LaneModel(values)
    corner = values["corner"]["name"]
    vref = codes["vref"]
    vref = int(vref[0]) if isinstance(vref, (list, tuple)) else int(vref)
    bits = np.asarray(bits, dtype=np.uint8)
    neighbours = [np.asarray(pattern, dtype=np.uint8) for pattern in neighbours]
    if len(neighbours) != 2:
        raise ValueError("the AMI eye needs both neighbours' patterns")

    # AMI_Init on the model's impulses, at the pin's reference
    text = Path(ami_file).read_text()
    offset = 1e-3 * lane.vref_mv[vref] - corner_vref(text, corner)
    impulses = channel_impulses(lane, int(codes["odt"]))
    sample_s = 1e-12 * lane.sample_ps
    model, returned = initialise(library_file, text, corner, impulses, sample_s,
                                 1e-12 * lane.ui_ps, vref_offset=offset)

    # AMI_GetWave on the model's pad
    grid = replay_grid(lane, bits)
    slicer = getwave(model, model_pad(lane, bits, neighbours, int(codes["odt"]), grid))
    height, width = slicer_eye(grid, slicer, bits, lane.ui_ps)

    # AMI_Init's impulses on the same bits
    linear = init_slicer(lane, returned, [bits] + neighbours, grid)
    init_height, init_width = slicer_eye(grid, linear, bits, lane.ui_ps)
    pad_eye, gain = init_level(model)
    return {"ami_eye_height_mv": height, "ami_eye_width_ui": width,
            "ami_init_eye_height_mv": init_height, "ami_init_eye_width_ui": init_width,
            "ami_init_pad_eye_mv": 1e3 * pad_eye, "ami_init_gain": gain}


def comparison(values, bits, neighbours, codes, transistor_height_mv, transistor_width_ui,
               library_file, ami_file=AMI_FILE):
    """AMI eyes on the transistor burst's pattern and their errors against the transistor eye."""
    result = ami_eyes(values, bits, neighbours, codes, library_file, ami_file)
    for path in ("ami", "ami_init"):
        result[f"{path}_height_error_pct"] = error_pct(result[f"{path}_eye_height_mv"],
                                                       transistor_height_mv)
        result[f"{path}_width_error_pct"] = error_pct(result[f"{path}_eye_width_ui"],
                                                      transistor_width_ui)
    return result


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else IBIS_FOLDER
    library = build(folder)
    problems = load_errors(AMI_FILE, library)
    for problem in problems:
        print(problem, file=sys.stderr)
    print(f"built {library}; load errors = {len(problems)}")
    sys.exit(1 if problems else 0)
