#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# build_channel.py : coupled-line channel model and its SPICE netlist
# ----------------------------------------------------------------------------

import argparse
import os
from functools import lru_cache

import numpy as np
import skrf
from scipy.optimize import brentq, fsolve

HERE = os.path.dirname(os.path.abspath(__file__))
NETLIST = os.path.join(HERE, "channel.sp")
TOUCHSTONE = os.path.join(os.path.dirname(HERE), "build", "channel_dq.s6p")

# ============================================================================
# Line and material
# ============================================================================

# One uniform 100 mm route stands for a 20 mm package trace and an 80 mm board
# microstrip, a controller placed a few centimetres from its DRAM. The time of
# flight is 604 ps, and the skin inductance of this lossy route brings the
# delay at 800 MHz to about 775 ps.
LENGTH_M      = 0.100
Z0_OHM        = 50.0
EPS_EFF       = 3.6           # effective permittivity at F_REF
TAN_DELTA     = 0.02          # at F_REF
F_REF         = 1.0e9
R_DC_OHM_M    = 20.0          # thin package copper
PAD_F         = 200e-15       # pad and ESD at each DRAM port
CTL_PAD_F     = 148e-15       # controller pad less its pad_esd cell (52 fF at 0.84 V), which the decks hold
K_INDUCTIVE   = 0.12          # Lm / Ls of adjacent microstrips

F_SPEC        = 800e6
LOSS_SPEC_DB  = 6.0
FEXT_SPEC_DB  = -26.0

C_LIGHT       = 299792458.0

# Djordjevic-Sarkar band edges keep the dielectric causal.
DS_OMEGA_LOW  = 2 * np.pi * 1e3
DS_OMEGA_HIGH = 2 * np.pi * 1e12

# ============================================================================
# Modes
# ============================================================================

# Adjacent-only coupling with equal diagonal terms gives tridiagonal Toeplitz
# L, C, R and G matrices, so all of them share these frequency-independent
# eigenvectors and the three lines split exactly into three modes.
MODES = np.array([[0.5,            1 / np.sqrt(2),  0.5],
                  [1 / np.sqrt(2), 0.0,            -1 / np.sqrt(2)],
                  [0.5,           -1 / np.sqrt(2),  0.5]])
MODE_SCALE = np.array([np.sqrt(2), 0.0, -np.sqrt(2)])

# subcircuit port order of channel_dq
DQ_PORTS = ["ctl", "dram", "ctl_n1", "dram_n1", "ctl_n2", "dram_n2"]
CTL, DRAM, CTL_N1, DRAM_N1, CTL_N2, DRAM_N2 = range(6)


def permittivity(f):
    """Djordjevic-Sarkar relative permittivity, scaled to EPS_EFF and TAN_DELTA at F_REF."""
    def shape(omega):
        return np.log((DS_OMEGA_HIGH + 1j * omega) / (DS_OMEGA_LOW + 1j * omega)) / np.log(DS_OMEGA_HIGH / DS_OMEGA_LOW)

    shape_ref = shape(2 * np.pi * F_REF)
    delta = EPS_EFF * TAN_DELTA / -shape_ref.imag
    eps_inf = EPS_EFF - delta * shape_ref.real
    return eps_inf + delta * shape(2 * np.pi * np.asarray(f, dtype=float))


def eps_infinite():
    return permittivity(1e18).real


# ============================================================================
# Per-unit-length parameters
# ============================================================================

def self_lc():
    """Self inductance and capacitance per metre of a 50 ohm line at F_REF."""
    velocity = C_LIGHT / np.sqrt(EPS_EFF)
    return Z0_OHM / velocity, 1 / (Z0_OHM * velocity)


def mode_rlgc(f, skin, k_capacitive, mode):
    """R, L, G, C per metre of one mode (mode None: an isolated line)."""
    f = np.asarray(f, dtype=float)
    omega = 2 * np.pi * f
    l_self, c_self = self_lc()
    scale = 0.0 if mode is None else MODE_SCALE[mode]
    l_ext = l_self * (1 + scale * K_INDUCTIVE)
    c_ref = c_self * (1 - scale * k_capacitive)

    # skin impedance K sqrt(j omega) has equal real part and internal reactance
    r = R_DC_OHM_M + skin * np.sqrt(omega / 2)
    l_int = np.divide(skin * np.sqrt(omega / 2), omega, out=np.zeros_like(omega), where=omega > 0)

    eps = permittivity(f) / EPS_EFF
    return r, l_ext + l_int, -omega * c_ref * eps.imag, c_ref * eps.real


def mode_line(frequency, skin, k_capacitive, mode):
    """One modal line as a scikit-rf network of LENGTH_M."""
    f = frequency.f
    r, l, g, c = mode_rlgc(np.maximum(f, 1e3), skin, k_capacitive, mode)
    media = skrf.media.DistributedCircuit(frequency, z0_port=Z0_OHM, R=r, L=l, G=g, C=c)
    return media.line(LENGTH_M, unit="m")


def dc_exact(frequency, abcd):
    """ABCD matrices with the DC point, if any, set to the line's DC resistance alone.

    The line's per-unit-length model is taken at 1 kHz or above, because its
    characteristic impedance is undefined at DC.
    """
    dc = frequency.f == 0
    if not np.any(dc):
        return abcd
    abcd = np.array(abcd, dtype=complex)
    abcd[dc] = [[1, R_DC_OHM_M * LENGTH_M], [0, 1]]
    return abcd


def mode_reference(k_capacitive, mode):
    """Impedance and time of flight of the lossless T lines of one mode."""
    l_self, c_self = self_lc()
    scale = 0.0 if mode is None else MODE_SCALE[mode]
    l_ext = l_self * (1 + scale * K_INDUCTIVE)
    c_inf = c_self * (1 - scale * k_capacitive) * eps_infinite() / EPS_EFF
    return np.sqrt(l_ext / c_inf), LENGTH_M * np.sqrt(l_ext * c_inf)


# ============================================================================
# Networks
# ============================================================================

def abcd_to_y(a):
    b = a[:, 0, 1]
    return np.stack([np.stack([a[:, 1, 1] / b, -(a[:, 0, 0] * a[:, 1, 1] - a[:, 0, 1] * a[:, 1, 0]) / b], -1),
                     np.stack([-1 / b, a[:, 0, 0] / b], -1)], -2)


def coupled_y(modal_abcd):
    """Six-port admittance (near 0..2, far 0..2) from the three modal ABCD matrices."""
    blocks = [[None, None], [None, None]]
    y_modes = [abcd_to_y(a) for a in modal_abcd]
    for i in range(2):
        for j in range(2):
            diagonal = np.stack([y[:, i, j] for y in y_modes], -1)
            blocks[i][j] = np.einsum("km,fm,lm->fkl", MODES, diagonal, MODES)
    return np.block([[blocks[0][0], blocks[0][1]], [blocks[1][0], blocks[1][1]]])


def y_network(frequency, y, name):
    return skrf.Network(frequency=frequency, s=skrf.network.y2s(y, Z0_OHM), z0=Z0_OHM, name=name)


def _frequency(f):
    f = np.atleast_1d(np.asarray(f, dtype=float))
    return skrf.Frequency.from_f(f, unit="Hz")


def build_dq(f, pads=True, skin=None, k_capacitive=None):
    """Victim and two neighbours, ports in DQ_PORTS order."""
    skin, k_capacitive = _parameters(skin, k_capacitive)
    frequency = _frequency(f)
    modal = [dc_exact(frequency, mode_line(frequency, skin, k_capacitive, m).a) for m in range(3)]
    y = coupled_y(modal)
    order = [1, 4, 0, 3, 2, 5]
    y = y[:, order][:, :, order]
    if pads:
        y = y + 1j * 2 * np.pi * frequency.f[:, None, None] * np.diag(
            [CTL_PAD_F if port.startswith("ctl") else PAD_F for port in DQ_PORTS])
    return y_network(frequency, y, "channel_dq")


def build_line(f, pads=True, skin=None, k_capacitive=None):
    """One isolated line, ports ctl and dram."""
    if skin is None:
        skin = calibrate_line()
    skin, k_capacitive = _parameters(skin, k_capacitive)
    frequency = _frequency(f)
    y = abcd_to_y(dc_exact(frequency, mode_line(frequency, skin, k_capacitive, None).a))
    if pads:
        y = y + 1j * 2 * np.pi * frequency.f[:, None, None] * np.diag([CTL_PAD_F, PAD_F])
    return y_network(frequency, y, "channel_line")


# ============================================================================
# Measurements
# ============================================================================

def insertion_loss_db(network, f, out_port, in_port):
    """Insertion loss in dB (positive for a lossy path) at frequency f."""
    s = _interpolate(network, f, out_port, in_port)
    if not np.isfinite(s) or abs(s) == 0:
        raise ValueError("transmission is zero or not finite")
    return -20 * np.log10(abs(s))


def fext_db(network, f, victim_far=DRAM, aggressors_near=(CTL_N1, CTL_N2)):
    """Worst far-end crosstalk in dB from the aggressors' near ends to the victim's far end."""
    values = [-insertion_loss_db(network, f, victim_far, a) for a in aggressors_near]
    return max(values)


def phase_delay_ps(network, f, out_port, in_port):
    """Phase delay in ps at f, phase unwrapped upwards from the lowest frequency of the network."""
    if f < network.f[0] or f > network.f[-1]:
        raise ValueError("frequency outside the network")
    phase = np.unwrap(np.angle(network.s[:, out_port, in_port]))
    return -np.interp(f, network.f, phase) / (2 * np.pi * f) * 1e12


def _interpolate(network, f, out_port, in_port):
    s = network.s[:, out_port, in_port]
    freqs = network.f
    if f < freqs[0] or f > freqs[-1]:
        raise ValueError("frequency outside the network")
    return np.interp(f, freqs, s.real) + 1j * np.interp(f, freqs, s.imag)


# ============================================================================
# Pulse responses
# ============================================================================

PULSE_START   = 100e-12
PULSE_EDGE    = 50e-12        # 0 to 100 percent
PULSE_WIDTH   = 625e-12       # 50 to 50 percent
PULSE_VOLTS   = 1.0
STEP          = 1e-12
POINTS        = 16384


def pulse_source(time):
    """Open-circuit source voltage: a trapezoid of one UI at half height."""
    rise = np.clip((time - PULSE_START) / PULSE_EDGE, 0, 1)
    fall = np.clip((time - PULSE_START - PULSE_WIDTH) / PULSE_EDGE, 0, 1)
    return PULSE_VOLTS * (rise - fall)


def pulse_grid():
    time = np.arange(POINTS) * STEP
    f = np.fft.rfftfreq(POINTS, STEP)
    return time, f


def pulse_response(transfer, time):
    """Port voltage for a transfer sampled on rfftfreq(POINTS, STEP), S-parameters times half the source."""
    spectrum = np.fft.rfft(pulse_source(time))
    return np.fft.irfft(spectrum * transfer / 2, POINTS)


def arrival_ps(time, wave):
    """Time of the first crossing of half the signed peak, in ps."""
    wave = np.asarray(wave, dtype=float)
    if wave.size != np.size(time) or not np.all(np.isfinite(wave)):
        raise ValueError("waveform is garbled")
    peak = wave[np.argmax(np.abs(wave))]
    if peak == 0:
        raise ValueError("waveform is flat")
    above = np.nonzero(wave / peak >= 0.5)[0][0]
    if above == 0:
        return time[0] * 1e12
    t0, t1 = time[above - 1], time[above]
    w0, w1 = wave[above - 1] / peak, wave[above] / peak
    return (t0 + (0.5 - w0) / (w1 - w0) * (t1 - t0)) * 1e12


def compare_pulses(time, reference, candidate):
    """Peak error and RMS error (both relative to the reference peak) and delay difference in ps."""
    reference = np.asarray(reference, dtype=float)
    candidate = np.asarray(candidate, dtype=float)
    if reference.shape != candidate.shape or reference.shape != np.shape(time):
        raise ValueError("waveforms differ in length")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(candidate))):
        raise ValueError("waveform is garbled")
    ref_peak = reference[np.argmax(np.abs(reference))]
    cand_peak = candidate[np.argmax(np.abs(candidate))]
    return {
        "peak_error": (cand_peak - ref_peak) / ref_peak,
        "rms_error": np.sqrt(np.mean((candidate - reference) ** 2)) / abs(ref_peak),
        "delay_ps": arrival_ps(time, candidate) - arrival_ps(time, reference),
    }


# ============================================================================
# Calibration
# ============================================================================

@lru_cache(maxsize=1)
def calibrate():
    """Skin coefficient and capacitive coupling that meet the loss and FEXT targets."""
    def errors(x):
        skin, k_capacitive = x[0] * 1e-2, x[1]
        trace = build_dq([F_SPEC], pads=False, skin=skin, k_capacitive=k_capacitive)
        return [insertion_loss_db(trace, F_SPEC, DRAM, CTL) - LOSS_SPEC_DB,
                fext_db(trace, F_SPEC) - FEXT_SPEC_DB]

    solution = fsolve(errors, [1.3, 0.06], xtol=1e-12)
    if max(abs(e) for e in errors(solution)) > 1e-6:
        raise RuntimeError("channel calibration did not converge")
    return solution[0] * 1e-2, solution[1]


@lru_cache(maxsize=1)
def calibrate_line():
    """Skin coefficient that gives the isolated line the same loss as the DQ victim."""
    # The victim's own coefficient leaves the isolated line 0.11 dB short of the
    # loss, so the DQS lines get a coefficient about 2.5% higher.
    _, k_capacitive = calibrate()

    def error(skin):
        trace = build_line([F_SPEC], pads=False, skin=skin, k_capacitive=k_capacitive)
        return insertion_loss_db(trace, F_SPEC, 1, 0) - LOSS_SPEC_DB

    return brentq(error, 0.5e-2, 5e-2, xtol=1e-12)


def _parameters(skin, k_capacitive):
    if skin is None or k_capacitive is None:
        cal_skin, cal_k = calibrate()
        skin = cal_skin if skin is None else skin
        k_capacitive = cal_k if k_capacitive is None else k_capacitive
    return skin, k_capacitive


# ============================================================================
# Ladder realisation
# ============================================================================

# Each line is a chain of lossless T lines carrying L and the high-frequency C,
# with lumped skin and dielectric loss between them. A vector fit of the line
# with its delay removed was tried first and failed, because the far-end
# reflection becomes non-causal once the delay is taken out. Four skin and three
# dielectric corners left the netlist 0.45 dB short of the model at 800 MHz, so
# the skin fit takes two corners a decade and the dielectric one, from 1 MHz to
# 30 GHz. Corners up to 100 GHz gave the lane's read deck 7% more time points
# for nothing in the band. Twelve sections keep the netlist's S21 within 0.1 dB
# of the model up to 1.6 GHz. ngspice needs rel=10 on the short T lines to
# avoid a collapsing time step.
SECTIONS      = 12
SKIN_CORNERS  = np.logspace(6, 10.5, 10)
DIEL_CORNERS  = np.logspace(6.5, 10.5, 5)
FIT_BAND      = np.logspace(6, np.log10(30e9), 400)


@lru_cache(maxsize=1)
def skin_ladder():
    """Resistances of R||L blocks (corner f = R/2 pi L) that sum to sqrt(j omega) ohm."""
    omega = 2 * np.pi * FIT_BAND
    target = np.sqrt(1j * omega)
    basis = _highpass(omega, 2 * np.pi * SKIN_CORNERS)
    return _nnls_fit(basis, target)


@lru_cache(maxsize=1)
def dielectric_branches():
    """Relative capacitances of series R-C branches that follow eps(f) - eps_inf, per unit eps."""
    omega = 2 * np.pi * FIT_BAND
    target = 1j * omega * (permittivity(FIT_BAND) - eps_infinite())
    basis = 1j * omega[:, None] / (1 + 1j * omega[:, None] / (2 * np.pi * DIEL_CORNERS))
    return _nnls_fit(basis, target)


def _highpass(omega, corners):
    ratio = 1j * omega[:, None] / corners
    return ratio / (1 + ratio)


def _nnls_fit(basis, target):
    from scipy.optimize import nnls
    weight = 1 / np.abs(target)
    a = np.vstack([basis.real * weight[:, None], basis.imag * weight[:, None]])
    b = np.concatenate([target.real * weight, target.imag * weight])
    values, _ = nnls(a, b)
    return values


# ============================================================================
# SPICE netlist
# ============================================================================

MODE_NAMES = ["even", "split", "odd"]


def _lump_lines(name, skin, mode_scale_c, sections):
    piece = LENGTH_M / sections
    _, c_self = self_lc()
    c_ref = c_self * mode_scale_c / EPS_EFF * piece

    # a block or branch that the fit left at zero is left out
    blocks = [(r * skin * piece, corner) for r, corner in zip(skin_ladder(), SKIN_CORNERS) if r > 0]
    branches = [(c * c_ref, corner) for c, corner in zip(dielectric_branches(), DIEL_CORNERS) if c > 0]

    lines = [f".subckt {name} a b", "", "* series conductor loss",
             f"rdc   a  s0  {piece * R_DC_OHM_M:.6g}"]
    for i, (r, corner) in enumerate(blocks):
        node_in = f"s{i}"
        node_out = "b" if i == len(blocks) - 1 else f"s{i + 1}"
        lines.append(f"rsk{i:<2d} {node_in:3s} {node_out:3s} {r:.6g}")
        lines.append(f"lsk{i:<2d} {node_in:3s} {node_out:3s} {r / (2 * np.pi * corner):.6g}")
    lines += ["", "* dielectric loss"]
    for i, (c, corner) in enumerate(branches):
        lines.append(f"cdl{i}  b   d{i}  {c:.6g}")
        lines.append(f"rdl{i}  d{i}  0   {1 / (2 * np.pi * corner * c):.6g}")
    lines += ["", f".ends {name}"]
    return lines


def _line_lines(name, lump, z0, tau, sections):
    lines = [f".subckt {name} near far", ""]
    half, whole = tau / sections / 2, tau / sections
    lines.append(f"t0   near 0 n0 0 z0={z0:.6g} td={half * 1e12:.6g}p rel=10")
    for k in range(sections):
        node_in, node_out = f"n{k}", f"m{k}"
        lines.append(f"x{k:<3d} {node_in} {node_out} {lump}")
        target = "far" if k == sections - 1 else f"n{k + 1}"
        delay = half if k == sections - 1 else whole
        lines.append(f"t{k + 1:<3d} {node_out} 0 {target} 0 z0={z0:.6g} td={delay * 1e12:.6g}p rel=10")
    lines += ["", f".ends {name}"]
    return lines


def _transformer_lines():
    lines = [".subckt channel_modes line1 line2 line3 mode1 mode2 mode3", ""]
    lines.append("* line voltages from modal voltages")
    for k in range(3):
        nodes = [f"line{k + 1}"] + [f"k{k + 1}{m + 1}" for m in range(3)]
        lines.append(f"vsn{k + 1} {nodes[0]} {nodes[1]} 0")
        terms = [m for m in range(3) if MODES[k, m] != 0]
        for n, m in enumerate(terms):
            low = "0" if n == len(terms) - 1 else nodes[n + 2]
            lines.append(f"e{k + 1}{m + 1}  {nodes[n + 1]} {low} mode{m + 1} 0 {MODES[k, m]:.9f}")
    lines += ["", "* modal currents from line currents"]
    for m in range(3):
        for k in range(3):
            if MODES[k, m] != 0:
                lines.append(f"f{m + 1}{k + 1}  0 mode{m + 1} vsn{k + 1} {MODES[k, m]:.9f}")
    lines += ["", "* keeps a mode defined when all its ends are open",
              "rlk1  mode1 0 1e9", "rlk2  mode2 0 1e9", "rlk3  mode3 0 1e9", "", ".ends channel_modes"]
    return lines


def netlist_text(sections=SECTIONS):
    skin, k_capacitive = calibrate()
    skin_line = calibrate_line()
    rule = "* " + "-" * 76
    out = [rule, "* channel.sp : package and board channel, generated by channel/build_channel.py", rule,
           "* Generated file, do not edit. Rebuild with make channel.", ""]

    out += [rule, "* Modal lines", rule, ""]
    for m in range(3):
        scale = 1 - MODE_SCALE[m] * k_capacitive
        z0, tau = mode_reference(k_capacitive, m)
        out += _lump_lines(f"channel_lump_{MODE_NAMES[m]}", skin, scale, sections) + [""]
        out += _line_lines(f"channel_mode_{MODE_NAMES[m]}", f"channel_lump_{MODE_NAMES[m]}", z0, tau, sections) + [""]
    z0, tau = mode_reference(k_capacitive, None)
    out += _lump_lines("channel_lump_single", skin_line, 1.0, sections) + [""]
    out += _line_lines("channel_mode_single", "channel_lump_single", z0, tau, sections) + [""]
    out += _transformer_lines() + [""]

    out += [rule, "* Trace", rule, "",
            ".subckt channel_dq_trace ctl dram ctl_n1 dram_n1 ctl_n2 dram_n2", "",
            "* modes at each end",
            "xnear  ctl_n1  ctl  ctl_n2  near1 near2 near3 channel_modes",
            "xfar   dram_n1 dram dram_n2 far1  far2  far3  channel_modes", ""]
    for m in range(3):
        out.append(f"xm{m + 1}    near{m + 1} far{m + 1} channel_mode_{MODE_NAMES[m]}")
    out += ["", ".ends channel_dq_trace", "",
            ".subckt channel_line_trace ctl dram", "",
            "xline  ctl dram channel_mode_single",
            "rlk    ctl 0 1e9", "",
            ".ends channel_line_trace", ""]

    pad = {port: f"{(CTL_PAD_F if port.startswith('ctl') else PAD_F) * 1e15:.0f}f"
           for port in DQ_PORTS}
    ports = " ".join(DQ_PORTS)
    out += [rule, "* Channel with pad and ESD capacitance", rule, "",
            f".subckt channel_dq {ports}", "",
            f"xtrace {ports} channel_dq_trace", ""]
    for port in DQ_PORTS:
        out.append(f"cpad_{port:8s} {port:8s} 0 {pad[port]}")
    out += ["", ".ends channel_dq", "",
            ".subckt channel_line ctl dram", "",
            "xtrace ctl dram channel_line_trace", "",
            f"cpad_ctl  ctl  0 {pad['ctl']}",
            f"cpad_dram dram 0 {pad['dram']}", "",
            ".ends channel_line", ""]
    return "\n".join(out)


# ============================================================================
# Touchstone
# ============================================================================

# 10 MHz steps from DC to 20 GHz, the same channel_dq with its pads as the netlist
TOUCHSTONE_STEP = 10e6
TOUCHSTONE_STOP = 20e9


def touchstone_network():
    f = np.arange(0, TOUCHSTONE_STOP + TOUCHSTONE_STEP / 2, TOUCHSTONE_STEP)
    network = build_dq(f)
    network.comments = ("channel_dq with 200 fF pads, generated by channel/build_channel.py\n"
                        "ports: " + " ".join(f"{k + 1}={port}" for k, port in enumerate(DQ_PORTS)))
    return network


def write_touchstone(path):
    """Six-port S-parameters of channel_dq, 50 ohm reference, from DC."""
    path = os.path.abspath(path)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    stem, extension = os.path.splitext(path)
    if extension != ".s6p":
        raise ValueError(f"{path}: a six-port Touchstone file ends in .s6p")
    touchstone_network().write_touchstone(filename=os.path.basename(stem), dir=os.path.dirname(path),
                                          skrf_comment=False)
    return path


# ============================================================================
# Summary
# ============================================================================

def channel_summary():
    """Model figures at 800 MHz: trace loss and worst FEXT in dB, trace delay in ps."""
    f = np.linspace(1e6, F_SPEC, 800)
    trace = build_dq(f, pads=False)
    dqs = build_line(f, pads=False)
    full = build_dq(f)
    return {
        "loss_db":           insertion_loss_db(trace, F_SPEC, DRAM, CTL),
        "fext_db":           fext_db(trace, F_SPEC),
        "delay_ps":          phase_delay_ps(trace, F_SPEC, DRAM, CTL),
        "dqs_loss_db":       insertion_loss_db(dqs, F_SPEC, 1, 0),
        "loss_with_pads_db": insertion_loss_db(full, F_SPEC, DRAM, CTL),
        "fext_with_pads_db": fext_db(full, F_SPEC),
    }


def main():
    parser = argparse.ArgumentParser(description="Build the channel model and channel/channel.sp.")
    parser.add_argument("--netlist", default=NETLIST, help="SPICE file to write")
    parser.add_argument("--touchstone", default=TOUCHSTONE, help="six-port Touchstone file to write")
    args = parser.parse_args()

    with open(args.netlist, "w") as handle:
        handle.write(netlist_text())
    print(f"wrote {write_touchstone(args.touchstone)}")
    for name, value in channel_summary().items():
        print(f"model {name} = {value:.3f}")


if __name__ == "__main__":
    main()
