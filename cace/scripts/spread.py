"""CACE's post step of the spread row: sigma/mean of the stage-1 current over the collated mismatch samples."""

import statistics


def postprocess(results, conditions):
    # the sample standard deviation, as signoff takes it
    currents = results["ic1_ma"]
    if len(currents) < 2 or statistics.mean(currents) <= 0:
        raise ValueError(f"a spread needs two samples or more of a positive current, got {currents}")
    return {"ic1_spread": [statistics.stdev(currents) / statistics.mean(currents)]}
