# ---------------------------------------------------------------------------
# tests/test_coverage.py  band coverage and overlap
# ---------------------------------------------------------------------------

import random

import pytest

from junex.coverage import Coverage, coverage
from junex.errors import MeasureError

# band 0 on top; overlaps 0.30, 0.15, 0.20 GHz
BANDS = {(band, end): f for band, end, f in [
    (0, "low", 55.0), (0, "high", 56.4),
    (1, "low", 53.9), (1, "high", 55.3),
    (2, "low", 52.9), (2, "high", 54.05),
    (3, "low", 51.8), (3, "high", 53.1)]}


def orders(frequencies, seeds=5):
    """The same dict built in forward, reverse and shuffled orders."""
    items = list(frequencies.items())
    found = [items, items[::-1]]
    for seed in range(seeds):
        shuffled = items[:]
        random.Random(seed).shuffle(shuffled)
        found.append(shuffled)
    return [dict(order) for order in found]


# known bands

def test_known_bands():
    result = coverage(BANDS)
    assert result.f_low == 51.8
    assert result.f_high == 56.4
    assert result.overlap_min == pytest.approx(0.15, abs=1e-12)
    assert result.worst_pair == (1, 2)


def test_overlap_is_upper_band_top_minus_lower_band_bottom():
    for band in range(3):
        raised = dict(BANDS)
        raised[band + 1, "high"] -= 1.0
        result = coverage(raised)
        overlap = raised[band + 1, "high"] - raised[band, "low"]
        assert result.worst_pair == (band, band + 1)
        assert result.overlap_min == pytest.approx(overlap, abs=1e-12)


def test_any_order_gives_the_same_answer():
    expected = coverage(BANDS)
    for frequencies in orders(BANDS):
        assert coverage(frequencies) == expected


def test_tie_does_not_depend_on_order():
    tied = {(0, "low"): 55.0, (0, "high"): 56.5,
            (1, "low"): 53.75, (1, "high"): 55.25,
            (2, "low"): 52.5, (2, "high"): 54.0}
    for frequencies in orders(tied):
        result = coverage(frequencies)
        assert result.worst_pair == (0, 1)
        assert result.overlap_min == 0.25


def test_bands_that_do_not_meet_give_negative_overlap():
    gap = dict(BANDS)
    gap[2, "high"] = 53.7
    result = coverage(gap)
    assert result.worst_pair == (1, 2)
    assert result.overlap_min == pytest.approx(-0.2, abs=1e-12)


def test_two_bands():
    result = coverage({(0, "low"): 55.0, (0, "high"): 56.0,
                       (1, "low"): 54.0, (1, "high"): 55.5})
    assert result == Coverage(f_low=54.0, f_high=56.0, overlap_min=0.5,
                              worst_pair=(0, 1))


# missing and garbled input

@pytest.mark.parametrize("key", list(BANDS))
def test_missing_end_fails(key):
    partial = dict(BANDS)
    del partial[key]
    with pytest.raises(MeasureError, match=f"band {key[0]} has no {key[1]}"):
        coverage(partial)


@pytest.mark.parametrize("bands", [(0, 1, 3), (1, 2, 3), (0,), ()])
def test_band_numbers_not_from_zero_without_gap_fail(bands):
    frequencies = {(band, end): 55.0 - band + (end == "high")
                   for band in bands for end in ("low", "high")}
    with pytest.raises(MeasureError, match="not 0, 1, 2"):
        coverage(frequencies)


def test_misspelt_end_fails():
    garbled = dict(BANDS)
    garbled[1, "hi"] = garbled.pop((1, "high"))
    with pytest.raises(MeasureError, match="band 1"):
        coverage(garbled)


def test_band_numbers_as_text_fail():
    garbled = {(str(band), end): f for (band, end), f in BANDS.items()}
    with pytest.raises(MeasureError):
        coverage(garbled)


@pytest.mark.parametrize("key", [(0, "low"), (1, "high")])
def test_nan_frequency_fails(key):
    garbled = dict(BANDS)
    garbled[key] = float("nan")
    with pytest.raises(MeasureError):
        coverage(garbled)


def test_unknown_end_fails():
    garbled = dict(BANDS)
    garbled[1, "mid"] = 60.0
    with pytest.raises(MeasureError):
        coverage(garbled)
