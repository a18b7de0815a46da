"""Bench pump_gain: the loop's bandwidth from the pump's own currents"""

import sys
from dataclasses import replace
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import measure_blocks as mb  # noqa: E402
from snorel import icp, tank  # noqa: E402
from snorel import loop as loop_model  # noqa: E402
from snorel.corner import BANDS, Corner, RecordError  # noqa: E402
from snorel.ngspice import Clock, SimulationError, progress, workdir  # noqa: E402

RECORDS = HERE / "records"
TARGET_HZ = 2.4e9


def record_path(corner, records=RECORDS):
    return Path(records) / f"corner_{corner}.json"


def with_pump(record, pump, values, offsets, pump_load_f, limits):
    """The record with the pump's currents, the filter and the pump node's load replaced by fresh ones.

    The record holds one offset current, so it takes the one at the code of the band that holds 2.4 GHz,
    as bench blocks does.
    """
    vmid_hz = {band.band: loop_model.frequency(record, band.band, record.vmid) for band in record.bands}
    code = icp.code_for_band(record, tank.choose_band(vmid_hz, TARGET_HZ), limits)
    pump = replace(pump, offset_a=float(offsets[code]))
    loads = replace(record.loads, pump_f=pump_load_f)
    source = f"{record.source}; pump, filter and pump node load from bench pump_gain at {record.name}"
    return replace(record, pump=pump, filter=values, loads=loads, source=source).check()


def band_figures(corner, limits):
    """Bandwidth (MHz), phase margin (deg) and ICP code of every band at VMID, the code by the logic's rule."""
    rows = []
    for band in range(BANDS):
        result = loop_model.band_figures(corner, band, limits=limits)
        code = icp.code_for_band(corner, band, limits)
        rows.append((band, code, result.bandwidth_hz / 1e6, result.phase_margin_deg))
    return rows



def main():
    clock = Clock()
    env = mb.Env.from_environ()
    folder = workdir()
    progress(f"pump_gain: {env.corner}, VDD {env.vdd:g} V, {env.temp:g} C, runs in {folder}")

    # Read the tank's record of this corner
    try:
        record = Corner.from_json(record_path(env.corner), name=env.corner)
    except RecordError as error:
        progress(f"pump_gain: {error}")
        return 1
    progress(f"pump_gain: tuning curves, loads and delays from {record.source}")

    # Measure the pump and filter with the bias block
    pump, values, details, cpu = mb.pump_and_filter(folder / "pump", env)
    progress("pump_gain: up " + ", ".join(f"{value * 1e6:.1f}" for value in pump.up_a) + " uA, down "
             + ", ".join(f"{value * 1e6:.1f}" for value in pump.down_a) + f" uA at codes 0 to 3; {cpu:.1f} CPU-s")
    progress("pump_gain: record's up " + ", ".join(f"{value * 1e6:.1f}" for value in record.pump.up_a) + " uA")
    progress(f"pump_gain: filter R1 {values.r1 / 1e3:.3f} kOhm, C1 {values.c1 * 1e12:.2f} pF, "
             f"C2 {values.c2 * 1e12:.2f} pF, R3 {values.r3 / 1e3:.3f} kOhm, C3 {values.c3 * 1e12:.3f} pF")

    # Run the model in every band
    limits = icp.rtl_limits()
    corner = with_pump(record, pump, values, details["offsets_a"], details["pump_load_f"], limits)
    rows = band_figures(corner, limits)
    for band, code, bandwidth, margin in rows:
        progress(f"pump_gain: band {band:2d}, ICP code {code}, bandwidth {bandwidth:.4f} MHz, "
                 f"phase margin {margin:.2f} deg")

    for code in range(icp.CODES):
        print(f"up_ua = {pump.up_a[code] * 1e6:.4f}")
        print(f"down_ua = {pump.down_a[code] * 1e6:.4f}")
    for _, _, bandwidth, _ in rows:
        print(f"bw_mhz = {bandwidth:.6g}")
    for _, _, _, margin in rows:
        print(f"pm_deg = {margin:.6g}")
    print(f"cpu_total_s = {clock.cpu():.2f}")
    print(f"wall_s = {clock.wall():.2f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        progress(f"pump_gain failed: {error}")
        sys.exit(1)
