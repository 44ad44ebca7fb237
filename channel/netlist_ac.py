# ----------------------------------------------------------------------------
# netlist_ac.py : ngspice .ac of channel.sp, its figures and plot
# ----------------------------------------------------------------------------

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from channel import build_channel
from spicebench import ngspice

ROOT = Path(__file__).resolve().parent.parent
RUN_DIR = ROOT / "build" / "channel_ac"

# ============================================================================
# Sweep and paths
# ============================================================================

# 500 points 10 MHz apart put 800 MHz on the grid and keep the phase step
# small enough to unwrap the delay.
F_START   = 10e6
F_STOP    = 5e9
POINTS    = 500
F_SPEC    = build_channel.F_SPEC
R_END     = 50.0
TIMEOUT_S = 120

DQ_PORTS = build_channel.DQ_PORTS
LINE_PORTS = ["ctl", "dram"]

# name: subcircuit, its ports, driven port, observed port
PATHS = {
    "dq":        ("channel_dq_trace",   DQ_PORTS,   "ctl",    "dram"),
    "n1":        ("channel_dq_trace",   DQ_PORTS,   "ctl_n1", "dram"),
    "n2":        ("channel_dq_trace",   DQ_PORTS,   "ctl_n2", "dram"),
    "dqs":       ("channel_line_trace", LINE_PORTS, "ctl",    "dram"),
    "dq_pads":   ("channel_dq",         DQ_PORTS,   "ctl",    "dram"),
    "n1_pads":   ("channel_dq",         DQ_PORTS,   "ctl_n1", "dram"),
    "n2_pads":   ("channel_dq",         DQ_PORTS,   "ctl_n2", "dram"),
    "dqs_pads":  ("channel_line",       LINE_PORTS, "ctl",    "dram"),
}

OUTPUT = "channel_ac.txt"


class AcError(RuntimeError):
    """The .ac run of the channel netlist failed or its output is unusable."""


# ============================================================================
# Deck
# ============================================================================

def observed_node(name, paths=None):
    _, _, _, observed = (paths or PATHS)[name]
    return f"{name}_{observed}"


def deck_text(netlist="channel.sp", start=F_START, stop=F_STOP, points=POINTS, paths=None):
    """Every path in its own instance, 50 ohm at each port, 1 V ac behind the driven port."""
    paths = paths or PATHS
    lines = ["channel netlist between 50 ohm ends", "", f".include {netlist}", ""]
    for name, (subckt, ports, driven, _) in paths.items():
        nodes = [f"{name}_{port}" for port in ports]
        lines.append(f"* {name}")
        lines.append(f"v{name} s_{name} 0 dc 0 ac 1")
        lines.append(f"rs_{name} s_{name} {name}_{driven} {R_END:g}")
        for port in ports:
            if port != driven:
                lines.append(f"r{name}_{port} {name}_{port} 0 {R_END:g}")
        lines.append(f"x{name} {' '.join(nodes)} {subckt}")
        lines.append("")
    vectors = " ".join(f"v({observed_node(name, paths)})" for name in paths)
    lines += [f".ac lin {points} {start:.12g} {stop:.12g}",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              f"wrdata {OUTPUT} {vectors}",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


# ============================================================================
# Run and read
# ============================================================================

def run(netlist, folder, paths=None, start=F_START, stop=F_STOP, points=POINTS, timeout_s=TIMEOUT_S):
    """Run the deck on a copy of the netlist; frequencies and S-parameters of every path."""
    paths = paths or PATHS
    netlist = Path(netlist)
    if not netlist.is_file():
        raise AcError(f"netlist {netlist} is missing")
    if shutil.which("ngspice") is None:
        raise AcError("ngspice is not installed")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(netlist, folder / "channel.sp")
    deck = folder / "channel_ac.sp"
    deck.write_text(deck_text(start=start, stop=stop, points=points, paths=paths))
    output = folder / OUTPUT
    output.unlink(missing_ok=True)

    try:
        ngspice.run(deck, folder, outputs=[OUTPUT], timeout_s=timeout_s)
    except ngspice.SimulationError as error:
        raise AcError(str(error)) from None
    except subprocess.TimeoutExpired:
        raise AcError(f"ngspice ran over {timeout_s} s") from None
    return read_output(output.read_text(), list(paths), paths, min_points=min(points, 2))


def read_output(text, names, paths=None, min_points=2):
    """Parse wrdata text (frequency, then re and im of each node) into S-parameters.

    The source is 1 V behind 50 ohm into a 50 ohm end, so S = 2 V.
    """
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 1 + min_points:
        raise AcError(f"the .ac output has fewer than {min_points} points")

    header = rows[0]
    expected = ["frequency"] + [f"v({observed_node(name, paths)})" for name in names for _ in range(2)]
    if header != expected:
        raise AcError(f"unexpected .ac header {' '.join(header)}")

    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise AcError(f"unparsed .ac line: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(expected):
        raise AcError("the .ac output has ragged lines")
    if not np.all(np.isfinite(data)):
        raise AcError("the .ac output holds a value that is not finite")

    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise AcError("the .ac frequencies do not rise")
    transfers = {name: 2 * (data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k]) for k, name in enumerate(names)}
    return freq, transfers


# ============================================================================
# Measurements
# ============================================================================

def value_at(freq, s, f):
    freq = np.asarray(freq, dtype=float)
    s = np.asarray(s, dtype=complex)
    if freq.shape != s.shape or freq.size < 2:
        raise AcError("frequency and transfer differ in length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(s))):
        raise AcError("the transfer holds a value that is not finite")
    if not (freq[0] <= f <= freq[-1]):
        raise AcError(f"{f:g} Hz is outside the sweep")
    return np.interp(f, freq, s.real) + 1j * np.interp(f, freq, s.imag)


def loss_db(freq, s, f=F_SPEC):
    """Insertion loss in dB, positive for a lossy path."""
    value = value_at(freq, s, f)
    if not np.isfinite(value) or value == 0:
        raise AcError("transmission is zero or not finite")
    return -20 * np.log10(abs(value))


def worst_fext_db(freq, transfers, f=F_SPEC):
    """Largest far-end crosstalk in dB over the given aggressor transfers."""
    if not transfers:
        raise AcError("no aggressor given")
    return max(-loss_db(freq, s, f) for s in transfers)


def phase_delay_ps(freq, s, f=F_SPEC):
    """Phase delay in ps, the phase unwrapped from the first point of the sweep."""
    value_at(freq, s, f)
    phase = np.unwrap(np.angle(np.asarray(s, dtype=complex)))
    return -np.interp(f, freq, phase) / (2 * np.pi * f) * 1e12


def figures(freq, transfers, f=F_SPEC):
    """Figures at f: trace and padded loss, FEXT from each neighbour and the worst, delay."""
    return {
        "loss_db":               loss_db(freq, transfers["dq"], f),
        "fext_n1_db":            -loss_db(freq, transfers["n1"], f),
        "fext_n2_db":            -loss_db(freq, transfers["n2"], f),
        "fext_db":               worst_fext_db(freq, [transfers["n1"], transfers["n2"]], f),
        "dqs_loss_db":           loss_db(freq, transfers["dqs"], f),
        "delay_ps":              phase_delay_ps(freq, transfers["dq"], f),
        "loss_with_pads_db":     loss_db(freq, transfers["dq_pads"], f),
        "fext_with_pads_db":     worst_fext_db(freq, [transfers["n1_pads"], transfers["n2_pads"]], f),
        "dqs_loss_with_pads_db": loss_db(freq, transfers["dqs_pads"], f),
        "delay_with_pads_ps":    phase_delay_ps(freq, transfers["dq_pads"], f),
    }


# ============================================================================
# Plot
# ============================================================================

def plot(freq, transfers, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    model_trace = build_channel.build_dq(freq, pads=False).s
    model_pads = build_channel.build_dq(freq).s

    def db(s):
        return 20 * np.log10(np.abs(s))

    dram, ctl, ctl_n1 = build_channel.DRAM, build_channel.CTL, build_channel.CTL_N1
    fig, ax = plt.subplots(figsize=(7.5, 4.5), dpi=100)
    ax.plot(freq / 1e9, db(transfers["dq"]), color="C0", label="S21, trace")
    ax.plot(freq / 1e9, db(transfers["dq_pads"]), color="C1", label="S21, with 200 fF pads")
    ax.plot(freq / 1e9, db(transfers["n1"]), color="C2", label="FEXT n1 to DQ, trace")
    ax.plot(freq / 1e9, db(transfers["n1_pads"]), color="C3", label="FEXT n1 to DQ, with pads")
    ax.plot(freq / 1e9, db(model_trace[:, dram, ctl]), color="k", linestyle=":", linewidth=0.9,
            label="scikit-rf model, trace")
    ax.plot(freq / 1e9, db(model_trace[:, dram, ctl_n1]), color="k", linestyle=":", linewidth=0.9)
    ax.plot(freq / 1e9, db(model_pads[:, dram, ctl]), color="grey", linestyle=":", linewidth=0.9,
            label="scikit-rf model, with pads")
    ax.plot(freq / 1e9, db(model_pads[:, dram, ctl_n1]), color="grey", linestyle=":", linewidth=0.9)
    ax.axvline(F_SPEC / 1e9, color="grey", linewidth=0.8)
    ax.annotate("800 MHz", (F_SPEC / 1e9 + 0.05, -58), fontsize=8)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("magnitude (dB)")
    ax.set_xlim(0, F_STOP / 1e9)
    ax.set_ylim(-60, 0)
    ax.grid(True, linewidth=0.4)
    ax.legend(fontsize=8, loc="lower right")
    ax.set_title("channel.sp, ngspice .ac between 50 ohm ends")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description="Run ngspice .ac on channel.sp and print its figures.")
    parser.add_argument("--netlist", default=build_channel.NETLIST, help="channel netlist")
    parser.add_argument("--folder", default=RUN_DIR, help="run folder")
    parser.add_argument("--plot", help="also draw S21 and FEXT to this PNG")
    args = parser.parse_args()

    try:
        freq, transfers = run(args.netlist, args.folder)
    except AcError as error:
        print(f"channel .ac: {error}", file=sys.stderr)
        return 1
    for name, value in figures(freq, transfers).items():
        print(f"netlist {name} = {value:.3f}")
    if args.plot:
        plot(freq, transfers, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
