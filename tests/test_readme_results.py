# ----------------------------------------------------------------------------
# test_readme_results.py : results table of the README
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
from doc import readme_results as results
from doc.datasheet_figures import FigureError

HEADER = "row,where,value,unit,netlist\n"
LANE = "lane, rx_slicer extracted, other cells schematic"


def write_values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def run(tmp_path, text, readme_text=None):
    """The generator on the real configuration, into a README of its own."""
    readme = tmp_path / "README.md"
    readme.write_text(readme_text or f"# abbot-pod\n\n{results.BEGIN}\nold table\n{results.END}\n\n## 3 Set-up\n")
    results.main([str(write_values(tmp_path, text)), "--run", "run on commit abc1234",
                  "--readme", str(readme)])
    return readme.read_text()


def line_of(text, figure):
    found = [line for line in text.splitlines() if line.startswith(f"| {figure}")]
    assert len(found) == 1, figure
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_errors_of_bits_and_the_run_named(tmp_path):
    text = run(tmp_path, "prbs_write_errors,slow,0.0,bits,schematic\n"
                         "prbs_write_bits,slow,144.0,bits,schematic\n"
                         "prbs_write_errors,fast,3.0,bits,schematic\n"
                         "prbs_write_bits,fast,144.0,bits,schematic\n")
    assert "run on commit abc1234" in text
    assert "old table" not in text and text.endswith("## 3 Set-up\n")
    cells = line_of(text, "Write burst errors")
    assert cells[1:] == ["0 of 144", "", "3 (unmet) of 144", "0 of 127 or more", LANE]


@pytest.mark.parametrize("order", [("1.2", "4.3"), ("4.3", "1.2")])
def test_worst_sample_in_both_orders(tmp_path, order):
    text = run(tmp_path, "".join(f"offset_even,typical sample {number},{value},mV,schematic\n"
                                 for number, value in enumerate(order, 1))
               + "offset_odd,typical sample 1,2.5,mV,schematic\n")
    assert line_of(text, "Residual offset")[2] == "4.3, 2.5"


def test_window_limit_and_the_nearer_end(tmp_path):
    text = run(tmp_path, "driver_ohm,typical,43.5,ohm,schematic\n"
                         "driver_ohm,typical,37.0,ohm,schematic\n"
                         "driver_ohm,slow,45.0,ohm,schematic\n")
    cells = line_of(text, "Six pull-down units")
    assert cells[1:6] == ["45 (unmet)", "43.5", "", "36 to 44", "zq, schematic"]


def test_unmet_row_outside_the_list_is_added(tmp_path):
    text = run(tmp_path, "read_words,slow,18.0,words,schematic\n"
                         "read_false_edges,slow,0.0,edges,schematic\n")
    added = [line for line in text.splitlines() if "(words)" in line]
    assert len(added) == 1 and "18 (unmet)" in added[0] and "exactly 19" in added[0]
    assert "(edges)" not in text


def test_rows_without_an_analog_corner_and_unmeasured_rows(tmp_path):
    text = run(tmp_path, "flow_setup_slow,typical,0.2684,ns,configured\n"
                         "flow_hold_slow,typical,0.1527,ns,configured\n")
    assert line_of(text, "Routed logic, worst setup and hold slack at slow")[1:] == [
        "", "0.2684, 0.1527", "", "0 or more", "flow, no analog corner"]
    assert line_of(text, "Read eye height")[-1] == "lane, not measured"


def test_part_of_a_pair_missing_says_so(tmp_path):
    text = run(tmp_path, "model_height,typical,3.0,%,schematic\n")
    assert line_of(text, "Model eye")[2] == "3, not measured"


@pytest.mark.parametrize("text", ["eye_height,slow,wide,mV,schematic\n",
                                  "eye_height,corner9,1.0,mV,schematic\n",
                                  "eye_height,slow,700.0,mV,drawn\n"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(FigureError):
        run(tmp_path, text)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(OSError):
        results.main([str(tmp_path / "absent.csv"), "--run", "x", "--readme", str(tmp_path / "README.md")])


@pytest.mark.parametrize("readme", ["# abbot-pod\n",
                                    f"{results.BEGIN}\n{results.END}\n{results.BEGIN}\n{results.END}\n",
                                    f"{results.END}\n{results.BEGIN}\n"])
def test_markers_missing_twice_or_reversed_fail(tmp_path, readme):
    with pytest.raises(FigureError):
        run(tmp_path, "eye_height,slow,700.0,mV,schematic\n", readme)


def test_row_renamed_in_the_configuration_fails():
    rows = [{"name": "driver_ohm", "figure": "zq.driver_ohm", "min": 36, "max": 44, "unit": "ohm"}]
    with pytest.raises(FigureError, match="no row"):
        results.table(rows, {}, "run-a")


def test_committed_readme_holds_one_generated_table():
    text = (ROOT / "README.md").read_text()
    body = text.split(results.BEGIN)[1].split(results.END)[0]
    assert results.replace_between_markers(text, body.strip("\n") + "\n") == text
    assert "| Figure | slow | typical | fast | Limit | Bench, netlist |" in body
