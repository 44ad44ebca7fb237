# ----------------------------------------------------------------------------
# test_sweep_window.py : window tracker in Icarus against the bench's rule
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

from tests.rtl.logic_score import common_window, pin_runs

LINE = re.compile(r"^case (\d+) found (\d) whole (\d) low (\d+) high (\d+) centre (\d+) pins((?: \d+){16})$")


def runs(*spans, pins=range(8)):
    passes = np.zeros((64, 8), dtype=bool)
    for low, high in spans:
        passes[low:high + 1, list(pins)] = True
    return passes


def crafted():
    maps = [
        runs((0, 5), (20, 30), (40, 62)),
        runs((0, 25), (40, 44)),
        runs((0, 5), (50, 63)),
        runs((0, 15), (55, 63)),
        runs((0, 10), (53, 63)),
        runs((0, 63)),
        runs((0, 0)),
        runs((63, 63)),
        runs((0, 9), (63, 63)),
        runs((1, 62)),
        runs(),
    ]

    # head and tail with one pin passing throughout, so its edges span both
    spanning = runs((0, 12), (50, 63))
    spanning[:, 3] = True
    spanning[20:30, 5] = True
    maps.append(spanning)
    spanning = runs((0, 20), (50, 63))
    spanning[:, 6] = True
    spanning[21:25, 2] = True
    maps.append(spanning)

    # whole window with pins reaching past it on both sides
    reaching = runs((20, 30))
    reaching[10:20, 1] = True
    reaching[31:45, 4] = True
    reaching[0:64, 7] = True
    maps.append(reaching)
    return maps


def random_maps(count, seed=5):
    """Each pin passes on a run of its own, some with a hole, in one or two eyes."""
    rng = np.random.default_rng(seed)
    maps = []
    for _ in range(count):
        passes = np.zeros((64, 8), dtype=bool)
        eyes = rng.integers(1, 3)
        centres = sorted(rng.integers(-10, 74, eyes))
        for pin in range(8):
            for centre in centres:
                width = rng.integers(8, 30)
                start = centre - width // 2 + rng.integers(-3, 4)
                passes[max(start, 0):max(min(start + width, 64), 0), pin] = True
            if rng.random() < 0.2:
                passes[rng.integers(0, 64), pin] = False
        maps.append(passes)
    return maps


def test_sweep_window_against_the_rule(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    maps = crafted() + random_maps(60)
    rows = [f"{sum(int(bit) << pin for pin, bit in enumerate(row)):02x}"
            for passes in maps for row in passes]
    (tmp_path / "maps.hex").write_text("\n".join(rows) + "\n")

    image = tmp_path / "sweep_window_tb"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(ROOT / "rtl/sweep_window.sv"),
                    str(ROOT / "tests/rtl/sweep_window_tb.sv")], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image), f"+maps={tmp_path / 'maps.hex'}",
                           f"+cases={len(maps)}"], check=True, capture_output=True, text=True)
    assert f"sweep_window_tb done {len(maps)}" in done.stdout, done.stdout[-2000:]

    results = [LINE.match(line) for line in done.stdout.splitlines() if line.startswith("case ")]
    assert len(results) == len(maps) and all(results)

    wrong = []
    cut_wins = {"head": 0, "tail": 0}
    for passes, result in zip(maps, results):
        index = int(result[1])
        window = common_window(passes)
        if window is None:
            if int(result[2]):
                wrong.append((index, "found where the rule finds none"))
            continue
        low, high, cut = window
        pins = [int(value) for value in result[7].split()]
        found = (int(result[2]), int(result[3]), int(result[4]), int(result[5]), int(result[6]))
        if found != (1, int(not cut), low, high, (low + high) // 2):
            wrong.append((index, found, window))
        expect = pin_runs(passes, low, high)
        if [[pins[2 * pin], pins[2 * pin + 1]] for pin in range(8)] != expect:
            wrong.append((index, pins, expect))
        if cut and low == 0 and high < 63:
            cut_wins["head"] += 1
        elif cut and low > 0:
            cut_wins["tail"] += 1
    assert not wrong, wrong[:5]

    # the cases reach both cut windows and a whole one
    assert cut_wins["head"] >= 2 and cut_wins["tail"] >= 2
