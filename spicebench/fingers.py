# ----------------------------------------------------------------------------
# fingers.py : parallel MOS fingers of an extracted netlist as one instance
# ----------------------------------------------------------------------------

import re

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# Junction areas and perimeters differ from finger to finger (the outer ones are larger),
# so the merged instance takes their mean, which m multiplies back to their sum.
JUNCTION = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f|a)?$", re.I)


class FingerError(ValueError):
    """An instance line that cannot be read as a MOS device."""


def spice_number(text):
    """Value of a SPICE number with its scale suffix (76f, 0.114p, 2e-6)."""
    found = NUMBER.match(text.strip())
    if not found:
        raise FingerError(f"{text!r} is not a number")
    value = float(found.group(1))
    suffix = (found.group(2) or "").lower()
    return value * SCALE[suffix] if suffix else value


def _device(line, models):
    """(name, [d, g, s, b], model, {key: text}) of a MOS instance line, else None."""
    tokens = line.split()
    if len(tokens) < 6 or not tokens[0].lower().startswith("x") or tokens[5] not in models:
        return None
    parameters = {}
    for token in tokens[6:]:
        key, equals, value = token.partition("=")
        if not equals or not value:
            raise FingerError(f"{line.strip()!r}: {token!r} is not key=value")
        parameters[key.lower()] = value
    return tokens[0], tokens[1:5], tokens[5], parameters


def _oriented(nodes, parameters):
    """Drain and source in name order, with the junction parameters that go with them."""
    drain, gate, source, bulk = nodes
    if drain <= source:
        return (drain, gate, source, bulk), dict(parameters)
    swapped = {JUNCTION.get(key, key): value for key, value in parameters.items()}
    return (source, gate, drain, bulk), swapped


def merge(text, models=MOS_MODELS):
    """Netlist text with the parallel fingers of each subcircuit merged into one instance.

    Fingers are parallel where they share all four nets (drain and source
    either way round), the model and every parameter but the junction areas,
    perimeters and m. The first finger's line is replaced by one instance
    with m the sum of the fingers' m and the fingers' mean junction figures,
    and the others are dropped. Lines with continuations, and everything
    outside a subcircuit, are left as they are.
    """
    lines = text.splitlines()
    keep = [True] * len(lines)
    groups = {}
    subcircuit = None
    for index, line in enumerate(lines):
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            subcircuit = lowered.split()[1]
            continue
        if lowered.startswith(".ends"):
            subcircuit = None
            continue
        following = lines[index + 1] if index + 1 < len(lines) else ""
        if subcircuit is None or following.lstrip().startswith("+"):
            continue
        device = _device(line, models)
        if device is None:
            continue
        name, nodes, model, parameters = device
        nodes, parameters = _oriented(nodes, parameters)
        shape = tuple(sorted((key, value) for key, value in parameters.items()
                             if key not in JUNCTION and key != "m"))
        groups.setdefault((subcircuit, nodes, model, shape), []).append((index, name, parameters))

    replaced = {}
    for (_, nodes, model, shape), fingers in groups.items():
        if len(fingers) < 2:
            continue
        count = sum(spice_number(parameters.get("m", "1")) for _, _, parameters in fingers)
        means = {}
        for key in JUNCTION:
            values = [spice_number(parameters.get(key, "0")) for _, _, parameters in fingers]
            means[key] = sum(values) / len(values)
        first_index, first_name = fingers[0][0], fingers[0][1]
        fields = [first_name, *nodes, model, *(f"{key}={value}" for key, value in shape)]
        fields += [f"{key}={means[key]:.6g}" for key in ("ad", "as", "pd", "ps")]
        fields.append(f"m={count:g}")
        replaced[first_index] = " ".join(fields)
        for index, _, _ in fingers[1:]:
            keep[index] = False

    out = [replaced.get(index, line) for index, line in enumerate(lines) if keep[index]]
    return "\n".join(out) + ("\n" if text.endswith("\n") else "")


def count_devices(text, models=MOS_MODELS):
    """MOS instances inside subcircuits, and their total m."""
    instances, total = 0, 0.0
    inside = False
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            inside = True
        elif lowered.startswith(".ends"):
            inside = False
        elif inside:
            device = _device(line, models)
            if device is not None:
                instances += 1
                total += spice_number(device[3].get("m", "1"))
    return instances, total
