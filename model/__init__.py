"""Phase-domain model of ostiq."""


def report(params):
    """Every figure of the model at one corner, with its parts, as a flat dict of numbers.

    Figures of one operating point carry its index (point0 is the first of
    operating_points), and the headline figure is the worst of the points.
    """
    from . import noise, parameters, pll, spurs

    parameters.check(params)
    figures = {}

    # Take the phase margin and crossover of each point
    margin = pll.phase_margin(params)
    figures["phase_margin_deg"] = margin["phase_margin_deg"]
    figures["crossover_hz"] = margin["crossover_hz"]
    figures["phase_margin_point"] = margin["worst_point"]
    for index, point in enumerate(margin["points"]):
        figures[f"phase_margin_point{index}_deg"] = point["phase_margin_deg"]
        figures[f"crossover_point{index}_hz"] = point["crossover_hz"]

    # Integrate the jitter at each point, each at its own word
    jitter = [noise.jitter_ps(params, point=point) for point in params["operating_points"]]
    worst = max(range(len(jitter)), key=lambda index: jitter[index][0])
    figures["jitter_ps"] = jitter[worst][0]
    figures["jitter_point"] = worst
    for source, value in jitter[worst][1].items():
        figures[f"jitter_{source}_ps"] = value
    for index, (total, _) in enumerate(jitter):
        figures[f"jitter_point{index}_ps"] = total

    # Add the reference spur of each point
    reference = spurs.reference_spur(params)
    figures["ref_spur_dbc"] = reference["spur_dbc"]
    figures["ref_spur_point"] = reference["worst_point"]
    figures["ref_spur_harmonic_ua"] = reference["harmonic_a"] * 1e6
    for index, point in enumerate(reference["points"]):
        figures[f"ref_spur_point{index}_dbc"] = point["spur_dbc"]
        figures[f"ref_ripple_point{index}_mv"] = point["ripple_v"] * 1e3

    # Run the loop just above each integer word for the fractional spur
    runs = [spurs.fractional_spur(params, nint, spurs.NEAR_INTEGER_FRAC) for nint in (26, 27)]
    for run in runs:
        figures[f"frac_spur_n{run['nint']}_dbc"] = run["spur_dbc"]
        figures[f"frac_spur_n{run['nint']}_offset_hz"] = run["offset_hz"]
    worst = max(runs, key=lambda run: run["spur_dbc"])
    figures["frac_spur_dbc"] = worst["spur_dbc"]
    figures["frac_spur_offset_hz"] = worst["offset_hz"]
    figures["frac_spur_nint"] = worst["nint"]
    figures["frac_spur_frac"] = worst["frac"]
    return figures
