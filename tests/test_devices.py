# ----------------------------------------------------------------------------
# test_devices.py : device count by block from ngspice's listing
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from spicebench import devices

ROOT = Path(__file__).resolve().parent.parent

CASE = ROOT / "tests/cases/devices_known.sp"


@pytest.fixture(scope="module")
def listing(tmp_path_factory):
    folder = tmp_path_factory.mktemp("devices")
    shutil.copy(CASE, folder)
    assert shutil.which("ngspice"), "ngspice is not installed"
    done = subprocess.run(["ngspice", "-b", CASE.name], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "devices_known.listing"


def test_known_deck_counts_each_block(listing):
    counts = devices.count_file(listing, {"block": ["xtop"], "side": ["xside"]})
    assert counts == {"block": 7, "side": 4, "other": 1, "total": 12}


def test_inner_block_is_taken_first(listing):
    counts = devices.count_file(listing, {"parallel": ["xtop.xi3"], "block": ["xtop"],
                                          "side": ["xside"]})
    assert counts["parallel"] == 2                 # one instance with m=4, evaluated once
    assert counts["block"] == 5
    assert counts["total"] == 12


def test_one_block_of_several_paths(listing):
    counts = devices.count_file(listing, {"all": ["xtop", "xside"]})
    assert counts == {"all": 11, "other": 1, "total": 12}


def test_misspelt_path_fails(listing):
    with pytest.raises(devices.ListingError, match="xtopp"):
        devices.count_file(listing, {"block": ["xtopp"]})


def test_missing_listing_fails(tmp_path):
    with pytest.raises(devices.ListingError, match="no listing"):
        devices.count_file(tmp_path / "none.listing", {"block": ["xtop"]})


def test_other_text_fails(tmp_path):
    path = tmp_path / "waves.listing"
    path.write_text("time v(a)\n0 0\n1e-12 0.5\n")
    with pytest.raises(devices.ListingError, match="not an expanded"):
        devices.count_file(path, {"block": ["xtop"]})


def test_cut_listing_fails(listing, tmp_path):
    path = tmp_path / "cut.listing"
    path.write_text("".join(listing.read_text().splitlines(keepends=True)[:12]))
    with pytest.raises(devices.ListingError, match="cut short"):
        devices.count_file(path, {"block": ["xtop"]})


def test_garbled_line_fails(listing, tmp_path):
    path = tmp_path / "garbled.listing"
    text = re.sub(r"^(\s*\d+\s*:)\s*d\.xtop\.d1.*$", r"\1", listing.read_text(), flags=re.M)
    assert text != listing.read_text()
    path.write_text(text)
    with pytest.raises(devices.ListingError, match="unreadable"):
        devices.count_file(path, {"block": ["xtop"]})
