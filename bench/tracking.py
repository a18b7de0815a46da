"""Bench tracking: swing tracking over temperature in band 7, on transistors

Amplitude is calibrated in band 7 at one temperature end as the sequencer calibrates it (FORCE holding
VTUNE at the calibration voltage): the swing at two codes predicts the trip code, which is confirmed with
the code below, the detector and comparator in circuit. The oscillator is then taken to the other end
with the loop's FORCE off and VTUNE at the calibration voltage through the filter, where band 7 holds its
frequency (the design review, R3), first with the code frozen, and then with the sequencer's tracking
rule stepping the code.

The rule (snorel.track, read from the RTL package's constants) is applied to the comparator's decisions
from transistor runs, run by run: each code that the rule sets gets a run of its own at the far end, the
slow nodes starting where the previous run left them, and the comparator's decision in that run is AMP_HI
for every sample the rule takes while the code stays. The rule runs until it refuses a trial step down,
which is where it settles, and the swing is measured in one more run at the code it settles on. Both
directions run in one ngspice session: 125 C to -40 C, then -40 C to 125 C.
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import corner as cb  # noqa: E402
import measure_blocks as mb  # noqa: E402
from snorel import track  # noqa: E402
from snorel.ngspice import SimulationError, progress, workdir  # noqa: E402

BAND = 7
DIRECTIONS = ((125.0, -40.0), (-40.0, 125.0))

# The first run at the far end holds the calibrated code for 120 ns, six decisions long, so that the
# bias taps (about 100 ns) have followed the temperature step before the rule's first sample
FROZEN_PHASES = 6
FREQUENCY_MARGIN = 1.05
REFCLK_S = 10e-9


class Direction:
    """What one direction gives: the calibration, the frozen run, the rule's samples and the settled run."""

    def __init__(self, near, far):
        self.near, self.far = near, far
        self.calibration = self.frozen = self.settled = None
        self.history = []
        self.codes_run = []
        self.cpu = {}

    @property
    def label(self):
        return f"{self.near:g} C to {self.far:g} C"


def run_direction(osc, near, far):
    """Calibrate band 7 at near, then freeze and track the code at far. Returns a Direction."""
    result = Direction(near, far)
    start = osc.cpu()
    code, trip_v, first = mb.predict_first(osc, BAND, cb.FIRST_CODES, cb.TARGET_HZ * cb.EXPECT_MARGIN, temp=near)
    expect_hz = first.last.frequency * FREQUENCY_MARGIN
    calibration = mb.calibrate(osc, BAND, code, trip_v, expect_hz, cb.CALIBRATION_RUNS, prior=first,
                               step=cb.FIRST_STEP, temp=near)
    result.calibration = calibration
    result.cpu["calibration"] = osc.cpu() - start
    expect_hz = calibration.frequency * FREQUENCY_MARGIN
    progress(f"tracking: band {BAND} calibrated at {near:g} C to code {calibration.trip_code}, swing "
             f"{calibration.swing:.4f} V, {calibration.frequency / 1e9:.5f} GHz; {cb.probe_text(calibration)}")

    # Locked at the far end with the code frozen
    start = osc.cpu()
    frozen = osc.run(BAND, [calibration.trip_code] * FROZEN_PHASES, tune=osc.vmid, temp=far, swing=calibration.swing,
                     expect_hz=expect_hz, decide=True)
    result.frozen = frozen.last
    swings = " ".join(f"{phase.swing:.4f}" for phase in frozen.phases)
    progress(f"tracking: at {far:g} C, code {calibration.trip_code} frozen: swing {frozen.last.swing:.4f} V "
             f"(by 20 ns: {swings}), {frozen.last.frequency / 1e9:.5f} GHz, AMP_HI "
             f"{'high' if frozen.last.decisions[-1] else 'low'}")

    # The rule, fed with a run at each code it sets
    decisions = {"first": frozen.last.decisions[-1]}

    def decide(code):
        if "first" in decisions:
            return decisions.pop("first")
        run = osc.run(BAND, [code], tune=osc.vmid, temp=far, swing=calibration.swing, expect_hz=expect_hz,
                      decide=True)
        result.codes_run.append((code, run.last.swing, run.last.decisions[-1]))
        return run.last.decisions[-1]

    tracker = track.Tracker.from_rtl(calibration.trip_code)
    result.history = track.settle(tracker, decide)
    settled = osc.run(BAND, [tracker.code], tune=osc.vmid, temp=far, swing=calibration.swing, expect_hz=expect_hz,
                      decide=True)
    result.settled = settled.last
    result.cpu["tracking"] = osc.cpu() - start
    steps = " ".join(f"{code}{'H' if high else 'L'}" for code, _, high in result.codes_run)
    progress(f"tracking: at {far:g} C the rule settled on code {tracker.code} after {len(result.history)} samples "
             f"({tracker.cycles * REFCLK_S * 1e6:.2f} us locked), swing {settled.last.swing:.4f} V, AMP_HI "
             f"{'high' if settled.last.decisions[-1] else 'low'}; runs {steps}")
    return result


def tracking(env, folder):
    figures = cb.Figures()
    progress(f"tracking: {env.corner}, VDD {env.vdd:g} V, band {BAND}, runs in {folder}")
    results = []
    osc = mb.Oscillator(folder / "oscillator", env)
    setup = osc.cpu()
    try:
        for near, far in DIRECTIONS:
            results.append(run_direction(osc, near, far))
    except (SimulationError, ValueError, RuntimeError) as error:
        figures.fail("swing tracking", error)
    finally:
        osc.close()

    if not figures.errors:
        for result in results:
            figures.add("tracking_swing_v", result.settled.swing)
        for result in results:
            figures.add("frozen_swing_v", result.frozen.swing)
        for result in results:
            figures.add("cal_swing_v", result.calibration.swing)
        for result in results:
            figures.add("cal_code", result.calibration.trip_code)
        for result in results:
            figures.add("track_code", result.settled.code)
        for result in results:
            figures.add("track_us", result.history[-1][0] * REFCLK_S * 1e6)
        figures.add("cpu_setup_s", setup)
        for result in results:
            figures.add("cpu_calibration_s", result.cpu["calibration"])
        for result in results:
            figures.add("cpu_tracking_s", result.cpu["tracking"])
    cb.add_time(figures)
    return figures


def main():
    env = mb.Env.from_environ()
    figures = tracking(env, workdir())
    for line in figures.lines():
        print(line, flush=True)
    if figures.errors:
        progress(f"tracking: {len(figures.errors)} part(s) failed: " + "; ".join(figures.errors))
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        progress(f"tracking failed: {error}")
        sys.exit(1)
