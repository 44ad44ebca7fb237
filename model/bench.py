# ----------------------------------------------------------------------------
# bench.py : block runs, lane model and training, shared by two benches
# ----------------------------------------------------------------------------

import json
import math
import resource
import subprocess
import sys
from pathlib import Path

from model import figures, parameters
from model.decks import BenchError
from model.lane import LaneModel

ROOT = Path(__file__).resolve().parent.parent
LOGIC_TRAIN = ROOT / "tests/rtl/logic_train.py"
CLK_NS = 10.0


# ============================================================================
# Training and wake on the model
# ============================================================================

def cpu_now():
    """CPU seconds of this process and of its children that have finished."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def train(corner, parameters_path, zq_only=False):
    """Run the logic's training and one wake on the model; returns its report.

    With zq_only, the logic runs its ZQ calibration alone and the report holds
    the pull-down and ODT codes.
    """
    if not LOGIC_TRAIN.is_file():
        raise BenchError(f"{LOGIC_TRAIN.relative_to(ROOT)} is missing, so the logic cannot train")
    out = corner.folder / "logic_train.json"
    command = [sys.executable, "-m", "tests.rtl.logic_train", str(parameters_path), str(out),
               str(corner.folder / "logic_train")]
    if zq_only:
        command.append("--zq-only")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (corner.folder / "logic_train.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"logic training on the model failed (log {corner.folder / 'logic_train.log'})")
    try:
        report = json.loads(out.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"logic training wrote no readable report: {error}") from None
    keys = ("codes",) if zq_only else ("codes", "wake_ns", "wake_worst_ns", "startup_cycles")
    for key in keys:
        if key not in report:
            raise BenchError(f"logic training report has no {key!r}")
    if not zq_only:
        for key in ("pins_even", "pins_odd", "slicer_even", "slicer_odd"):
            if key not in report["codes"]:
                raise BenchError(f"logic training report has no trim {key!r}")
    return report


def idle_byte(trained):
    """The one byte that the logic sent on pin 0 outside its bursts in a training run."""
    seen = trained.get("write_idle")
    if not isinstance(seen, list) or len(seen) != 1:
        raise BenchError(f"the logic's training run saw {seen!r} on pin 0 between bursts, "
                         f"not one byte")
    value = seen[0]
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 255:
        raise BenchError(f"the byte between bursts, {value!r}, is not a byte")
    return value


# ============================================================================
# Model run
# ============================================================================

def run(corner):
    """Block runs, the lane model and the logic's training on it; returns the figures,
    the model's parameters and the trained codes."""
    start = cpu_now()
    values, check_run = parameters.measure(corner)
    block_runs = cpu_now() - start
    path = corner.folder / "parameters.json"
    path.write_text(json.dumps(values, indent=1) + "\n")
    (corner.folder / "check.json").write_text(json.dumps(check_run) + "\n")
    lane = LaneModel(values)
    report = {}

    # block figures
    pd_code, odt_code = lane.zq_search()
    report.update(pd_code=pd_code, odt_code=odt_code,
                  vref_code32_mv=1e3 * values["vref_v"][32],
                  preamp_gain=values["preamp"]["small_signal_gain"],
                  preamp_bandwidth_ghz=values["preamp"]["bandwidth_ghz"],
                  noise_mv_rms=values["preamp"]["noise_out_mv_rms"],
                  noise_input_uv_rms=values["preamp"]["noise_in_uv_rms"],
                  jitter_ps_rms=values["design"]["random_jitter_ps_rms"],
                  slicer_code0_mv=values["slicer"]["threshold_mv"][15],
                  startup_ns=lane.startup_ns(),
                  bias_start_ns=values["startup"]["bias_ns"],
                  receiver_start_ns=values["startup"]["receiver_ns"],
                  vref_settle_ns=values["startup"]["vref_ns"],
                  strobe_range_ps=values["strobe"]["even_ps"][63] - values["strobe"]["even_ps"][0],
                  strobe_superposition_ps=values["strobe"]["superposition_error_ps"])

    # the model against its own check run
    check = figures.check_errors(lane, check_run)
    report.update(check_pad_error_mv=check["pad_mv"], check_slicer_error_mv=check["slicer_mv"])

    # statistical eye and BER estimate
    eye = figures.statistical_eye(lane)
    report.update(eye_height_mv=eye.height_mv, eye_width_ui=eye.width_ui,
                  ber_centre_log10=math.log10(eye.ber_centre), ber_target=eye.target)

    # strobe window, drift and margin
    window = figures.strobe_window(lane)
    s0 = lane.sampling_delay_ps(0) - figures.data_crossing_ps(lane)
    report.update(s0_ps=s0, window_first_code=window.first, window_last_code=window.last,
                  window_centre_code=window.centre, window_slip=window.slip,
                  gate_first_code=min(lane.gate_window()), gate_last_code=max(lane.gate_window()))

    training = cpu_now()
    trained = train(corner, path)
    training = cpu_now() - training
    codes = trained["codes"]
    centre, vref = int(codes["strobe"]), int(codes["vref"][0])
    print(f"trained codes: {json.dumps(codes)}")

    # the serialiser's input between bursts, as the lane's decks hold it
    report["write_idle_byte"] = idle_byte(trained)

    # the RTL waits its start-up count, set from the model's start-up, then checks
    startup = max(lane.startup_ns(), CLK_NS * float(trained["startup_cycles"]))
    report.update(wake_ns=startup + float(trained["wake_worst_ns"]),
                  wake_clean_ns=startup + float(trained["wake_ns"]),
                  rtl_startup_ns=CLK_NS * float(trained["startup_cycles"]),
                  trained_pd=codes["pd"], trained_odt=codes["odt"],
                  trained_strobe=centre, trained_gate=codes["gate"],
                  trained_slip_pin0=codes["slip"][0],
                  trained_vref_pin0=codes["vref"][0],
                  trained_trim_even_pin0=codes["trim_even"][0],
                  trained_trim_odd_pin0=codes["trim_odd"][0],
                  trained_truncated=codes["truncated"])
    (corner.folder / "codes.json").write_text(json.dumps(codes, indent=1) + "\n")
    drift = figures.drift_ps(lane, centre)
    early, late = figures.margins_ps(lane, centre, vref_code=vref)
    span = abs(values["strobe"]["drift"]["temp"] - corner.temp)
    report.update(drift_ps=drift, drift_temp_c=values["strobe"]["drift"]["temp"],
                  margin_early_ps=early, margin_late_ps=late,
                  margin_after_drift_ps=figures.margin_after_drift_ps(early, late, drift),
                  recentre_interval_us=figures.recentre_interval_us(early, late, drift, span),
                  temperature_slew_c_per_ms=figures.TEMPERATURE_SLEW_C_PER_MS)
    # every pin at its own trained codes and slip, noise-free waveforms, each
    # slicer at the code that it makes of the logic's pins
    lane_codes = {key: codes[key] for key in ("pd", "odt", "vref", "strobe", "gate")}
    lane_codes.update(trim_even=codes["slicer_even"], trim_odd=codes["slicer_odd"])
    margins = figures.pin_margins_ui(lane, lane_codes, codes["slip"])
    worst = min(range(len(margins)), key=lambda pin: min(margins[pin]))
    report.update(margin_each_side_ui=min(min(pair) for pair in margins),
                  margin_worst_pin=worst,
                  margin_worst_side="early" if margins[worst][0] <= margins[worst][1] else "late",
                  margin_noise_mv_rms=0.0, margin_jitter_ps_rms=0.0)
    report.update(cpu_block_runs_s=block_runs, cpu_training_s=training,
                  cpu_model_s=cpu_now() - start - block_runs - training)

    return report, values, codes


