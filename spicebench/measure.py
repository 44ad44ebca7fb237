# ----------------------------------------------------------------------------
# measure.py : eye, bit and energy figures from lane waveforms
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

PHASES_PER_UI = 64


@dataclass(frozen=True)
class BitCompare:
    errors:   int
    compared: int
    offset:   int


@dataclass(frozen=True)
class Eye:
    height_mv:     float
    width_ui:      float
    best_phase_ui: float
    centre_ui:     float


# ============================================================================
# Input checks
# ============================================================================

def _number(value, name):
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def _count(value, name, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise ValueError(f"{name} must be an integer of at least {least}, got {value!r}")
    return int(value)


def _array(values, name, least=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < least:
        raise ValueError(f"{name} needs at least {least} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinity")
    return array


def _wave(time, v, name="v"):
    time = _array(time, "time", least=2)
    v = _array(v, name, least=2)
    if v.size != time.size:
        raise ValueError(f"time has {time.size} samples, {name} has {v.size}")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase strictly")
    return time, v


def _bits(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional bit array")
    if array.dtype.kind not in "biuf" or not np.all(np.isin(array, (0, 1))):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.uint8)


def _inside(time, instants, what):
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError(
            f"{what} run from {instants.min():.6g} s to {instants.max():.6g} s, "
            f"outside the waveform ({time[0]:.6g} s to {time[-1]:.6g} s)")


# ============================================================================
# Edges and samples
# ============================================================================

def crossings(time, v, level, direction):
    """Times where v crosses level, linearly interpolated.

    A sample exactly at the level counts as below it, so a touch that turns
    back gives no crossing.
    """
    time, v = _wave(time, v)
    level = _number(level, "level")
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction must be 'rise', 'fall' or 'both', got {direction!r}")

    above = v > level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    chosen = {"rise": rising, "fall": falling, "both": rising | falling}[direction]

    index = np.nonzero(chosen)[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def sample_at(time, v, instants, threshold):
    """Bits (1 where v > threshold) at the given instants."""
    time, v = _wave(time, v)
    instants = _array(instants, "instants")
    threshold = _number(threshold, "threshold")
    _inside(time, instants, "sampling instants")
    return (np.interp(instants, time, v) > threshold).astype(np.uint8)


def compare_bits_at(sent, received, offset):
    """Errors of received[offset:] against sent from bit 0, at that offset alone.

    Bits that run past the end of received are not compared.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    offset = _count(offset, "offset", 0)
    compared = min(sent.size, received.size - offset)
    if compared <= 0:
        raise ValueError(f"no received bit is left at offset {offset}")
    errors = int(np.count_nonzero(sent[:compared] != received[offset:offset + compared]))
    return BitCompare(errors=errors, compared=compared, offset=offset)


def compare_bits(sent, received, max_offset):
    """Best alignment of received[k:] to sent from bit 0, k in 0..max_offset.

    Bits that run past the end of received are not compared, so a short
    stream shows as fewer compared bits. The lowest error count wins, then
    the smallest offset.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    max_offset = _count(max_offset, "max_offset", 0)

    best = None
    for offset in range(max_offset + 1):
        compared = min(sent.size, received.size - offset)
        if compared <= 0:
            break
        errors = int(np.count_nonzero(sent[:compared] != received[offset:offset + compared]))
        if best is None or errors < best.errors:
            best = BitCompare(errors=errors, compared=compared, offset=offset)
    return best



def strobe_burst_edges(instants, ui, expected):
    """Edges of one strobe burst, and edges outside it.

    The burst is the longest run of edges spaced one UI apart, within a quarter
    UI. Edges outside that run, and any that the run holds beyond the expected
    count, are false edges. Returns (edges in the run, false edges).
    """
    instants = _array(instants, "instants")
    ui = _number(ui, "ui")
    expected = _count(expected, "expected", 1)
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui!r}")
    spacing = np.diff(instants)
    if np.any(spacing <= 0):
        raise ValueError("instants must rise strictly")

    regular = np.abs(spacing - ui) <= 0.25 * ui
    longest, current = 1, 1
    for step in regular:
        current = current + 1 if step else 1
        longest = max(longest, current)
    false = instants.size - longest + max(0, longest - expected)
    return longest, false

# ============================================================================
# Eye
# ============================================================================

def _fold(time, v, ui, t_first, bits):
    """Envelopes of the bit-1 and bit-0 traces against phase in UI.

    The phase runs from -0.5 to 1.5 UI around each bit, so an eye that sits
    off the nominal slot is not cut at the slot edges. The first and last
    bits are skipped.
    """
    phase = np.arange(-PHASES_PER_UI // 2, 3 * PHASES_PER_UI // 2) / PHASES_PER_UI
    index = np.arange(1, bits.size - 1)
    instants = t_first + (index[:, None] + phase[None, :]) * ui
    _inside(time, instants, "eye instants")
    traces = np.interp(instants, time, v)

    ones = bits[index] == 1
    if not ones.any() or ones.all():
        raise ValueError("the eye needs both ones and zeros between the first and last bit")
    upper = traces[ones].min(axis=0)
    lower = traces[~ones].max(axis=0)
    return phase, upper, lower


def _edge(phase, margin, inner, outer):
    """Phase where margin falls to zero between grid points inner and outer."""
    if margin[outer] >= margin[inner]:
        return phase[outer]
    share = margin[inner] / (margin[inner] - margin[outer])
    return phase[inner] + share * (phase[outer] - phase[inner])


def eye(time, v, ui, t_first, bits, threshold=0.0):
    """Eye height (mV) and width (UI) of v carrying bits from t_first.

    Bit n occupies t_first + n*ui to t_first + (n+1)*ui. The height is the
    best opening over phase and is negative when the eye is closed. The width
    is the phase interval around the best phase where every one stays above
    threshold and every zero below it.
    """
    time, v = _wave(time, v)
    ui = _number(ui, "ui")
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui!r}")
    t_first = _number(t_first, "t_first")
    threshold = _number(threshold, "threshold")
    bits = _bits(bits, "bits")
    if bits.size < 3:
        raise ValueError("the eye needs at least three bits")

    phase, upper, lower = _fold(time, v, ui, t_first, bits)
    opening = upper - lower
    best = int(np.argmax(opening))
    height_mv = float(opening[best]) * 1e3

    # middle of a flat top
    level = opening[best] - 1e-9 * max(abs(opening[best]), 1e-3)
    last_top = best
    while last_top < phase.size - 1 and opening[last_top + 1] >= level:
        last_top += 1
    best = (best + last_top) // 2

    # open interval around the best phase
    margin = np.minimum(upper - threshold, threshold - lower)
    if margin[best] <= 0:
        return Eye(height_mv=height_mv, width_ui=0.0,
                   best_phase_ui=float(phase[best]), centre_ui=float(phase[best]))
    first = best
    while first > 0 and margin[first - 1] > 0:
        first -= 1
    last = best
    while last < phase.size - 1 and margin[last + 1] > 0:
        last += 1
    start = _edge(phase, margin, first, first - 1) if first > 0 else phase[first]
    stop = _edge(phase, margin, last, last + 1) if last < phase.size - 1 else phase[last]

    return Eye(height_mv=height_mv, width_ui=float(stop - start),
               best_phase_ui=float(phase[best]), centre_ui=float(0.5 * (start + stop)))


def find_t_first(time, v, bits, ui, threshold, search):
    """Bit-0 start time that best aligns bits to v within search = (lo, hi).

    Every candidate on a grid of ui/64 is scored by the errors of sampling at
    mid-bit. The answer is the middle of the longest run of candidates with
    the fewest errors (the earliest such run on a tie), so the eye centre
    lands near 0.5 UI. Candidates run half a UI past each end of the window,
    so that a run is not cut short when the answer lies near an end.
    """
    time, v = _wave(time, v)
    bits = _bits(bits, "bits")
    ui = _number(ui, "ui")
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui!r}")
    threshold = _number(threshold, "threshold")
    try:
        low, high = (_number(value, "search") for value in search)
    except TypeError:
        raise ValueError(f"search must be a (start, stop) pair, got {search!r}") from None
    if high <= low:
        raise ValueError(f"search window must run forward, got {search!r}")

    step = ui / PHASES_PER_UI
    low, high = low - 0.5 * ui, high + 0.5 * ui
    candidates = low + step * np.arange(int(math.floor((high - low) / step + 1e-9)) + 1)
    instants = candidates[:, None] + (np.arange(bits.size)[None, :] + 0.5) * ui
    _inside(time, instants, "search instants")
    sampled = np.interp(instants, time, v) > threshold
    errors = np.count_nonzero(sampled != bits[None, :].astype(bool), axis=1)

    best_start, best_length = longest_run(errors == errors.min())
    return float(candidates[best_start] + 0.5 * (best_length - 1) * step)


def longest_run(flags):
    """Start and length of the first longest run of true flags; (0, 0) when none is true."""
    best_start, best_length, start = 0, 0, None
    for index, flag in enumerate(np.append(np.asarray(flags, dtype=bool), False)):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if index - start > best_length:
                best_start, best_length = start, index - start
            start = None
    return best_start, best_length


# ============================================================================
# Energy
# ============================================================================

def energy_pj(time, current, volts, t_start, t_stop):
    """Energy in pJ drawn over [t_start, t_stop] (trapezoidal rule).

    current is in A, positive when drawn from the supply. ngspice reports
    i(vsource) positive into the + terminal, so a supply's current must be
    negated before it is passed here. volts is a number or a waveform.
    """
    time, current = _wave(time, current, "current")
    if np.ndim(volts) == 0:
        volts = np.full(time.size, _number(volts, "volts"))
    else:
        time, volts = _wave(time, volts, "volts")
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    if t_stop <= t_start:
        raise ValueError(f"t_stop {t_stop!r} must follow t_start {t_start!r}")
    _inside(time, np.array([t_start, t_stop]), "energy window")

    power = current * volts
    inner = (time > t_start) & (time < t_stop)
    grid = np.concatenate(([t_start], time[inner], [t_stop]))
    watts = np.concatenate(([np.interp(t_start, time, power)], power[inner],
                            [np.interp(t_stop, time, power)]))
    return float(np.sum(0.5 * (watts[1:] + watts[:-1]) * np.diff(grid))) * 1e12


def byte_read_energy_pj_per_bit(e_dq_pj, e_dqs_pj, n_bits):
    """Read energy per bit of a byte: eight DQ lanes share one strobe."""
    e_dq_pj = _number(e_dq_pj, "e_dq_pj")
    e_dqs_pj = _number(e_dqs_pj, "e_dqs_pj")
    n_bits = _count(n_bits, "n_bits", 1)
    if e_dq_pj < 0 or e_dqs_pj < 0:
        raise ValueError("energies must not be negative")
    return (8 * e_dq_pj + e_dqs_pj) / (8 * n_bits)


# ============================================================================
# Pad and device stress
# ============================================================================

MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


@dataclass(frozen=True)
class Mos:
    name:   str
    kind:   str
    drain:  str
    gate:   str
    source: str
    bulk:   str


@dataclass(frozen=True)
class Stress:
    gate_v:      float
    gate_device: str
    vds_v:       float
    vds_device:  str


def highest(time, v):
    """Highest value of a waveform and its time."""
    time, v = _wave(time, v)
    index = int(np.argmax(v))
    return float(v[index]), float(time[index])


def lowest_after(time, v, start):
    """Lowest value of a waveform from start to its end; at least two samples must lie there."""
    time, v = _wave(time, v)
    start = _number(start, "start")
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise ValueError(f"the waveform ends at {time[-1]:.6g} s, with fewer than two samples "
                         f"after {start:.6g} s")
    return float(v[after].min())


def _subckt_lines(text, subckt):
    """Lines of one subcircuit, continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.lstrip().startswith("*") or not line.strip():
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    body, inside = [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            if inside or body:
                raise ValueError(f"subcircuit {subckt} is defined twice")
            inside = True
            body.append(words)
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(words)
    if not body:
        raise ValueError(f"no subcircuit {subckt}")
    if inside:
        raise ValueError(f"subcircuit {subckt} has no .ends")
    return body


def subckt_ports(text, subckt):
    """Ports of a subcircuit in SPICE order."""
    return _subckt_lines(text, subckt)[0][2:]


def mos_devices(text, subckt, prefix, ports):
    """MOS devices of a subcircuit with their nodes named as in one of its instances.

    ports maps every port of the subcircuit to the net that it meets at the
    instance; an inner node n becomes prefix.n, as ngspice names it.
    """
    body = _subckt_lines(text, subckt)
    port_names = body[0][2:]
    missing = [port for port in port_names if port not in ports]
    if missing:
        raise ValueError(f"{prefix}: no net given for ports {missing}")

    def net(node):
        if node == "0":
            return "0"
        return ports[node] if node in port_names else f"{prefix}.{node}"

    devices = []
    for words in body[1:]:
        if words[0][0].lower() != "x" or len(words) < 6 or words[5].lower() not in MOS_MODELS:
            continue
        drain, gate, source, bulk = (net(node) for node in words[1:5])
        devices.append(Mos(f"{prefix}.{words[0]}", MOS_MODELS[words[5].lower()], drain, gate, source, bulk))
    if not devices:
        raise ValueError(f"subcircuit {subckt} holds no MOS device")
    return devices


def device_stress(waves, devices):
    """Largest gate oxide voltage (gate to drain, source or bulk) and drain-source voltage.

    waves maps net names to waveforms on one time base; net 0 is ground.
    """
    devices = list(devices)
    if not devices:
        raise ValueError("no devices given")
    size = None
    checked = {}

    def volts(node):
        if node == "0":
            return 0.0
        if node not in checked:
            if node not in waves:
                raise ValueError(f"no waveform of net {node}")
            checked[node] = _array(waves[node], node, least=2)
        nonlocal size
        if size is None:
            size = checked[node].size
        elif checked[node].size != size:
            raise ValueError(f"net {node} has {checked[node].size} samples, not {size}")
        return checked[node]

    gate_v, gate_device, vds_v, vds_device = -1.0, "", -1.0, ""
    for device in devices:
        vd, vg, vs, vb = (volts(node) for node in (device.drain, device.gate, device.source, device.bulk))
        gate = float(np.max(np.maximum.reduce([np.abs(np.broadcast_to(vg - other, (size or 1,)))
                                               for other in (vd, vs, vb)])))
        vds = float(np.max(np.abs(np.broadcast_to(vd - vs, (size or 1,)))))
        if gate > gate_v:
            gate_v, gate_device = gate, device.name
        if vds > vds_v:
            vds_v, vds_device = vds, device.name
    return Stress(gate_v, gate_device, vds_v, vds_device)
