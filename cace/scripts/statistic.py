# =============================================================================
# statistic.py : mean and 3 sigma of CACE's collated Monte Carlo results
# =============================================================================
# CACE calls postprocess once for each condition set with the collated values
# of its samples. Each figure gets a NAME_3sigma result holding mean minus and
# mean plus 3 sigma, so that a minimum limit judges the lower bound and a
# maximum limit the upper one.

from padra.characterise import summarise


def postprocess(results, conditions):
    bounds = {}
    for name, values in results.items():
        if name.endswith("_3sigma"):
            continue
        summary = summarise(values)
        bounds[f"{name}_3sigma"] = [summary.low, summary.high]
    return bounds
