# ----------------------------------------------------------------------------
# parameters.py : the model's parameters from one corner's block runs
# ----------------------------------------------------------------------------

import resource
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import blocks

GENERATOR = "make model-parameters (python3 -m benches.model_bench under signoff sim, one run a corner)"
NOTE = ("Generated file, do not edit. Every figure comes from a block run at the corner, "
        "except the entries under 'design' and 'mismatch', which are design values and "
        "assumptions.")

MISMATCH_SEED = 8
SKEW_SIGMA_PS = 4.0
OFFSET_SIGMA_MV = 3.0
SLICER_GUESS_MV_PER_CODE = 5.5          # trim step near code 0, starts each search
RUNS_AT_ONCE = 2

DESIGN = {
    "ui_ps":                625.0,
    "dram_ohm":             40.0,
    "dram_edge_ps":         80.0,
    "zq_reference_ohm":     240.0,
    "preamble_edges":       8,
    "preamble_static_ps":   1250.0,
    "gate_step_ps":         312.5,
    "gate_codes":           16,
    "dram_read_latency_ck": 16,
    "random_jitter_ps_rms": 5.0,
    "ber_target":           1e-12,
}


def mismatch():
    """Fixed-seed departures of the seven pins that are not simulated as transistors."""
    generator = np.random.default_rng(MISMATCH_SEED)
    skew = np.round(generator.normal(0.0, SKEW_SIGMA_PS, 8), 2)
    even = np.round(generator.normal(0.0, OFFSET_SIGMA_MV, 8), 2)
    odd = np.round(generator.normal(0.0, OFFSET_SIGMA_MV, 8), 2)
    skew[0] = even[0] = odd[0] = 0.0
    return {"note": (f"design assumption, not a measurement: pin 0 is the transistor lane; pins "
                     f"1 to 7 get skews of {SKEW_SIGMA_PS:g} ps rms and slicer offsets of "
                     f"{OFFSET_SIGMA_MV:g} mV rms at the slicer input, seed {MISMATCH_SEED}"),
            "pin_skew_ps": skew.tolist(),
            "slicer_offset_mv": {"even": even.tolist(), "odd": odd.tolist()}}


def zq_codes(units, vddq, offset_mv=0.0, reference_ohm=240.0):
    """Pull-down code nearest the pad-node crossing, then the ODT code nearest the inner one."""
    half = 0.5 * vddq * 1e3 + offset_mv
    pd = np.array(units["pd_ohm_0v6"])
    odt = np.array(units["odt_ohm_0v6"])
    pad_node = 1e3 * vddq * pd / (reference_ohm + pd)
    pd_code = int(np.argmin(abs(pad_node - half)))
    inner = 1e3 * vddq * pd[pd_code] / (odt + pd[pd_code])
    return pd_code, int(np.argmin(abs(inner - half)))


def read_gate(opening):
    """The gate cell's measured opening and the bench DRAM's read alignment against it (ps).

    The bench DRAM starts its one-tCK static preamble dram_read_latency_ck tCK
    after the read command's word-clock edge, so its first toggling edge leaves
    the DRAM one tCK later. The alignment is that launch less the gate's opening
    at code 0, both counted from the command's edge.
    """
    tck_ps = 2 * DESIGN["ui_ps"]
    first_toggle = (DESIGN["dram_read_latency_ck"] + 1) * tck_ps
    return {**opening, "read_alignment_ps": first_toggle - opening["open_after_command_ps"]}


def measure(corner):
    """Every block run of the model at the corner.

    Returns the parameters and, apart, the transistor check run that the model
    is held against.
    """
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        units_job = pool.submit(blocks.units, corner)
        comparator_job = pool.submit(blocks.zq_comparator, corner)
        vref_job = pool.submit(blocks.vref_ladder, corner)
        units = units_job.result()
        comparator_mv = comparator_job.result()
        pd_code, odt_code = zq_codes(units, corner.vddq, comparator_mv)

        preamp_job = pool.submit(blocks.preamp, corner, odt_code)
        injection_jobs = {line: pool.submit(blocks.injection, corner, odt_code, pd_code, line,
                                            f"inject_{line}")
                          for line in ("dq", "n1")}
        preamp = preamp_job.result()
        slicer_job = pool.submit(blocks.slicer_thresholds, corner, preamp["output_cm_v"],
                                 SLICER_GUESS_MV_PER_CODE)
        strobe_job = pool.submit(blocks.strobe_path, corner, blocks.STROBE_PROBE_CODES)
        injection_jobs.update({line: pool.submit(blocks.injection, corner, odt_code, pd_code,
                                                 line, f"inject_{line}")
                               for line in ("n2", "dqs")})
        drift_job = pool.submit(blocks.strobe_path, corner, blocks.DRIFT_CODES,
                                corner.header_at(corner.other_temp), "strobe_drift")
        startup_job = pool.submit(blocks.startup, corner, odt_code)
        gate_job = pool.submit(blocks.gate_opening, corner)
        vref_v = vref_job.result()
        check_job = pool.submit(blocks.dq_check, corner, odt_code, pd_code,
                                vref_v[blocks.VREF_MID_CODE])

        injections = {line: job.result() for line, job in injection_jobs.items()}
        even, odd, conv = strobe_job.result()
        drift_even, drift_odd, _ = drift_job.result()
        slicer = slicer_job.result()
        startup = startup_job.result()
        check = check_job.result()
        gate = gate_job.result()

    even_table, even_error = blocks.code_table(even)
    odd_table, odd_error = blocks.code_table(odd)
    channel = {"sample_ps": blocks.STEP_SAMPLE * 1e12, "odt_code": odt_code, "pd_code": pd_code,
               "injection_a": blocks.INJECTION_AMPS,
               "dq_dram": injections["dq"]["dq_dram"], "dq_pad": injections["dq"]["dq"],
               "n1_pad": injections["n1"]["dq"], "n2_pad": injections["n2"]["dq"],
               "dqs_dram": injections["dqs"]["dqs_t_dram"], "dqs_pad": injections["dqs"]["dqs_t"]}
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    parameters = {
        "generator": GENERATOR,
        "note": NOTE,
        "corner": corner.describe(),
        "design": dict(DESIGN),
        "mismatch": mismatch(),
        "units": units,
        "zq": {"comparator_offset_mv": comparator_mv,
               "comparator_note": "offset of the schematic zq_comp at the corner, without "
                                  "mismatch, against VDDQ/2",
               "pd_code": pd_code, "odt_code": odt_code},
        "vref_v": vref_v,
        "preamp": preamp,
        "channel": channel,
        "slicer": {"measured_mv": {str(code): mv for code, mv in slicer.items()},
                   "threshold_mv": blocks.slicer_table(slicer)},
        "strobe": {"even_ps": even_table.tolist(), "odd_ps": odd_table.tolist(),
                   "measured_even_ps": {str(c): v for c, v in even.items()},
                   "measured_odd_ps": {str(c): v for c, v in odd.items()},
                   "superposition_error_ps": max(abs(even_error), abs(odd_error)),
                   "conv_ps": conv,
                   "drift": {"temp": corner.other_temp,
                             "even_ps": {str(c): v for c, v in drift_even.items()},
                             "odd_ps": {str(c): v for c, v in drift_odd.items()}}},
        "startup": startup,
        "gate": read_gate(gate),
        "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
    }
    return parameters, check
