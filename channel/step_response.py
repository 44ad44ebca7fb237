# ----------------------------------------------------------------------------
# step_response.py : channel steps from DC, netlist against model
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from channel import build_channel, netlist_ac

ROOT = Path(__file__).resolve().parent.parent
RUN_DIR = ROOT / "build" / "channel_step"

# ============================================================================
# Grid and source
# ============================================================================

# The source is a square wave whose half period (164 ns) is longer than the
# write burst, so each half is a step from the settled level. Model and
# netlist go through the same transform, so the periodic tail of the previous
# half is common to both and drops out of the difference.
STEP        = 10e-12
POINTS      = 2 ** 15
EDGE        = 50e-12
START       = 1e-9
F_DC        = 1.0             # stands for DC in the netlist's .ac
TAIL_START  = 6e-9            # past the edge and two round trips
TIMEOUT_S   = 600             # the grid's .ac takes about 40 s on a quiet core
R_END       = netlist_ac.R_END

DQ_PORTS = build_channel.DQ_PORTS
LINE_PORTS = ["ctl", "dram"]

# name: subcircuit, its ports, driven port, observed port
PATHS = {
    "thru":    ("channel_dq",   DQ_PORTS,   "ctl",    "dram"),
    "fext_n1": ("channel_dq",   DQ_PORTS,   "ctl_n1", "dram"),
    "fext_n2": ("channel_dq",   DQ_PORTS,   "ctl_n2", "dram"),
    "near":    ("channel_dq",   DQ_PORTS,   "ctl",    "ctl"),
    "dqs":     ("channel_line", LINE_PORTS, "ctl",    "dram"),
}


def grid():
    time = np.arange(POINTS) * STEP
    return time, np.fft.rfftfreq(POINTS, STEP)


def source(time):
    """Open-circuit source, 0 to 1 V at START and back to 0 half a period later."""
    half = POINTS * STEP / 2
    return np.clip((time - START) / EDGE, 0, 1) - np.clip((time - START - half) / EDGE, 0, 1)


def step_wave(transfer, time):
    """Port voltage for a transfer on the grid, the source behind R_END at the driven port."""
    transfer = np.asarray(transfer, dtype=complex)
    if transfer.shape != (POINTS // 2 + 1,) or np.shape(time) != (POINTS,):
        raise ValueError("transfer or time is not on the step grid")
    if not np.all(np.isfinite(transfer)):
        raise ValueError("transfer holds a value that is not finite")
    return np.fft.irfft(np.fft.rfft(source(time)) * transfer / 2, POINTS)


def rising_half(time, wave):
    """The first half period, the step from the settled low level."""
    keep = time < POINTS * STEP / 2
    return time[keep], np.asarray(wave)[keep]


# ============================================================================
# Transfers
# ============================================================================

def model_transfers(f):
    """Model transfers 2 V(observed) / V(source), R_END at every port, as netlist_ac gives them."""
    networks = {"channel_dq": build_channel.build_dq(f).y, "channel_line": build_channel.build_line(f).y}
    transfers = {}
    for name, (subckt, ports, driven, observed) in PATHS.items():
        y = networks[subckt]
        n = len(ports)
        nodal = y + np.eye(n) / R_END
        current = np.zeros((f.size, n, 1), complex)
        current[:, ports.index(driven), 0] = 1 / R_END
        volts = np.linalg.solve(nodal, current)[:, :, 0]
        transfers[name] = 2 * volts[:, ports.index(observed)]
    return transfers


def netlist_transfers(netlist, folder):
    """Netlist transfers on the grid from two .ac runs: F_DC, then every grid frequency above 0."""
    _, f = grid()
    names = list(PATHS)
    freq_dc, dc = netlist_ac.run(netlist, Path(folder) / "dc", paths=PATHS, start=F_DC, stop=F_DC, points=1)
    if freq_dc.size != 1 or abs(freq_dc[0] - F_DC) > 1e-6:
        raise netlist_ac.AcError("the DC .ac point is missing")
    freq, swept = netlist_ac.run(netlist, Path(folder) / "grid", paths=PATHS, start=f[1], stop=f[-1],
                                 points=f.size - 1, timeout_s=TIMEOUT_S)
    if freq.size != f.size - 1 or not np.allclose(freq, f[1:], rtol=1e-7, atol=0):
        raise netlist_ac.AcError("the .ac frequencies are not the step grid")
    return {name: np.concatenate([dc[name][:1], swept[name]]) for name in names}


# ============================================================================
# Comparison
# ============================================================================

def compare_steps(time, reference, candidate, tail_start=TAIL_START):
    """Largest difference, over all and from tail_start on, and final difference, each relative
    to the reference's largest magnitude, and both peaks."""
    reference = np.asarray(reference, dtype=float)
    candidate = np.asarray(candidate, dtype=float)
    if reference.shape != candidate.shape or reference.shape != np.shape(time):
        raise ValueError("waveforms differ in length")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(candidate))):
        raise ValueError("waveform is garbled")
    scale = np.max(np.abs(reference))
    if scale == 0:
        raise ValueError("reference is flat")
    tail = np.asarray(time) >= tail_start
    if not np.any(tail):
        raise ValueError("waveform ends before the tail")
    error = candidate - reference
    worst = int(np.argmax(np.abs(error)))
    worst_tail = int(np.argmax(np.where(tail, np.abs(error), -1)))
    return {
        "max_error": error[worst] / scale,
        "max_error_at_ns": time[worst] * 1e9,
        "tail_error": error[worst_tail] / scale,
        "tail_error_at_ns": time[worst_tail] * 1e9,
        "final_error": error[-1] / scale,
        "reference_peak": reference[np.argmax(np.abs(reference))],
        "candidate_peak": candidate[np.argmax(np.abs(candidate))],
    }


def compare(netlist, folder):
    """Step comparison of every path, the model as reference."""
    time, f = grid()
    model = model_transfers(f)
    spice = netlist_transfers(netlist, folder)
    results = {}
    for name in PATHS:
        t, reference = rising_half(time, step_wave(model[name], time))
        _, candidate = rising_half(time, step_wave(spice[name], time))
        results[name] = compare_steps(t, reference, candidate)
    return results


def main():
    parser = argparse.ArgumentParser(description="Compare channel.sp's steps from DC with the model's.")
    parser.add_argument("--netlist", default=build_channel.NETLIST, help="channel netlist")
    parser.add_argument("--folder", default=RUN_DIR, help="run folder")
    args = parser.parse_args()

    try:
        results = compare(args.netlist, args.folder)
    except (netlist_ac.AcError, ValueError) as error:
        print(f"channel step: {error}", file=sys.stderr)
        return 1
    for name, result in results.items():
        print(f"step {name}: error {100 * result['max_error']:+.2f} % at {result['max_error_at_ns']:.2f} ns, "
              f"after {TAIL_START * 1e9:g} ns {100 * result['tail_error']:+.2f} % at {result['tail_error_at_ns']:.1f} ns, "
              f"final {100 * result['final_error']:+.2f} %, peak {result['reference_peak']:.4f} model, "
              f"{result['candidate_peak']:.4f} netlist")
    return 0


if __name__ == "__main__":
    sys.exit(main())
