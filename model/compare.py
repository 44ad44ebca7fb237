# ----------------------------------------------------------------------------
# compare.py : model side of the lane bench's comparison
# ----------------------------------------------------------------------------

import json
import os

from model import figures, parameters
from model.decks import Corner
from model.lane import LaneModel


def measure_and_model(corner=None):
    """Block runs at the signoff corner; returns the model's parameters.

    The corner is read from the bench's environment, so the lane bench's own
    corner object may be passed. The parameters are also written to the run
    folder as parameters.json.
    """
    corner = Corner(os.environ)
    values, check = parameters.measure(corner)
    (corner.folder / "parameters.json").write_text(json.dumps(values, indent=1) + "\n")
    (corner.folder / "check.json").write_text(json.dumps(check) + "\n")
    return values


def model_eye(values, bits, neighbours, codes):
    """Model eye height (mV) and width (UI) at the slicer input on one burst pattern.

    bits is the DQ burst (bit 0 first) and neighbours the two neighbours'
    bursts on the channel's lines n1 and n2. Only the ODT code and the DQ pin's
    Vref code (codes["vref"], a number or the eight pins' list, pin 0 taken)
    shape the slicer input. The eye is measured as the lane bench measures
    the transistor eye, on the same bits.
    """
    lane = LaneModel(values)
    vref = codes["vref"]
    vref = int(vref[0]) if isinstance(vref, (list, tuple)) else int(vref)
    return figures.replay_eye(lane, bits, list(neighbours), vref, int(codes["odt"]))


def error_pct(model, transistor):
    """100 |model - transistor| / transistor."""
    if transistor == 0:
        raise ValueError("the transistor figure is zero, so no relative error exists")
    return 100.0 * abs(model - transistor) / abs(transistor)


def comparison(values, bits, neighbours, codes, transistor_height_mv, transistor_width_ui):
    """Model eye on the transistor burst's pattern and its errors against the transistor eye.

    Returns the figures under the names that the lane bench prints.
    """
    height, width = model_eye(values, bits, neighbours, codes)
    return {"model_eye_height_mv": height, "model_eye_width_ui": width,
            "model_height_error_pct": error_pct(height, transistor_height_mv),
            "model_width_error_pct": error_pct(width, transistor_width_ui)}
