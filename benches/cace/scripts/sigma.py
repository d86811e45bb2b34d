# ----------------------------------------------------------------------------
# sigma.py  Offset sigma of the mismatch samples, for CACE
# ----------------------------------------------------------------------------

import statistics


def postprocess(results, conditions):
    samples = results["vos_mv"]
    if len(samples) < 2:
        raise ValueError(f"{len(samples)} offset samples, at least 2 are needed")
    return {"vos_sigma_mv": [statistics.stdev(samples)]}
