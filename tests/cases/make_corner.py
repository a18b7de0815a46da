"""Made-up corner record for the model and logic tests"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))

from snorel.corner import Band, Corner, Loads, LoopFilter, Pump  # noqa: E402

OUT = Path(__file__).resolve().parent / "corner_tt.json"

# Figures near the first cut's bench vco at tt, rounded so that tests can work them out by hand
VDD = 1.8
VMID = 0.9
TOP_CENTRE = 2.62e9
BOTTOM_CENTRE = 2.21e9
TOP_GAIN = 164e6
BOTTOM_GAIN = 124e6
TRIP_V = 0.494
TUNE = [0.4, 0.65, 0.9, 1.15, 1.4]


def band(index):
    share = index / 15
    centre = TOP_CENTRE + (BOTTOM_CENTRE - TOP_CENTRE) * share
    gain = TOP_GAIN + (BOTTOM_GAIN - TOP_GAIN) * share

    # Slope falls to half at the window ends, a little sooner below VMID
    freqs = []
    for tune in TUNE:
        x = (tune - VMID) / 0.5
        shape = x - (0.2 if x < 0 else 0.15) * x * abs(x)
        freqs.append(round(centre + gain * 0.5 * shape))

    # Swing grows in proportion to the code, about 0.5 V at codes 98 to 131
    trip = round(98 + 33 * share)
    per_code = 0.5 / (trip + 0.5)
    codes = [trip - 20, trip - 1, trip]
    return Band(band=index, tune_v=TUNE, freq_hz=freqs, swing_codes=codes,
                swing_v=[round(per_code * code, 5) for code in codes], trip_code=trip,
                cal_swing_v=round(per_code * trip, 5))


def make(path=OUT):
    corner = Corner(
        name="tt", vdd=VDD, temp=27.0, vmid=VMID, tune_low=0.4, tune_high=1.4, trip_v=TRIP_V,
        pfd_reset_s=225e-12, divider_delay_s=0.6e-9,
        pump=Pump(up_a=[100.0e-6, 144.8e-6, 197.1e-6, 278.7e-6],
                  down_a=[99.6e-6, 144.3e-6, 196.5e-6, 277.9e-6], offset_a=13.2e-6),
        filter=LoopFilter(r1=6.56e3, c1=165.4e-12, c2=11.0e-12, r3=13.6e3, c3=2.0e-12),
        loads=Loads(pump_f=0.2e-12, vtune_f=0.7e-12),
        bands=[band(index) for index in range(16)],
        source="made up by tests/cases/make_corner.py near the first cut's bench vco at tt; not a simulation",
    )
    corner.expect("tt").to_json(path)
    return corner


if __name__ == "__main__":
    make()
    print(f"wrote {OUT}")
