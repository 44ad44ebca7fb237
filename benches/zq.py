#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# zq.py : ZQ calibration loop with zq_ctrl in d_cosim
# ----------------------------------------------------------------------------

import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from spicebench.corner import Corner
from spicebench import ngspice, waves, zq
from model import blocks, parameters
from model.decks import BenchError as ModelError

ROOT = Path(__file__).resolve().parent.parent

CELLS = ["zq_comp", "tx_pd_unit", "odt_unit", "pad_esd", "rx_esd"]

CLK_PERIOD_NS = 10.0
RESET_END_NS = 20.0
START_NS = 42.0
STOP_NS = 1500.0                        # longest search without a walk is 84 cycles
TIMEOUT_CYCLES = 140                    # the loop's own time-out, inside STOP_NS
REFERENCE_OHM = 240.0
ZQ_PAD_F = 1.15e-12                     # pad metal and board stub at the reference pin
DRIVER_PAD_V = 0.6
ODT_PAD_V = 0.84
DRIVER_UNITS = 6
ODT_UNITS = 4
OFFSET_SPAN_V = 6e-3
OFFSET_STEPS = 11

# Each decision is read 3 ns after the clock edge. The operating point holds
# the comparator in reset, so the edge comes after 1 ns. A 20 ps step limit
# gave the same offsets to the last bisection step as 5 ps on 20 samples.
OFFSET_CLOCK_NS = 1.0
OFFSET_DECIDE_NS = 3.0
OFFSET_STEP_PS = 20

OUTPUTS = (["replica_en", "pad_comp_clk", "inner_comp_clk"]
           + [f"pd_trial{bit}" for bit in range(4, -1, -1)]
           + [f"pu_trial{bit}" for bit in range(4, -1, -1)]
           + [f"pd_code{bit}" for bit in range(4, -1, -1)]
           + [f"pu_code{bit}" for bit in range(4, -1, -1)]
           + ["busy", "done"]
           + [f"error{bit}" for bit in range(2, -1, -1)])


class BenchError(RuntimeError):
    """Bad input to the zq bench."""


# ============================================================================
# Deck helpers
# ============================================================================

def deck(corner, name, title, body, control):
    path = corner.folder / name
    path.write_text(f"{title}\n.include {corner.header}\n.include {corner.netlist}\n"
                    f"{body}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n")
    return path


def code_nodes(code):
    """Trim pins tied to vdd or ground, t4 first."""
    return " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(4, -1, -1))


# ============================================================================
# Logic image
# ============================================================================

def compile_logic(corner):
    if not shutil.which("iverilog"):
        raise BenchError("iverilog is not installed")
    image = corner.folder / "zq_ctrl"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/zq_ctrl.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed: {done.stderr.strip()[:500]}")


# ============================================================================
# Calibration loop, one transient
# ============================================================================

def loop_deck(corner):
    vdd = corner.vdd
    timeout_bits = " ".join("hi" if (TIMEOUT_CYCLES >> bit) & 1 else "lo"
                            for bit in range(15, -1, -1))
    analog = " ".join(f"a_{name}" for name in OUTPUTS)
    body = f"""
* ---- supplies ----
vvdd  vdd  0 {vdd:g}
vvddq vddq 0 {corner.vddq:g}

* ---- 240 ohm reference ----
* A board resistor to the VDDQ supply, so it is a bench part and not a kit
* resistor. The pin carries its pad and stub capacitance.
rref  vddq zq {REFERENCE_OHM:g}
cpad  zq 0 {ZQ_PAD_F:g}

* ---- pad protection ----
xesd  zq vddq 0 pad_esd
xesdr zq zq_gate vdd 0 rx_esd

* ---- clock, reset and start from the bench ----
vclk  clk_src 0 pulse(0 {vdd:g} {CLK_PERIOD_NS / 2:g}n 100p 100p {CLK_PERIOD_NS / 2 - 0.1:g}n {CLK_PERIOD_NS:g}n)
rclk  clk_src clk_pin 50
cclk  clk_pin 0 5f
vrst  rst_src 0 pwl(0 0 {RESET_END_NS:g}n 0 {RESET_END_NS + 0.1:g}n {vdd:g})
rrst  rst_src rst_pin 50
vst   st_src 0 pwl(0 0 {START_NS:g}n 0 {START_NS + 0.1:g}n {vdd:g} {START_NS + CLK_PERIOD_NS:g}n {vdd:g} {START_NS + CLK_PERIOD_NS + 0.1:g}n 0)
rstart st_src st_pin 50
abin  [clk_pin rst_pin st_pin qz qi] [clk rst_n start pad_high inner_high] bridge_in
.model bridge_in adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=10p fall_delay=10p)

* ---- time-out of {TIMEOUT_CYCLES} cycles ----
alo lo tie_low
ahi hi tie_high
.model tie_low  d_pulldown(load=1f)
.model tie_high d_pullup(load=1f)

* ---- zq_ctrl in Icarus ----
actl [clk rst_n start {timeout_bits} pad_high inner_high]
+    [{" ".join(OUTPUTS)}] cosim
.model cosim d_cosim(simulation="ivlng" sim_args=["zq_ctrl"] delay=100p)
abo  [{" ".join(OUTPUTS)}]
+    [{analog}] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=50p t_fall=50p)

* ---- logic output impedance ----
ren  a_replica_en     en 2k
rcz  a_pad_comp_clk   cz 1k
rci  a_inner_comp_clk ci 1k
{chr(10).join(f"rpd{bit} a_pd_trial{bit} pd{bit} 2k" for bit in range(4, -1, -1))}
{chr(10).join(f"rpu{bit} a_pu_trial{bit} pu{bit} 2k" for bit in range(4, -1, -1))}

* ---- replicas and comparators ----
xpdz zq    en pd4 pd3 pd2 pd1 pd0 vddq 0 tx_pd_unit
xpdi inner en pd4 pd3 pd2 pd1 pd0 vddq 0 tx_pd_unit
xodt inner en pu4 pu3 pu2 pu1 pu0 vddq 0 odt_unit
xcz  zq_gate cz qz vdd vddq 0 zq_comp
xci  inner ci qi vdd vddq 0 zq_comp
cqz  qz 0 5f
cqi  qi 0 5f
.tran 1n {STOP_NS:g}n 0 500p
"""
    saved = " ".join(f"v(a_{name})" for name in OUTPUTS)
    control = f"""set wr_singlescale
set wr_vecnames
run
wrdata zq_loop.txt v(zq) v(inner) {saved}"""
    return deck(corner, "zq_loop.sp", "zq calibration loop, zq_ctrl in d_cosim", body, control)


def run_loop(corner):
    compile_logic(corner)
    path = loop_deck(corner)
    ngspice.run(path, corner.folder, outputs=["zq_loop.txt"])
    names = [f"v(a_{name})" for name in OUTPUTS]
    loop = waves.read_wrdata(corner.folder / "zq_loop.txt", names + ["v(zq)", "v(inner)"],
                             t_stop=STOP_NS * 1e-9)

    def code(prefix, width):
        return zq.code_at_end(loop, [f"v(a_{prefix}{bit})" for bit in range(width - 1, -1, -1)],
                              corner.vdd)

    result = {
        "done":    zq.level_at_end(loop["v(a_done)"], corner.vdd, "done"),
        "busy":    zq.level_at_end(loop["v(a_busy)"], corner.vdd, "busy"),
        "error":   code("error", 3),
        "pd_code": code("pd_code", 5),
        "pu_code": code("pu_code", 5),
    }
    if not result["done"] or result["busy"]:
        raise BenchError(f"calibration still running at {STOP_NS:g} ns (done {result['done']}, "
                         f"busy {result['busy']})")
    if result["error"]:
        raise BenchError(f"calibration ended with error code {result['error']}")
    return result


# ============================================================================
# Units at the calibrated codes
# ============================================================================

def unit_ohms(corner, pd_code, pu_code):
    """Six pull-down units at 0.6 V and four ODT units at 0.84 V, in parallel."""
    lines = [f"vvdd vdd 0 {corner.vdd:g}", f"vvddq vddq 0 {corner.vddq:g}",
             f"vpd pd_pad 0 {DRIVER_PAD_V:g}", f"vodt odt_pad 0 {ODT_PAD_V:g}"]
    for unit in range(DRIVER_UNITS):
        lines.append(f"xpd{unit} pd_pad vdd {code_nodes(pd_code)} vddq 0 tx_pd_unit")
    for unit in range(ODT_UNITS):
        lines.append(f"xodt{unit} odt_pad vdd {code_nodes(pu_code)} vddq 0 odt_unit")
    control = "op\nlet pd_amps = i(vpd)\nprint pd_amps\nlet odt_amps = i(vodt)\nprint odt_amps"
    path = deck(corner, "zq_units.sp", "driver and termination at the calibrated codes",
                "\n".join(lines), control)
    _, values = ngspice.run(path, corner.folder)
    for name in ("pd_amps", "odt_amps"):
        if name not in values:
            raise BenchError(f"zq_units.sp printed no {name}")

    return zq.unit_group_ohms(values["pd_amps"], values["odt_amps"], corner.vddq,
                              DRIVER_PAD_V, ODT_PAD_V)


# ============================================================================
# Model codes
# ============================================================================

def model_codes(corner):
    """The lane model's ZQ codes from its own unit runs at this corner, and the runs."""
    units = blocks.units(corner)
    return parameters.zq_codes(units, corner.vddq), units


def nearer_codes(units, vddq, offset_mv, pd_found):
    """Pull-down code nearest the pad crossing, and the ODT code nearest the inner
    crossing with the pull-down replica at the loop's own code."""
    half = 0.5 * vddq * 1e3 + offset_mv
    pd = np.array(units["pd_ohm_0v6"], dtype=float)
    odt = np.array(units["odt_ohm_0v6"], dtype=float)
    if not 0 <= pd_found < pd.size:
        raise BenchError(f"pull-down code {pd_found} is outside the unit runs")
    pad_node = 1e3 * vddq * pd / (REFERENCE_OHM + pd)
    inner = 1e3 * vddq * pd[pd_found] / (odt + pd[pd_found])
    return int(np.argmin(abs(pad_node - half))), int(np.argmin(abs(inner - half)))


def nearer_misses(found, nearer):
    """How many of the loop's (pd, pu) codes are not the nearer code (0 to 2)."""
    if len(found) != 2 or len(nearer) != 2:
        raise BenchError(f"codes must be (pd, pu) pairs, got {found} and {nearer}")
    return sum(int(a != b) for a, b in zip(found, nearer))


# ============================================================================
# Comparator offset
# ============================================================================

def comparator_offset_mv(corner):
    """Input offset of one zq_comp on its first decision, by bisection.

    The input is driven through 120 ohm, the impedance of the pad node.
    The kit's mismatch is not in the corner models, so this is the
    systematic part of the offset and of the divider's ratio.
    """
    half = corner.vddq / 2
    body = f"""vvdd  vdd  0 {corner.vdd:g}
vvddq vddq 0 {corner.vddq:g}
vin   src 0 {half:g}
rin   src in 120
vclk  clk_src 0 pulse(0 {corner.vdd:g} {OFFSET_CLOCK_NS:g}n 100p 100p 4.9n 10n)
rclk  clk_src clk 1k
xc    in clk q vdd vddq 0 zq_comp
cq    q 0 5f
"""
    control = f"""let low = {-OFFSET_SPAN_V:g}
let high = {OFFSET_SPAN_V:g}
let ends_ok = 0
let trial = 0
while trial < {OFFSET_STEPS + 2}
  if trial = 0
    let offset = low
  else
    if trial = 1
      let offset = high
    else
      let offset = (low + high) / 2
    end
  end
  let vin_now = {half:.6f} + offset
  alter vin dc = $&vin_now
  tran 5p {OFFSET_CLOCK_NS + OFFSET_DECIDE_NS:g}n 0 {OFFSET_STEP_PS:g}p
  let decision = v(q)[length(v(q)) - 1]
  if trial = 0
    if decision < {corner.vdd / 2:g}
      let ends_ok = ends_ok + 1
    end
  else
    if trial = 1
      if decision > {corner.vdd / 2:g}
        let ends_ok = ends_ok + 1
      end
    else
      if decision > {corner.vdd / 2:g}
        let high = offset
      else
        let low = offset
      end
    end
  end
  destroy all
  let trial = trial + 1
end
let offset_mv = 500 * (low + high)
print ends_ok
print offset_mv"""
    path = deck(corner, "zq_offset.sp", "zq_comp input offset by bisection", body, control)
    _, values = ngspice.run(path, corner.folder)
    if values.get("ends_ok") != 2:
        raise BenchError(f"zq_comp does not flip within +-{OFFSET_SPAN_V * 1e3:g} mV")
    if "offset_mv" not in values:
        raise BenchError("zq_offset.sp printed no offset_mv")
    return values["offset_mv"]


# ============================================================================
# Main
# ============================================================================

def main(arguments):
    if arguments not in ([], ["offset"]):
        raise BenchError(f"unknown arguments {arguments} (none, or 'offset' for the comparator alone)")
    corner = Corner(["zq_comp"] if arguments else CELLS)
    figures = {}
    if not arguments:
        report = run_loop(corner)
        driver, odt = unit_ohms(corner, report["pd_code"], report["pu_code"])
        model, units = model_codes(corner)
        found = (report["pd_code"], report["pu_code"])
        figures.update(pd_code=report["pd_code"], pu_code=report["pu_code"],
                       driver_ohm=driver, odt_ohm=odt,
                       model_pd_code=model[0], model_pu_code=model[1],
                       model_code_error=zq.code_error(found, model))
    figures["comp_offset_mv"] = comparator_offset_mv(corner)

    # each code against the nearer of the two at its crossing, at the measured offset
    if not arguments:
        nearer = nearer_codes(units, corner.vddq, figures["comp_offset_mv"], found[0])
        figures.update(nearer_pd_code=nearer[0], nearer_pu_code=nearer[1],
                       nearer_code_misses=nearer_misses(found, nearer))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, ModelError, ngspice.SimulationError, waves.WaveformError, zq.ZqError,
            ValueError) as error:
        print(f"zq bench failed: {error}", file=sys.stderr)
        sys.exit(1)
