"""Bands that the band search can keep for a target"""

import math

BANDS = 16
FIRST_BAND = 8
TARGET_COUNT = 256
REACH = 3
COUNT_MAX = 511


def search(count_of):
    """(band, cal_fail) that band_search.sv ends on when band b counts count_of(b).

    This follows the logic step by step: a successive approximation from band 8
    that keeps the highest band counting below the target, each count filed as
    the nearest band below or above it, and then the nearer of those two, a tie
    going to the band above. When the approximation ends on band 0 with band 1
    counting above, band 0 is counted as well, but the decision is taken in the
    same clock as that count is filed, so it is made on the bands before it.
    """
    below = above = None

    def file(band, count):
        nonlocal below, above
        if count < TARGET_COUNT:
            if below is None or band >= below[0]:
                below = (band, count)
        elif above is None or band <= above[0]:
            above = (band, count)

    band, bit = FIRST_BAND, 3
    while True:
        count = count_of(band)
        file(band, count)
        kept = band if count < TARGET_COUNT else band & ~(1 << bit)
        if bit == 0:
            break
        bit -= 1
        band = kept | (1 << bit)

    decided_below, decided_above = below, above
    if kept == 0 and count >= TARGET_COUNT:
        file(0, count_of(0))

    if decided_below is not None and (decided_above is None
                                      or TARGET_COUNT - decided_below[1] < decided_above[1] - TARGET_COUNT):
        return decided_below[0], TARGET_COUNT - decided_below[1] > REACH
    if decided_above is None:
        raise RuntimeError("the search filed no count above or below the target")
    return decided_above[0], decided_above[1] - TARGET_COUNT > REACH


def count_choices(f_band_hz, f_target_hz, window=TARGET_COUNT):
    """The two counts that a band can read in one window: the floor of its mean count or one more."""
    if not (f_band_hz > 0 and f_target_hz > 0 and math.isfinite(f_band_hz) and math.isfinite(f_target_hz)):
        raise ValueError(f"frequencies must be positive numbers ({f_band_hz!r}, {f_target_hz!r})")
    mean = window * f_band_hz / f_target_hz
    low = min(int(math.floor(mean)), COUNT_MAX)
    return (low, min(low + 1, COUNT_MAX))


def bracket(vmid_hz, targets_hz):
    """Lowest and highest band that must be measured for these targets.

    Every band from the highest one that counts below the target for the lowest
    target whatever its window's phase, up to the lowest one that counts above
    for the highest target, since only these can end the search. A side that no
    measured band reaches yet is None, unless band 0 or 15 has been measured.
    """
    low_target, high_target = min(targets_hz), max(targets_hz)
    known = sorted(vmid_hz)
    surely_below = [band for band in known
                    if count_choices(vmid_hz[band], low_target)[1] < TARGET_COUNT]
    surely_above = [band for band in known
                    if count_choices(vmid_hz[band], high_target)[0] >= TARGET_COUNT]
    lowest = max(surely_below) if surely_below else (0 if 0 in vmid_hz else None)
    highest = min(surely_above) if surely_above else (BANDS - 1 if BANDS - 1 in vmid_hz else None)
    return lowest, highest


def keepable(vmid_hz, target_hz):
    """Every (band, cal_fail) that the search can end on, each count its floor or one more.

    vmid_hz holds the frequency of each measured band with vctrl held at vmid.
    Bands must rise in frequency with their code. A band below every measured
    one is taken to count below the target and one above every measured one to
    count above it. The measured bands must reach past the target on both sides
    (bracket), or a band whose count is not known could end the search.
    """
    if not vmid_hz:
        raise ValueError("no band frequency is given")
    known = sorted(vmid_hz)
    frequencies = [vmid_hz[band] for band in known]
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise ValueError("band frequencies must rise with the band code")
    choices = {band: count_choices(vmid_hz[band], target_hz) for band in known}
    if max(choices[known[0]]) >= TARGET_COUNT and known[0] != 0:
        raise ValueError(f"band {known[0]}, the lowest measured, can count above the target")
    if min(choices[known[-1]]) < TARGET_COUNT and known[-1] != BANDS - 1:
        raise ValueError(f"band {known[-1]}, the highest measured, can count below the target")

    def fixed(band):
        if band < known[0]:
            return (0,)
        if band > known[-1]:
            return (COUNT_MAX,)
        if band not in choices:
            raise ValueError(f"band {band} lies between measured bands but was not measured")
        return choices[band]

    # Walk every combination of counts along the search's own path
    results = set()

    def walk(drawn):
        pending = []

        def count_of(band):
            if band in drawn:
                return drawn[band]
            options = fixed(band)
            if len(set(options)) > 1:
                pending.append(band)
                raise LookupError
            drawn[band] = options[0]
            return options[0]

        try:
            results.add(search(count_of))
        except LookupError:
            band = pending[0]
            for count in sorted(set(fixed(band))):
                walk({**drawn, band: count})

    walk({})
    for band, _ in results:
        if band not in choices:
            raise ValueError(f"the search can end on band {band}, which was not measured")
    return sorted(results)
