#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ibis.py : IBIS tables at one corner, checked against the .ibs
# ----------------------------------------------------------------------------

import json
import os
import resource
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from spicebench import ngspice
from spicebench.corner import Corner, CornerError, locked_corners
from ibis import ibs, tables
from ibis.tables import TableError
from model import bench as model_bench
from model.decks import BenchError as ModelBenchError

ROOT = Path(__file__).resolve().parent.parent

CELLS = ["tx_predrv", "tx_pd_unit", "odt_unit", "pad_esd", "rx_esd"]
COMMITTED = ROOT / "ibis" / ibs.FILE_NAME
AMI = ROOT / "ibis" / ibs.AMI_FILE

FALL_START = 1.0e-9                     # input edges of the edge deck
RISE_START = 4.04e-9
VREF_SHARE = 0.70
GROUND_COLUMNS = ["v(pad)", "i(vson)", "i(vsoff)", "i(vsodt)", "i(vqon)", "i(vqoff)",
                  "i(vqodt)", "i(vpad)"]
RAIL_NAMES = {"v(pad)": "pad", "i(vson)": "gnd_on", "i(vsoff)": "gnd_off", "i(vsodt)": "gnd_odt",
              "i(vqon)": "vddq_on", "i(vqoff)": "vddq_off", "i(vqodt)": "vddq_odt",
              "i(vpad)": "source"}


class BenchError(RuntimeError):
    """Bad input to the ibis bench."""


# ============================================================================
# Codes from the logic on the model
# ============================================================================

def trained_codes(corner):
    """Pull-down and ODT codes of the logic's ZQ calibration on the committed model of the corner.

    The later training steps leave both codes as ZQ set them, so the calibration runs alone.
    """
    parameters = ROOT / "model" / "parameters" / f"{corner.name}.json"
    if not parameters.is_file():
        raise BenchError(f"{parameters.relative_to(ROOT)} is missing")
    described = json.loads(parameters.read_text())["corner"]
    if (described["name"] != corner.name or abs(described["vddq"] - corner.vddq) > 1e-6
            or abs(described["temp"] - corner.temp) > 1e-6):
        raise BenchError(f"{parameters.name} describes {described}, not this corner")
    try:
        codes = model_bench.train(corner, parameters, zq_only=True)["codes"]
    except ModelBenchError as error:
        raise BenchError(str(error)) from None
    for name in ("pd", "odt"):
        if not 0 <= int(codes[name]) <= 31:
            raise BenchError(f"code {name} = {codes[name]} is outside 0 to 31")
    return {"pd": int(codes["pd"]), "odt": int(codes["odt"])}


# ============================================================================
# Decks
# ============================================================================

def code_sources(codes):
    lines = []
    for prefix, code in (("p", codes["pd"]), ("o", codes["odt"])):
        for bit in range(4, -1, -1):
            level = "{vdd}" if (code >> bit) & 1 else "0"
            lines.append(f"v{prefix}{bit} {prefix}{bit} 0 {level}")
    return "\n".join(lines)


def pad_sweeps(corner, codes):
    """Both pad sweeps and the two pad capacitances."""
    step = tables.VOLT_STEP
    power_pads = corner.vddq - tables.CLAMP_VOLTS
    deck = corner.write_deck("ibis_iv.sp", "ibis_iv.sp", {
        "CODES": code_sources(codes),
        "GROUND_START": f"{tables.IV_VOLTS[0]:.4f}",
        "GROUND_STOP": f"{tables.IV_VOLTS[-1] + step / 2:.4f}",
        "POWER_START": f"{power_pads.min():.4f}",
        "POWER_STOP": f"{power_pads.max() + step / 2:.4f}",
        "VREF": f"{VREF_SHARE * corner.vddq:.4f}"})
    _, values = ngspice.run(deck, corner.folder, outputs=("ibis_iv_ground.txt", "ibis_iv_power.txt"))
    sweeps = []
    for name in ("ibis_iv_ground.txt", "ibis_iv_power.txt"):
        columns = tables.read_columns(corner.folder / name, GROUND_COLUMNS)
        sweep = {RAIL_NAMES[key]: value for key, value in columns.items()}
        tables.check_balance(sweep["source"], [sweep[rail] for rail in sweep
                                               if rail not in ("pad", "source")])
        sweeps.append(sweep)
    for name in ("c_off_imag", "c_odt_imag"):
        if name not in values:
            raise BenchError(f"ibis_iv printed no {name}")
    c_comp = {ibs.WRITE: tables.capacitance(values["c_off_imag"]),
              ibs.READ: tables.capacitance(values["c_odt_imag"])}
    return sweeps[0], sweeps[1], c_comp


def edges(corner, codes, fixture):
    """Falling and rising pad waveforms into 50 ohm to the fixture voltage."""
    share = ibs.FIXTURE_SHARE[fixture]
    out = f"ibis_edges_{fixture}.txt"
    deck = corner.write_deck("ibis_edges.sp", f"ibis_edges_{fixture}.sp", {
        "CODES": code_sources(codes), "FIXTURE": f"vddq*{share:g}", "OUT": out})
    ngspice.run(deck, corner.folder, outputs=(out,))
    columns = tables.read_columns(corner.folder / out, ["time", "v(pad)"])
    return {"falling": tables.sample(columns["time"], columns["v(pad)"], FALL_START),
            "rising": tables.sample(columns["time"], columns["v(pad)"], RISE_START)}


# ============================================================================
# Load check of the committed view
# ============================================================================

def load_check(corner):
    """Problems from loading the committed .ibs, the .ami and a fresh library build."""
    try:
        from ibis import ami
    except ImportError as error:
        raise BenchError(f"the receiver library's build and load check cannot run: {error}") from None
    folder = corner.folder / "load"
    folder.mkdir(exist_ok=True)
    for path in (COMMITTED, AMI):
        if not path.is_file():
            raise BenchError(f"{path.relative_to(ROOT)} is missing")
        shutil.copy(path, folder / path.name)
    library = Path(ami.build(folder))
    if library.parent.resolve() != folder.resolve() or library.name != ibs.LIBRARY:
        raise BenchError(f"the build gave {library}, not {ibs.LIBRARY} in {folder}")
    return ibs.load_problems(folder / ibs.FILE_NAME, ami)


# ============================================================================
# Main
# ============================================================================

def main():
    try:
        corner = Corner(CELLS, names=locked_corners())
    except CornerError as error:
        raise BenchError(str(error)) from None
    corner.process = os.environ.get("SIGNOFF_PROCESS", "")
    try:
        corner.temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_TEMP is not set to a number") from None
    report = {}
    print(f"ibis bench at {corner.name}: the logic's codes on the model, then the pad I-V "
          f"and edge benches, compared with {COMMITTED.relative_to(ROOT)}")

    # codes, then the three decks, two at a time
    codes = trained_codes(corner)
    report.update(pd_code=codes["pd"], odt_code=codes["odt"])
    with ThreadPoolExecutor(max_workers=2) as pool:
        sweep_job = pool.submit(pad_sweeps, corner, codes)
        edge_jobs = {fixture: pool.submit(edges, corner, codes, fixture)
                     for fixture in ibs.FIXTURE_SHARE}
        ground, power, c_comp = sweep_job.result()
        waves = {fixture: job.result() for fixture, job in edge_jobs.items()}

    # tables of this corner
    found = tables.iv_tables(ground, power, corner.vddq)
    for fixture, pair in waves.items():
        for edge, wave in pair.items():
            found[f"{edge}_{fixture}"] = wave
    ramp = tables.ramp(waves["vddq"]["rising"], waves["vddq"]["falling"])
    data = {"corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                       "vddq": corner.vddq, "temp": corner.temp},
            "codes": codes, "c_comp": c_comp, "ramp": ramp,
            "tables": {name: [float(value) for value in values] for name, values in found.items()}}
    (corner.folder / "tables.json").write_text(json.dumps(data, indent=1) + "\n")

    pad_low = 0.6
    report.update(
        pulldown_ohm=tables.ohms_at(tables.IV_VOLTS, found["pulldown"], pad_low),
        odt_ohm=-tables.ohms_at(tables.CLAMP_VOLTS, found["read_power_clamp"],
                                corner.vddq - 0.84),
        c_comp_write_ff=1e15 * c_comp[ibs.WRITE], c_comp_read_ff=1e15 * c_comp[ibs.READ],
        ramp_rise_ps=ramp["rising"][1], ramp_fall_ps=ramp["falling"][1],
        ramp_dv_mv=1e3 * ramp["rising"][0])
    report["vt_iv_low_error_mv"] = max(
        1e3 * abs(found[f"falling_{fixture}"][-1]
                  - tables.settled_low(found, corner.vddq, share * corner.vddq))
        for fixture, share in ibs.FIXTURE_SHARE.items())

    # against the committed file's column of this corner
    if not COMMITTED.is_file():
        raise BenchError(f"{COMMITTED.relative_to(ROOT)} is missing; the tables are in "
                         f"{corner.folder / 'tables.json'}")
    text = COMMITTED.read_text()
    errors = ibs.compare(found, ibs.parse_tables(text), ibs.CORNER_COLUMN[corner.name])
    report.update({f"error_pct_{name}": value for name, value in errors.items()})
    report["table_error_pct"] = ibs.worst(errors)[1]
    report["corners"] = ibs.corner_count(text)

    for name, value in report.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()

    # the .ami and its library are loaded with the file at typical only
    if corner.name == "typical":
        problems = load_check(corner)
        for problem in problems:
            print(f"load: {problem}")
        print(f"load_errors = {len(problems)}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    print(f"cpu_s = {cpu:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TableError, ngspice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"ibis bench failed: {error}", file=sys.stderr)
        sys.exit(1)
