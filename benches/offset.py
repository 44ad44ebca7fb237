# ----------------------------------------------------------------------------
# offset.py : residual slicer offset after Vref and trim training
# ----------------------------------------------------------------------------

import json
import math
import resource
import sys
from pathlib import Path

from spicebench import logic_pins, ngspice, trim
from spicebench.corner import Corner, CornerError

ROOT = Path(__file__).resolve().parent.parent

CELLS = ["odt_unit", "rx_bias", "vref_ladder", "rx_preamp", "rx_slicer", "pad_esd", "rx_esd"]

# ============================================================================
# Bench values
# ============================================================================

# pad levels as fractions of VDDQ, both inside the ladder's span
PAD_HIGH                = 0.825
PAD_LOW                 = 0.575
LADDER_LOW, LADDER_HIGH = 0.50, 0.90

# sources and loads
DRAM_OHM      = 40.0
ODT_OHM       = 60.0
PAD_EDGE_PS   = 80.0
PAD_FF        = 200.0
CLOCK_OHM     = 100.0
CLOCK_EDGE_PS = 40.0
CLOCK_FF      = 30.0
OUTPUT_FF     = 5.0

# pad threshold bisection in 0.63 mV steps: (half window in mV, steps) about the
# middle of the two levels, then the whole span. The windows share one grid of
# levels, so a read made for a narrower window serves the wider ones.
THRESHOLD_WINDOWS    = ((2.5, 3), (10.0, 5), (40.0, 7))
THRESHOLD_SPAN_STEPS = 10

# Trim step referred to the pad, from the park switching codes of the 20 typical
# samples. It only places the lower park's first reads.
TRIM_STEP_PAD_MV = 2.5

# read timing (ns)
# Each slicer samples the high level from the operating point, the pad steps
# low half a UI after the odd sample, and each samples the low level. Every
# sample comes 0.5 ns or more after the pad edge starts, so the figure holds
# offset and trim, not the preamp's settling. As with the strobe, the other
# slicer's clock falls at each sampling edge.
EVEN_RISES = (0.100, 1.600)
ODD_RISES  = (0.725, 2.225)
PAD_STEP   = 1.0375
CLOCK_HIGH = 0.625
READS      = {"qe1": ("qe", 1.55), "qo1": ("qo", 2.20), "qe2": ("qe", 2.82), "qo2": ("qo", 2.82)}
PADS       = {"pe1": EVEN_RISES[0], "po1": ODD_RISES[0], "pe2": EVEN_RISES[1], "po2": ODD_RISES[1]}
TSTOP      = 2.83

# A read of one level holds the pad there and stops after the first sample of
# each slicer, each output read 0.6 ns after its sample as above. The pad step
# is moved past the end of the read, because its corners only add time points.
LEVEL_READS = {"qe1": ("qe", 0.70), "qo1": ("qo", 1.32)}
LEVEL_PADS  = {"pe1": EVEN_RISES[0], "po1": ODD_RISES[0]}
LEVEL_TSTOP = 1.33
LEVEL_STEP  = 10.0

# Vref searches near one level read that level alone, because the other is at
# least this far from Vref (fraction of VDDQ, 180 mV at 1.2 V) and cannot fail.
FAR_LEVEL = 0.15

# A read that stops on too small a time step is run again at the tighter
# tolerance, which matched the default within 0.05 mV on one sample's thresholds.
RETRY_RELTOL   = 1e-4
DEFAULT_RELTOL = 1e-3


class BenchError(RuntimeError):
    """A bench result that cannot be used."""


# ============================================================================
# Decks
# ============================================================================

def source_level(pad, vddq):
    """DRAM source voltage that puts the pad at a level against the 60 ohm termination."""
    return (pad * (DRAM_OHM + ODT_OHM) - vddq * DRAM_OHM) / ODT_OHM


def clock(rises, vdd):
    edge = CLOCK_EDGE_PS * 1e-3
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise - edge / 2:g}n 0", f"{rise + edge / 2:g}n {vdd:g}",
                   f"{rise + CLOCK_HIGH - edge / 2:g}n {vdd:g}",
                   f"{rise + CLOCK_HIGH + edge / 2:g}n 0"]
    return f"pwl({' '.join(points)})"


def code_sources(prefix, bits, level):
    return [f"v{prefix}{len(bits) - 1 - index} {prefix}{len(bits) - 1 - index} 0 dc {level * bit:g}"
            for index, bit in enumerate(bits)]


def odt_code(corner_name):
    path = ROOT / "model/parameters" / f"{corner_name}.json"
    if not path.is_file():
        raise BenchError(f"no model parameter file for corner {corner_name} ({path})")
    code = json.loads(path.read_text())["zq"]["odt_code"]
    if not isinstance(code, int) or not 0 <= code <= 31:
        raise BenchError(f"{path}: ODT code {code!r} is not 0 to 31")
    return code


def vref_guesses():
    """First ladder codes above the low and the high pad level, where the Vref searches start.

    Without mismatch these are the failing codes of the first sweep (12 and
    52 at typical), so a search from them takes two reads a side.
    """
    per_code = (LADDER_HIGH - LADDER_LOW) / (trim.VREF_CODES - 1)
    return (math.ceil((PAD_LOW - LADDER_LOW) / per_code),
            math.ceil((PAD_HIGH - LADDER_LOW) / per_code))


def lower_park_guess(vddq, first, upper):
    """Trims (even, odd) at which the lower park's searches start.

    Each slicer's threshold sits as far under the upper park as its offset
    and trim put it, and the lower park is as many ladder steps below, less
    the distance between the pad levels. So the lower switching code follows
    the upper one by that difference in trim steps.
    """
    per_code_mv = 1e3 * vddq * (LADDER_HIGH - LADDER_LOW) / (trim.VREF_CODES - 1)
    spread_mv = (first[1] - first[0]) * per_code_mv - 1e3 * vddq * (PAD_HIGH - PAD_LOW)
    shift = round(spread_mv / TRIM_STEP_PAD_MV)
    return tuple(min(code, trim.TRIM_CODES[-1]) + shift for code in upper)


def step_source(step_ns):
    edge = PAD_EDGE_PS * 1e-3
    return f"pwl(0 0 {step_ns:g}n 0 {step_ns + edge:g}n 1)"


def near_level(code):
    """True or False when a read at this Vref code needs only the high or the low level, else None."""
    trim.vref_pins(code)
    fraction = LADDER_LOW + code * (LADDER_HIGH - LADDER_LOW) / (trim.VREF_CODES - 1)
    high_far = PAD_HIGH - fraction >= FAR_LEVEL
    low_far = fraction - PAD_LOW >= FAR_LEVEL
    if high_far != low_far:
        return low_far
    return None


def header_lines(corner):
    """The model header, which must hold exactly one seed line."""
    header = corner.header.read_text().splitlines()
    seeds = [line for line in header if line.lower().startswith(".option seed")]
    if len(seeds) != 1:
        raise BenchError(f"{corner.header}: {len(seeds)} seed lines, where one was expected")
    return header


def read_deck(corner, odt, table):
    """The front end of rx_dq at the ODT code: termination, ladder, bias, preamp and slicers.

    This is the session's only circuit and holds the seed, so the sample's
    mismatch is drawn once, in the order of rx_dq's netlist.
    """
    vdd, vddq = corner.vdd, corner.vddq
    low = source_level(PAD_LOW * vddq, vddq)
    lines = [
        READ_TITLE,
        *header_lines(corner),
        f'.include "{corner.netlist}"',
        "",
        "* supplies and enables",
        f"vvdd vdd 0 {vdd:g}",
        f"vvddq vddq 0 {vddq:g}",
        f"ven en 0 {vdd:g}",
        f"vodt odt 0 {vdd:g}",
        "",
        "* codes",
        *code_sources("o", [(odt >> bit) & 1 for bit in range(4, -1, -1)], vdd),
        *code_sources("v", trim.vref_pins(32), vdd),
        *code_sources("e", logic_pins.pins_of(table, 0), vdd),
        *code_sources("f", logic_pins.pins_of(table, 0), vdd),
        "",
        "* DRAM end: two levels and one edge, through the driver's resistance",
        f"vp0 p0 0 dc {low:.6f}",
        f"vp1 p1 0 dc {low:.6f}",
        f"vstep step 0 {step_source(PAD_STEP)}",
        "bsrc src 0 v = v(p0) + (v(p1) - v(p0)) * v(step)",
        f"rdram src pad {DRAM_OHM:g}",
        f"cpad pad 0 {PAD_FF:g}f",
        "",
        "* protection, termination, bias, reference and preamp, wired as in rx_dq",
        "xesd  pad vddq 0 pad_esd",
        "xesdr pad gate vdd 0 rx_esd",
        "xodt  pad odt o4 o3 o2 o1 o0 vddq 0 odt_unit m=4",
        "xbias en nbias vdd 0 rx_bias",
        "xvref v5 v4 v3 v2 v1 v0 vref vddq 0 vref_ladder",
        "xpre  gate vref en nbias outp outn vdd 0 rx_preamp",
        "cw_pad pad 0 40f",
        "cw_vref vref 0 10f",
        "cw_outp outp 0 5f",
        "cw_outn outn 0 5f",
        "",
        "* slicer clocks",
        f"vcke cke_s 0 {clock(EVEN_RISES, vdd)}",
        f"vcko cko_s 0 {clock(ODD_RISES, vdd)}",
        f"rcke cke_s cke {CLOCK_OHM:g}",
        f"rcko cko_s cko {CLOCK_OHM:g}",
        f"ccke cke 0 {CLOCK_FF:g}f",
        f"ccko cko 0 {CLOCK_FF:g}f",
        "",
        "* even and odd slicers",
        "xeven outp outn cke qe qeb e4 e3 e2 e1 e0 vdd 0 rx_slicer",
        "xodd  outp outn cko qo qob f4 f3 f2 f1 f0 vdd 0 rx_slicer",
        *[f"c{node} {node} 0 {OUTPUT_FF:g}f" for node in ("qe", "qeb", "qo", "qob")],
        "",
        "* A wider truncation-error estimate took 10 to 17% fewer CPU seconds a read,",
        "* and moved two samples' residuals by at most 0.53 mV, within one bisection step.",
        ".option noinit trtol=12",
        ".end",
    ]
    path = corner.folder / "offset_read.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# ============================================================================
# Reads in one session
# ============================================================================

READ_TITLE = "offset bench read circuit, one mismatch sample"


class Pin:
    """The front end of one sample in an ngspice session, read at codes and pad levels."""

    def __init__(self, session, corner, table):
        self.session = session
        self.table = table
        self.vdd = corner.vdd
        self.vddq = corner.vddq
        self.sources = {}
        self.step_ns = PAD_STEP
        self.reads = 0
        self.level_reads = 0
        self.retries = 0

    def load(self, read_path):
        self.session.command([f"source {read_path.name}", "save qe qo pad vref"])

    def _set(self, name, value):
        if self.sources.get(name) != value:
            self.sources[name] = value
            return [f"alter @{name}[dc] = {value:.6f}"]
        return []

    def run(self, vref, even, odd, levels):
        """One transient at the codes and the pad's levels; decisions and pad voltages.

        With two levels the pad steps from the first to the second, and each
        slicer samples both. With one the pad holds it, and each samples once.
        """
        if len(levels) not in (1, 2):
            raise BenchError(f"a read takes one or two pad levels, not {len(levels)}")
        one_level = len(levels) == 1
        reads, pads, stop = (LEVEL_READS, LEVEL_PADS, LEVEL_TSTOP) if one_level else \
            (READS, PADS, TSTOP)
        levels = list(levels) * 2 if one_level else levels
        commands = []
        for index, bit in enumerate(trim.vref_pins(vref)):
            commands += self._set(f"vv{5 - index}", self.vdd * bit)
        for prefix, code in (("e", even), ("f", odd)):
            for index, bit in enumerate(logic_pins.pins_of(self.table, code)):
                commands += self._set(f"v{prefix}{4 - index}", self.vdd * bit)
        for index, pad in enumerate(levels):
            commands += self._set(f"vp{index}", source_level(pad, self.vddq))
        step_ns = LEVEL_STEP if one_level else PAD_STEP
        if step_ns != self.step_ns:
            self.step_ns = step_ns
            points = step_source(step_ns)[4:-1].replace("n", "e-9")
            commands.append(f"alter @vstep[pwl] = [ {points} ]")
        commands.append(f"tran 5p {stop:g}n 0 50p")
        commands += [f"meas tran {name} find v({node}) at={time:g}n"
                     for name, (node, time) in reads.items()]
        commands += [f"meas tran {name} find v(pad) at={time:g}n" for name, time in pads.items()]
        commands.append(f"meas tran vref_v find v(vref) at={EVEN_RISES[0]:g}n")
        names = list(reads) + list(pads) + ["vref_v"]
        commands += [f"print {' '.join(names)}", "destroy all"]
        try:
            values = self.session.values(commands, names)
        except ngspice.SimulationError as error:
            if "Timestep too small" not in str(error):
                raise
            self.retries += 1
            values = self.session.values([f"option reltol={RETRY_RELTOL:g}", *commands,
                                          f"option reltol={DEFAULT_RELTOL:g}"], names)
        self.reads += 1
        self.level_reads += one_level
        return {name: self.decision(values[name]) if name in reads else values[name]
                for name in names}

    def decision(self, volts):
        """True or False for a slicer output at a rail, None while it is still resolving."""
        if volts > 0.8 * self.vdd:
            return True
        if volts < 0.2 * self.vdd:
            return False
        return None

    @staticmethod
    def level_errors(result, high):
        """Even and odd errors of a read of one level, high or low."""
        return (int(result["qe1"] is not high), int(result["qo1"] is not high))

    @staticmethod
    def errors(result):
        """Even and odd errors of a read of the high and then the low level.

        An output still undecided at the read counts as an error, because the
        deserialiser would take either value.
        """
        return (int(result["qe1"] is not True) + int(result["qe2"] is not False),
                int(result["qo1"] is not True) + int(result["qo2"] is not False))


# ============================================================================
# Main
# ============================================================================

def main():
    corner = Corner(CELLS)
    odt = odt_code(corner.name)
    high, low = PAD_HIGH * corner.vddq, PAD_LOW * corner.vddq
    guesses = vref_guesses()
    table = logic_pins.trim_table(corner.folder)

    with ngspice.Session(corner.folder) as session:
        pin = Pin(session, corner, table)
        pin.load(read_deck(corner, odt, table))
        made = {}

        def read(vref, even, odd):
            key = (vref, even, odd)
            if key not in made:
                near = near_level(vref)
                if near is None:
                    result = pin.run(vref, even, odd, (high, low))
                    made[key] = (result, pin.errors(result))
                else:
                    result = pin.run(vref, even, odd, (high if near else low,))
                    made[key] = (result, pin.level_errors(result, near))
            return made[key][1]

        training = trim.train(read, start=32, guesses=guesses,
                              lower_guess=lambda first, upper:
                              lower_park_guess(corner.vddq, first, upper))
        key = (training.vref, *training.trims)
        if key not in made or near_level(training.vref) is not None:
            final = pin.run(*key, (high, low))
        else:
            final = made[key][0]
        final_errors = sum(pin.errors(final))

        decided = {}

        def decide(even_level, odd_level):
            key = (round(even_level, 9), round(odd_level, 9))
            if key not in decided:
                decided[key] = pin.run(training.vref, *training.trims, (even_level, odd_level))
            result = decided[key]
            return (result["qe1"], result["pe1"]), (result["qo2"], result["po2"])

        middle = (final["pe1"] + final["pe2"]) / 2
        windows = [(middle - 1e-3 * half, middle + 1e-3 * half, steps)
                   for half, steps in THRESHOLD_WINDOWS]
        thresholds = trim.widening_thresholds(decide, windows + [(low, high, THRESHOLD_SPAN_STEPS)])
        reads, level_reads = pin.reads, pin.level_reads

    residuals = {"even": trim.residual_mv(thresholds[0], final["pe1"], final["pe2"]),
                 "odd": trim.residual_mv(thresholds[1], final["po1"], final["po2"])}
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    figures = {
        "even_mv": abs(residuals["even"]),
        "odd_mv": abs(residuals["odd"]),
        "even_signed_mv": residuals["even"],
        "odd_signed_mv": residuals["odd"],
        "even_threshold_mv": 1e3 * thresholds[0],
        "odd_threshold_mv": 1e3 * thresholds[1],
        "pad_high_mv": 1e3 * final["pe1"],
        "pad_low_mv": 1e3 * final["pe2"],
        "vref_code": training.vref,
        "vref_mv": 1e3 * final["vref_v"],
        "trim_even": training.trims[0],
        "trim_odd": training.trims[1],
        "first_lower_code": training.first[0],
        "first_upper_code": training.first[1],
        "upper_switch_even": training.upper[0],
        "upper_switch_odd": training.upper[1],
        "lower_switch_even": training.lower[0],
        "lower_switch_odd": training.lower[1],
        "second_lower_code": training.second[0],
        "second_upper_code": training.second[1],
        "limited_even": int(training.limited[0]),
        "limited_odd": int(training.limited[1]),
        "final_errors": final_errors,
        "odt_code": odt,
        "reads": reads,
        "level_reads": level_reads,
        "retries": pin.retries,
        "cpu_s": usage.ru_utime + usage.ru_stime,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, CornerError, ngspice.SimulationError, trim.TrimError,
            logic_pins.LogicPinsError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
