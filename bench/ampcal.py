"""Bench ampcal: amplitude calibration in the lowest, middle and highest band, on transistors

One run is one mismatch sample (signoff draws it in $SIGNOFF_HEADER). Band 8 is calibrated first, as the
sequencer does: its swing at two codes gives the code where the swing reaches the detector's design trip,
and that code and the one below are confirmed with the detector and comparator in circuit, stepping on
where they miss. Bands 0 and 15 then start from band search's code for them (band 8's trip code, scaled
below band 8); their swing at that code and at a second code gives the code where the swing reaches
band 8's measured trip, which is confirmed in the same way. Each confirming run
holds one tail code, as the sequencer's fine steps do, and starts the slow nodes where the nearest run
left them, so that a chain of short runs carries on as one long one.
"""

import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import corner as cb  # noqa: E402
import measure_blocks as mb  # noqa: E402
from snorel import tank  # noqa: E402
from snorel.ngspice import SimulationError, progress, workdir  # noqa: E402

# Bands judged by row swing_matching: the lowest, the middle (the sequencer's first) and the highest
BANDS_RUN = (cb.FIRST_BAND, 0, 15)
PRINT_ORDER = (0, cb.FIRST_BAND, 15)

# Second code of a band's prediction run, above band search's code for it
SECOND_STEP = 24


def prediction_codes(cal8, band):
    """The two codes whose swings predict a band's trip code: band search's code and SECOND_STEP above,
    both moved down where that passes the top code."""
    second = min(tank.search_code(cal8, band) + SECOND_STEP, tank.CODE_TOP)
    return second - SECOND_STEP, second


def calibrate_band(osc, band, codes, trip_v, known_hz, step=0.015):
    """A band's swing at two codes gives its predicted trip code, which is then confirmed with the code below.

    step is the share of the swing by which a confirming run aims past a trip level that a decision
    has contradicted: wider where the level is the design trip, narrower where it was measured.
    """
    expect_hz = cb.expected_hz(known_hz, band) if known_hz else cb.TARGET_HZ * cb.EXPECT_MARGIN
    run = osc.run(band, list(codes), swing=trip_v, expect_hz=expect_hz)
    known_hz[band] = run.last.frequency
    swings = [phase.swing for phase in run.phases]
    code = tank.predict_code(list(codes), swings, trip_v)
    progress(f"ampcal: band {band} swings {swings[0]:.4f} and {swings[1]:.4f} V at codes {tuple(codes)}, code {code} "
             f"predicted for {trip_v:.4f} V")

    # The run stepped through two codes, so its decisions lag the detector and only its swings count
    calibration = mb.calibrate(osc, band, code, trip_v, cb.expected_hz(known_hz, band), cb.CALIBRATION_RUNS,
                               pairs=list(zip(codes, swings)), step=step)
    known_hz[band] = calibration.frequency
    return calibration


def ampcal(env, folder):
    """Calibrate bands 8, 0 and 15 and return the figures: each band's swing and trip code, and part times."""
    figures = cb.Figures()
    progress(f"ampcal: {env.corner}, VDD {env.vdd:g} V, {env.temp:g} C, runs in {folder}")
    calibrations, times = {}, {}
    osc = mb.Oscillator(folder / "oscillator", env)
    try:
        times["cpu_setup_s"] = osc.cpu()
        known_hz = {}
        trip_v = None
        for band in BANDS_RUN:
            start = osc.cpu()
            if band == cb.FIRST_BAND:
                calibration = calibrate_band(osc, band, cb.FIRST_CODES, mb.DESIGN_TRIP_V, known_hz, step=cb.FIRST_STEP)
                trip_v = cb.trip_midpoint(calibration) or calibration.swing
            else:
                codes = prediction_codes(calibrations[cb.FIRST_BAND].trip_code, band)
                calibration = calibrate_band(osc, band, codes, trip_v, known_hz)
            calibrations[band] = calibration
            times[f"cpu_band{band}_s"] = osc.cpu() - start
            progress(f"ampcal: band {band} trips at code {calibration.trip_code}, swing {calibration.swing:.4f} V, "
                     f"{calibration.frequency / 1e9:.5f} GHz; {cb.probe_text(calibration)}; "
                     f"{times[f'cpu_band{band}_s']:.1f} CPU-s")
    except (SimulationError, ValueError) as error:
        figures.fail("amplitude calibration", error)
    finally:
        osc.close()

    if not figures.errors:
        for band in PRINT_ORDER:
            figures.add("swing_v", calibrations[band].swing)
        for band in PRINT_ORDER:
            figures.add("trip_code", calibrations[band].trip_code)
        for band in PRINT_ORDER:
            midpoint = cb.trip_midpoint(calibrations[band])
            if midpoint is not None:
                figures.add("trip_v", midpoint)
    for name in ["cpu_setup_s"] + [f"cpu_band{band}_s" for band in BANDS_RUN]:
        if name in times:
            figures.add(name, times[name])
    cb.add_time(figures)
    return figures


def main():
    env = mb.Env.from_environ()
    figures = ampcal(env, workdir())
    for line in figures.lines():
        print(line, flush=True)
    if figures.errors:
        progress(f"ampcal: {len(figures.errors)} part(s) failed: " + "; ".join(figures.errors))
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        progress(f"ampcal failed: {error}")
        sys.exit(1)
