"""The model's band search against band_search.sv, and the bands it can keep"""

import pathlib
import random
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import band_search  # noqa: E402

BENCH = ROOT / "tests" / "cases" / "band_search" / "band_search_tb.sv"


@pytest.fixture(scope="module")
def rtl(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run band_search.sv")
    folder = tmp_path_factory.mktemp("band_search")
    image = folder / "band_search.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "band_search.sv"), str(BENCH)],
                   check=True)

    def run(counts):
        table = folder / "counts.hex"
        table.write_text("\n".join(f"{count:03x}" for count in counts) + "\n")
        result = subprocess.run(["vvp", "-n", str(image), f"+counts={table}"], capture_output=True, text=True,
                                check=True)
        words = result.stdout.split()
        if "kept" not in words:
            pytest.fail(f"band_search.sv gave no decision: {result.stdout}")
        return int(words[words.index("kept") + 1]), bool(int(words[words.index("cal_fail") + 1]))
    return run


def model(counts):
    return band_search.search(lambda band: counts[band])


def ramp(low_band, low_count, step=3):
    """Counts that rise by step a band, with low_band reading low_count."""
    return [low_count + step * (band - low_band) for band in range(16)]


CASES = {
    "nearer above": ramp(7, 254),               # 254 against 257
    "nearer below": ramp(7, 255),               # 255 against 258
    "tie": [254 if band == 7 else 258 if band == 8 else 230 + 4 * band for band in range(16)],
    "all below": [200 + band for band in range(16)],
    "all above": [300 + band for band in range(16)],
    "band 0 alone in reach": [257] + [270 + band for band in range(1, 16)],
    "far neighbours": [150 + 20 * band for band in range(16)],
}
EXPECTED = {
    "nearer above": (8, False),
    "nearer below": (7, False),
    "tie": (8, False),
    "all below": (15, True),
    "all above": (1, True),
    "band 0 alone in reach": (1, True),
    "far neighbours": (5, True),
}


@pytest.mark.parametrize("name", sorted(CASES))
def test_search_follows_the_logic(rtl, name):
    counts = CASES[name]
    found = rtl(counts)
    print(f"{name}: logic keeps {found}, model {model(counts)}")
    assert model(counts) == found
    if name in EXPECTED:
        assert found == EXPECTED[name]


def test_search_follows_the_logic_on_drawn_counts(rtl):
    generator = random.Random(30)
    for _ in range(12):
        start = generator.randint(180, 260)
        counts = [start]
        for _ in range(15):
            counts.append(counts[-1] + generator.randint(1, 8))
        assert model(counts) == rtl(counts), counts


def test_count_choices():
    assert band_search.count_choices(4.0e9, 4.0e9) == (256, 257)
    assert band_search.count_choices(3.99e9, 4.0e9) == (255, 256)
    assert band_search.count_choices(4.03e9, 4.0e9) == (257, 258)
    for bad in (0.0, -1.0, float("nan")):
        with pytest.raises(ValueError):
            band_search.count_choices(bad, 4.0e9)


def test_keepable_both_neighbours_near_the_midpoint():
    target = 3.93e9
    # band 7 counts 254.5 and band 8 257.2: either can be kept
    vmid = {6: target * 251.0 / 256, 7: target * 254.5 / 256, 8: target * 257.2 / 256,
            9: target * 260.0 / 256}
    assert band_search.keepable(vmid, target) == [(7, False), (8, False)]


def test_keepable_one_band_when_the_other_is_far():
    target = 4.0e9
    # band 8 counts 256.3, band 7 252.5: 8 always reads the nearer count
    vmid = {6: target * 249.0 / 256, 7: target * 252.5 / 256, 8: target * 256.3 / 256,
            9: target * 260.0 / 256}
    assert band_search.keepable(vmid, target) == [(8, False)]
    # and the mirror image: band 8 counts 255.3, band 9 259.4
    vmid = {7: target * 252.0 / 256, 8: target * 255.3 / 256, 9: target * 259.4 / 256,
            10: target * 263.0 / 256}
    assert band_search.keepable(vmid, target) == [(8, False)]


def test_keepable_flags_a_gap():
    target = 4.0e9
    vmid = {7: target * 248.0 / 256, 8: target * 250.0 / 256, 9: target * 262.5 / 256,
            10: target * 266.0 / 256}
    kept = band_search.keepable(vmid, target)
    assert kept and all(cal_fail for _, cal_fail in kept)


def test_keepable_refuses_garbled_tables():
    target = 4.0e9
    with pytest.raises(ValueError):
        band_search.keepable({}, target)
    with pytest.raises(ValueError):   # falls with the code
        band_search.keepable({7: 4.02e9, 8: 3.98e9}, target)
    with pytest.raises(ValueError):   # band 8 missing between measured ones
        band_search.keepable({6: 3.90e9, 7: 3.95e9, 9: 4.05e9, 10: 4.10e9}, target)
    with pytest.raises(ValueError):   # the lowest measured band can count above
        band_search.keepable({7: 3.999e9, 8: 4.05e9, 9: 4.10e9}, target)


def test_bracket():
    vmid = {band: 3.70e9 + 43e6 * band for band in range(16)}
    low, high = band_search.bracket(vmid, [3.92e9, 4.08e9])
    assert vmid[low] < 3.92e9 * 255 / 256 and vmid[low + 1] >= 3.92e9 * 255 / 256
    assert vmid[high] >= 4.08e9 * 256 / 256 and vmid[high - 1] < 4.08e9 * 257 / 256
