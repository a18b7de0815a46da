"""Detector trip figures"""

import os
import sys
from pathlib import Path

from snorel import trip
from snorel.ngspice import progress


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        progress("error: SIGNOFF_DIR is not set; run this after bench/detector.spice through signoff sim or signoff run")
        return 1
    path = Path(folder) / trip.RUNS

    # Read the runs and find the trips
    progress(f"detector trip: reading {path}")
    try:
        runs = trip.read_runs(path)
        trips = trip.tank_trips(runs)
    except ValueError as error:
        progress(f"error: {error}")
        return 1

    # Report each frequency
    for tag, value in trips.items():
        chosen = [run for run in runs if run.tag == tag]
        unsettled = sum(not run.settled for run in chosen)
        progress(f"detector trip: {tag} has {len(chosen)} runs, {unsettled} of them unsettled, "
                 f"and trips at {value:.5f} V at the tank")
        print(f"trip_{tag}_v = {value:.5f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
