# ----------------------------------------------------------------------------
# ibs.py : write, read and compare the byte's IBIS file
# ----------------------------------------------------------------------------

import logging
import math
import re

import numpy as np

from ibis.tables import CLAMP_VOLTS, IV_VOLTS, TIME_PS, TableError

FILE_NAME = "abbot_pod.ibs"
COMPONENT = "abbot_pod_byte"
WRITE = "dq_write_40"
READ = "dq_read_odt60"
STROBE_READ = "dqs_read_odt60"
LIBRARY = "abbot_pod_rx_x86_64.so"
AMI_FILE = "abbot_pod_rx.ami"

COLUMNS = ("typ", "min", "max")
CORNER_COLUMN = {"typical": "typ", "slow": "min", "fast": "max"}

# short name: model, keyword, fixture
TABLES = {
    "pulldown":          (WRITE, "Pulldown", None),
    "write_gnd_clamp":   (WRITE, "GND Clamp", None),
    "write_power_clamp": (WRITE, "POWER Clamp", None),
    "falling_vddq":      (WRITE, "Falling Waveform", "vddq"),
    "rising_vddq":       (WRITE, "Rising Waveform", "vddq"),
    "falling_half":      (WRITE, "Falling Waveform", "half"),
    "rising_half":       (WRITE, "Rising Waveform", "half"),
    "read_gnd_clamp":    (READ, "GND Clamp", None),
    "read_power_clamp":  (READ, "POWER Clamp", None),
    "strobe_gnd_clamp":  (STROBE_READ, "GND Clamp", None),
    "strobe_power_clamp": (STROBE_READ, "POWER Clamp", None),
}
TABLE_NAMES = {value: key for key, value in TABLES.items()}

# The strobe pins have the DQ cells, so their read model repeats the DQ read tables.
TABLE_SOURCE = {"strobe_gnd_clamp": "read_gnd_clamp", "strobe_power_clamp": "read_power_clamp"}
MODEL_SOURCE = {STROBE_READ: READ}
TABLE_KEYWORDS = {"Pulldown", "GND Clamp", "POWER Clamp", "Rising Waveform", "Falling Waveform"}
FIXTURE_SHARE = {"vddq": 1.0, "half": 0.5}

SUFFIX = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)([TGMkmunpf]?)[a-zA-Z]*$")

PIN_ROWS = ([(f"DQ{pin}", f"DQ{pin}", "dq") for pin in range(8)]
            + [("DQSt", "DQS_t", "dqs"), ("DQSc", "DQS_c", "dqs"),
               ("VDDQ", "VDDQ", "POWER"), ("VDD", "VDD", "POWER"), ("VSS", "VSS", "GND")])

VREF_SHARE = 0.70                       # the Vref ladder's nominal code, as a share of VDDQ
VIN_MARGIN = 0.015                      # residual offset limit after trim, referred to the pad
PAD_CHANNEL_F = 200e-15                 # pad and ESD capacitance that the channel places at each end


def x_axis(name):
    keyword = TABLES[name][1]
    if keyword == "Pulldown":
        return IV_VOLTS
    if keyword.endswith("Clamp"):
        return CLAMP_VOLTS
    return TIME_PS * 1e-12


# ============================================================================
# Numbers
# ============================================================================

def number(text):
    """An IBIS number (scale suffix and unit letters allowed); NaN for NA."""
    if text.upper() == "NA":
        return math.nan
    match = NUMBER.match(text)
    if match is None:
        raise TableError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIX.get(match[4], 1.0)


# ============================================================================
# Writing
# ============================================================================

def columns_of(corners, pick):
    """typ, min and max values of one figure from the corners' data."""
    by_column = {CORNER_COLUMN[name]: data for name, data in corners.items()}
    missing = [column for column in COLUMNS if column not in by_column]
    if missing:
        raise TableError(f"no corner for the {', '.join(missing)} column")
    return [pick(by_column[column]) for column in COLUMNS]


def provenance(column, data):
    corner = data["corner"]
    return (f"{column} column: corner {corner['name']} ({corner['process']}, {corner['vddq']:.2f} V, "
            f"{corner['temp']:g} C), codes pd {data['codes']['pd']} odt {data['codes']['odt']}, "
            f"bench ibis")


def source_of(name):
    """The bench table that a file table is written from."""
    return TABLE_SOURCE.get(name, name)


def table_lines(name, corners):
    model, keyword, fixture = TABLES[name]
    values = columns_of(corners, lambda data: np.asarray(data["tables"][source_of(name)], dtype=float))
    axis = x_axis(name)
    lines = [f"[{keyword}]"]
    if fixture is not None:
        share = FIXTURE_SHARE[fixture]
        volts = columns_of(corners, lambda data: share * data["corner"]["vddq"])
        lines += ["R_fixture = 50", f"V_fixture = {volts[0]:.3g}",
                  f"V_fixture_min = {volts[1]:.3g}", f"V_fixture_max = {volts[2]:.3g}",
                  "| time        V(typ)       V(min)       V(max)"]
        for index, time in enumerate(axis):
            lines.append(f"{time * 1e12:.0f}p".ljust(12) + "".join(f"{column[index]:<13.6f}"
                                                            for column in values).rstrip())
    else:
        lines.append("| voltage     I(typ)         I(min)         I(max)")
        for index, volts in enumerate(axis):
            lines.append(f"{volts:<+8.2f}    " + "".join(f"{column[index]:<+15.6e}"
                                                        for column in values).rstrip())
    for column in values:
        if column.shape != axis.shape:
            raise TableError(f"{model} [{keyword}] has {column.size} points, not {axis.size}")
    return lines


def model_lines(model, corners):
    vddq = columns_of(corners, lambda data: data["corner"]["vddq"])
    temps = columns_of(corners, lambda data: data["corner"]["temp"])
    measured = MODEL_SOURCE.get(model, model)
    c_comp = sorted(columns_of(corners, lambda data: data["c_comp"][measured]))
    c_typ = corners["typical"]["c_comp"][measured]
    vinl = [VREF_SHARE * volts - VIN_MARGIN for volts in vddq]
    vinh = [VREF_SHARE * volts + VIN_MARGIN for volts in vddq]
    lines = [f"[Model]        {model}"]
    if model == WRITE:
        lines += ["Model_type     I/O_open_drain", "Polarity       Non-Inverting"]
    else:
        lines += ["Model_type     Input"]
    lines += [f"Vinl = {vinl[0]:.3f}", f"Vinh = {vinh[0]:.3f}"]
    if model == WRITE:
        lines += [f"Vmeas = {VREF_SHARE * vddq[0]:.3f}", "Vref = 1.2", "Rref = 50", "Cref = 0"]
    lines += ["| variable     typ          min          max",
              f"C_comp         {c_typ * 1e12:.4f}p      {c_comp[0] * 1e12:.4f}p      "
              f"{c_comp[2] * 1e12:.4f}p",
              "",
              "[Model Spec]",
              "| subparameter typ          min          max",
              f"Vinh           {vinh[0]:.3f}        {vinh[1]:.3f}        {vinh[2]:.3f}",
              f"Vinl           {vinl[0]:.3f}        {vinl[1]:.3f}        {vinl[2]:.3f}",
              "",
              "| variable            typ          min          max",
              f"[Temperature Range] {temps[0]:<12g} {temps[1]:<12g} {temps[2]:g}",
              f"[Voltage Range]     {vddq[0]:<12.2f} {vddq[1]:<12.2f} {vddq[2]:.2f}",
              ""]
    if model == READ:
        lines += ["[Algorithmic Model]",
                  f"Executable     Linux_gcc_64   {LIBRARY}   {AMI_FILE}",
                  "[End Algorithmic Model]", ""]
        names = ["read_gnd_clamp", "read_power_clamp"]
    elif model == STROBE_READ:
        names = ["strobe_gnd_clamp", "strobe_power_clamp"]
    else:
        names = ["pulldown", "write_gnd_clamp", "write_power_clamp"]
    for name in names:
        lines += table_lines(name, corners) + [""]
    if model == WRITE:
        ramps = columns_of(corners, lambda data: data["ramp"])
        lines += ["[Ramp]", "| variable  typ                min                max"]
        for edge, label in (("rising", "dV/dt_r"), ("falling", "dV/dt_f")):
            lines.append(f"{label}     " + "".join(
                f"{ramp[edge][0]:.4f}/{ramp[edge][1]:.2f}p".ljust(19) for ramp in ramps).rstrip())
        lines += ["R_load = 50", ""]
        for name in ("falling_vddq", "rising_vddq", "falling_half", "rising_half"):
            lines += table_lines(name, corners) + [""]
    return lines


def format_ibs(corners, generator):
    """The .ibs text from the ibis bench's data of the three corners."""
    rule = "|" + "-" * 77
    lines = [rule, f"| {FILE_NAME} : IBIS view of the DQ byte slice", rule,
             "| Generated file, do not edit. Written from the ibis bench's tables of",
             f"| the typical, slow and fast corners by {generator}.", "",
             "[IBIS Ver]      7.0",
             f"[File Name]     {FILE_NAME}",
             "[File Rev]      1.0",
             "[Source]        ngspice transistor benches of the schematic cells tx_predrv,",
             "                tx_pd_unit and odt_unit with estimated wire loads, IHP SG13G2,",
             "                one run of the ibis bench a corner.",
             "[Notes]",
             "DQ0 to DQ7 and the strobe pair DQS_t, DQS_c share one driver and one",
             "termination design, so every pin selects between the same two models.",
             "The write model is the 40 ohm pull-down of six units with the termination",
             "off. The read model is the receiver with the termination on. The tables",
             "are taken at the pull-down and ODT codes that the byte's logic found on",
             "the lane model of each corner.",
             "Each min and max table column holds the slow and fast corner, and each",
             "typ column the typical corner:"]
    lines += [provenance(column, data)
              for column, data in zip(COLUMNS, columns_of(corners, lambda data: data))]
    lines += ["Each C_comp holds the driver and termination units, their wiring and the",
              "pad's protection diodes. The project's channel model holds the rest of the",
              f"{PAD_CHANNEL_F * 1e15:.0f} fF of pad and ESD capacitance at the controller end (the",
              "protection's own taken out) and the whole of it at the DRAM end, so a",
              "simulation with another channel must add that rest at the pad. The",
              "receiver's input gate is not in C_comp. The waveform tables are taken with",
              "the same pad load as C_comp. Its min and max are the smallest and largest",
              "of the corners.",
              "The package trace is part of the channel model, so [Package] is zero.",
              "The strobe pair is received differentially. Its read model has the DQ",
              "read tables without the DQ receiver's algorithmic model, and its",
              f"threshold is the [Diff Pin] vdiff of {VIN_MARGIN * 1e3:.0f} mV, the residual input offset",
              "that the DQ receivers are held to after trim. The strobe receiver has no",
              "trim, and its offset is not measured.",
              "The channels behind these figures are the project's own models, and no",
              "compliance with a standard is claimed.", "",
              f"[Component]     {COMPONENT}",
              "[Manufacturer]  abbot-pod project",
              "[Package]",
              "| variable     typ          min          max",
              "R_pkg          0            NA           NA",
              "L_pkg          0            NA           NA",
              "C_pkg          0            NA           NA", "",
              "[Pin]  signal_name  model_name"]
    lines += [f"{pin:<6} {signal:<12} {model}" for pin, signal, model in PIN_ROWS]
    lines += ["",
              "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max",
              f"DQSt        DQSc     {VIN_MARGIN * 1e3:.0f}mV   0           NA          NA", "",
              "| The termination is carried in [POWER Clamp] of a read model chosen by",
              "| [Model Selector], the form that simulators of DDR-style I/O expect.",
              "[Model Selector] dq",
              f"{WRITE:<16} write, 40 ohm pull-down, termination off",
              f"{READ:<16} read, 60 ohm termination to VDDQ", "",
              "[Model Selector] dqs",
              f"{WRITE:<16} strobe write, 40 ohm pull-down, termination off",
              f"{STROBE_READ:<16} strobe read, 60 ohm termination to VDDQ, differential", ""]
    lines += model_lines(WRITE, corners)
    lines += model_lines(READ, corners)
    lines += model_lines(STROBE_READ, corners)
    lines += ["[End]"]
    return "\n".join(lines) + "\n"


# ============================================================================
# Reading
# ============================================================================

def parse_tables(text):
    """Every I-V and V-T table of the file, by short name, with its x axis and columns."""
    found = {}
    model = None
    voltage_typ = {}
    current = None

    def close():
        if current is None:
            return
        rows = np.array(current["rows"], dtype=float).reshape(-1, 4)
        if rows.shape[0] < 2:
            raise TableError(f"{current['model']} [{current['keyword']}] has fewer than two rows")
        current["x"] = rows[:, 0]
        for index, column in enumerate(COLUMNS, start=1):
            current[column] = rows[:, index]

    tables = []
    for number_line, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("|", 1)[0].rstrip()
        if not line.strip():
            continue
        keyword = re.match(r"^\[([^\]]+)\]\s*(.*)$", line)
        if keyword:
            close()
            current = None
            name = " ".join(keyword[1].replace("_", " ").split())
            if name.lower() == "model":
                model = keyword[2].split()[0] if keyword[2].split() else None
            elif name.lower() == "voltage range":
                voltage_typ[model] = number(keyword[2].split()[0])
            elif name.lower() in {key.lower() for key in TABLE_KEYWORDS}:
                if model is None:
                    raise TableError(f"line {number_line}: [{name}] outside a [Model]")
                canonical = next(key for key in TABLE_KEYWORDS if key.lower() == name.lower())
                current = {"model": model, "keyword": canonical, "rows": [], "fixture": None}
                tables.append(current)
            continue
        if current is None:
            continue
        fields = line.split()
        if fields[0].lower().startswith(("r_fixture", "v_fixture", "c_fixture", "l_fixture",
                                         "r_dut", "l_dut", "c_dut")):
            setting = re.match(r"^(\w+)\s*=?\s*(\S+)$", line.strip())
            if setting is None:
                raise TableError(f"line {number_line}: garbled fixture line {line.strip()!r}")
            if setting[1].lower() == "v_fixture":
                current["fixture"] = number(setting[2])
            continue
        if len(fields) != 4:
            raise TableError(f"line {number_line}: {len(fields)} fields in a table row, not 4")
        try:
            current["rows"].append([number(field) for field in fields])
        except TableError as error:
            raise TableError(f"line {number_line}: {error}") from None
    close()

    for table in tables:
        fixture = None
        if table["keyword"].endswith("Waveform"):
            vddq = voltage_typ.get(table["model"])
            if table["fixture"] is None or vddq is None:
                raise TableError(f"{table['model']} [{table['keyword']}] has no V_fixture "
                                 f"or its model no [Voltage Range]")
            shares = [name for name, share in FIXTURE_SHARE.items()
                      if abs(table["fixture"] - share * vddq) < 1e-6]
            if len(shares) != 1:
                raise TableError(f"{table['model']} [{table['keyword']}]: V_fixture "
                                 f"{table['fixture']:g} V is not a known fixture")
            fixture = shares[0]
        key = (table["model"], table["keyword"], fixture)
        if key not in TABLE_NAMES:
            raise TableError(f"unexpected table {table['model']} [{table['keyword']}]")
        name = TABLE_NAMES[key]
        if name in found:
            raise TableError(f"{table['model']} [{table['keyword']}] appears twice")
        found[name] = {field: table[field] for field in ("x",) + COLUMNS}
    return found


# ============================================================================
# Comparison
# ============================================================================

def table_error_pct(new, old):
    """Largest difference between two tables, in percent of the old table's span."""
    new = np.asarray(new, dtype=float)
    old = np.asarray(old, dtype=float)
    if new.shape != old.shape:
        raise TableError(f"tables of {new.size} and {old.size} points")
    if not (np.all(np.isfinite(new)) and np.all(np.isfinite(old))):
        raise TableError("a table holds NA, NaN or infinity")
    span = float(np.max(old) - np.min(old))
    if span <= 0:
        raise TableError("the committed table is flat")
    return 100.0 * float(np.max(np.abs(new - old))) / span


def compare(regenerated, committed, column):
    """Error of every regenerated table against the committed file's column, by name."""
    if column not in COLUMNS:
        raise TableError(f"no column {column!r}")
    missing = sorted(set(TABLES) - set(committed))
    if missing:
        raise TableError(f"the file has no table {', '.join(missing)}")
    errors = {}
    for name in TABLES:
        if source_of(name) not in regenerated:
            raise TableError(f"the bench made no table {source_of(name)}")
        axis = x_axis(name)
        if committed[name]["x"].shape != axis.shape or not np.allclose(
                committed[name]["x"], axis, rtol=0, atol=1e-6 * max(1.0, float(np.max(np.abs(axis))))):
            raise TableError(f"{name}: the file's voltage or time points are not the bench's")
        errors[name] = table_error_pct(regenerated[source_of(name)], committed[name][column])
    return errors


def worst(errors):
    """Name and value of the largest error."""
    if not errors:
        raise TableError("no table was compared")
    name = max(errors, key=lambda key: errors[key])
    return name, errors[name]


# ============================================================================
# Corners in the file
# ============================================================================

def corner_count(text):
    """Columns whose every table holds numbers from a named transistor corner of the ibis bench."""
    tables = parse_tables(text)
    missing = sorted(set(TABLES) - set(tables))
    if missing:
        raise TableError(f"the file has no table {', '.join(missing)}")
    named = {}
    for match in re.finditer(r"^(typ|min|max) column: corner (\w+) \(.*\), codes pd \d+ "
                             r"odt \d+, bench ibis\s*$", text, re.M):
        if match[1] in named:
            raise TableError(f"the {match[1]} column is named twice")
        named[match[1]] = match[2]
    if len(set(named.values())) != len(named):
        raise TableError("two columns name the same corner")
    count = 0
    for column in COLUMNS:
        if column not in named or CORNER_COLUMN.get(named[column]) != column:
            continue
        if not all(np.all(np.isfinite(tables[name][column])) for name in TABLES):
            continue
        if column != "typ" and all(np.array_equal(tables[name][column], tables[name]["typ"])
                                   for name in TABLES):
            continue
        count += 1
    return count


# ============================================================================
# Loading in pyibis-ami
# ============================================================================

class _Collector(logging.Handler):
    def __init__(self):
        super().__init__(logging.WARNING)
        self.messages = []

    def emit(self, record):
        self.messages.append(record.getMessage())


def load_problems(ibs_path, ami_module):
    """Errors and warnings from loading the .ibs, its .ami and library in pyibis-ami.

    The .ami and the library must lie beside the .ibs, where the file names
    them. ami_module provides load_errors(ami_file, library_file).
    """
    from pyibisami.ibis.file import IBISModel

    collector = _Collector()
    logger = logging.getLogger("pyibisami")
    logger.addHandler(collector)
    problems = []
    try:
        try:
            ibis = IBISModel(str(ibs_path))
        except Exception as error:                                  # noqa: BLE001
            return [f"pyibis-ami could not load {ibs_path}: {error}"] + collector.messages
        components = ibis.model_dict["components"]
        for component in components.values():
            for pin, (model, _) in component.pins.items():
                if not ibis.get_model_names(model):
                    problems.append(f"pin {pin} names no defined model ({model})")
        amis = [model for model in ibis.model_dict["models"].values() if model.is_ami]
        if not amis:
            problems.append("no model has an [Algorithmic Model]")
        for model in amis:
            library_name, ami_name = model.get_ami_files(is_tx=False)
            if not library_name:
                problems.append(f"{model.mtype} model has no executable for this platform")
                continue
            library = ibis.resolve_file(library_name)
            ami = ibis.resolve_file(ami_name)
            for path in (library, ami):
                if not path.is_file():
                    problems.append(f"{path.name} is not beside the .ibs")
            if library.is_file() and ami.is_file():
                problems += list(ami_module.load_errors(ami, library))
    finally:
        logger.removeHandler(collector)
    return problems + collector.messages
