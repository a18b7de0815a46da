# Snorel

Snorel is a 2.4 GHz spread-spectrum clock generator for the transmit clock of a 4.8 Gb/s half-rate serial link, built at transistor level on SKY130 (1.8 V ±5 %, -40 to 125 C). It is a type-II charge-pump PLL around a Class-C LC oscillator, locked to a 100 MHz reference. A third-order MASH 1-1-1 with a 24-bit accumulator sets a fractional divide ratio of 23.892 to 23.999, and a triangle generator sweeps it for a downspread of 4,460 ppm at 31.5 kHz. Start-up logic in SystemVerilog calibrates the oscillator's amplitude and band, chooses the pump current, closes the loop and follows the swing while locked; a Python z-domain model, fed by each corner's own bench measurements, carries the loop figures. This second cut has every analog block on transistors, the logic in RTL and the model; the drawn bank, the noise estimates, the logic's flow run and the crossings are not built yet, and `signoff/pending` lists each of them.

```
 REFCLK 100 MHz                                                        CKOUT/CKOUTB 2.4 GHz
   |     +-----+ UP/DN +-------------+      +-------------+ VTUNE +-----------+   +---------+   +--------+
   +---->| pfd |------>| charge_pump |----->| loop_filter |------>| vco_core  |-->| cml_buf |-->| outbuf |-->
   |  +->|     |       +-------------+      +-------------+       | varactor  |   +---------+   +--------+
   |  |  +-----+            ^ ICP[1:0], OFS        ^ FORCE, VMID  | cap_bank  |<-- BAND[3:0]
   |  |                                                           | tail_dac  |<-- AMP[7:0]
   |  |                                                           | coil      |--> peak_det --> comparator --> AMP_HI
   |  |                                                           +-----------+
   |  |  CLKDIV, asserted low                                           |
   |  +------<------ tspc_div23 x2 <-- cml2cmos <-- cml_div23 x2 <-- cml_buf
   |                      ^ P[3:2]                      ^ P[1:0]
   |   +------------------------------------------------------+
   +-->| logic (SystemVerilog): MASH 1-1-1 and triangle built;  |  P[3:0] on the falling edge of CLKDIV
       | sequencer, calibrations, lock detector, registers next |
       +--------------------------------------------------------+
```

## Results

Every figure below comes from the run named in its row, from the schematic with the switched bank's wire loads estimated (nothing is drawn yet), or from the model fed by that run's measurements. "tt, ss, ff" gives the least and greatest value over the three corners of the specification (tt 27 C 1.8 V; ss 125 C 1.71 V, passives high; ff -40 C 1.89 V, passives low). The runs are those of the clean-clone `.ci/run` of 2026-12-22 (`signoff run signoff/snorel.toml`, whose benches every landing repeats); the design review table and the datasheet name the few figures that come from single bench runs (`signoff sim`) instead.

| Figure (row) | Limit | Value | Run | Source |
|---|---|---|---|---|
| Lowest frequency of the lowest band (range_low) | at most 2.34 GHz | 2.044 to 2.294 GHz | bench `blocks`, tt, ss, ff | schematic |
| Highest frequency of the highest band (range_high) | at least 2.46 GHz | 2.524 to 2.823 GHz | bench `blocks`, tt, ss, ff | schematic |
| Overlap of neighbouring bands (band_overlap) | at least 0.333 step | 1.63 steps least | bench `blocks`, tt, ss, ff | schematic |
| Swing after calibration, every band (swing) | 0.45 to 0.55 V | 0.488 to 0.519 V | bench `blocks`, tt, ss, ff | schematic |
| Closed-loop bandwidth at VCAL, every band (bandwidth) | 0.7 to 1.4 MHz | 0.82 to 1.21 MHz | bench `blocks`, tt, ss, ff | model |
| Phase margin at VCAL, every band (phase_margin) | at least 45 deg | 47.7 deg least | bench `blocks`, tt, ss, ff | model |
| Bandwidth and phase margin at the VTUNE extremes (own rows) | 0.7 to 1.4 MHz, 45 deg | 0.76 to 1.28 MHz, 48.3 deg least | bench `blocks`, tt, ss, ff | model |
| Spread depth and rate (spread_depth, spread_rate) | 4,000 to 5,000 ppm, 30 to 33 kHz | 4,501 to 4,523 ppm, 31.52 kHz | bench `blocks`, tt, ss, ff | model |
| Reset to 100 ppm, spread off (lock_time) | at most 100 us | 65.8 to 67.1 us | bench `blocks`, tt, ss, ff | model around the RTL (cocotb, Icarus) |
| Band chosen at one temperature end, VTUNE at the other (own row drift_reach) | inside the window | 251 mV to spare, least | bench `blocks`, tt, ss, ff | schematic |
| Worst tank device voltage over search, calibration and lock (own row tank_stress) | at most 1.95 V | 1.762 to 1.804 V | bench `blocks`, tt, ss, ff | schematic |
| Settling frequency error (lock_corners) | at most 100 ppm | -21.1 to -15.0 ppm | bench `loop`, tt, ss, ff | behavioural oscillator and divider, transistor PFD, pump and filter |
| Cycles between CLKDIV edges, ten cycles from ±200 ps (lock_count) | 24 | 24 in all 60 | bench `loop`, tt, ss, ff | schematic |
| VTUNE move against the model's (lock_sign) | 0.5 to 2 | 0.90 to 1.13 | bench `loop`, tt, ss, ff | schematic and model |
| Model against the settling run (agree) | at most 20 % | 9.8 to 10.7 % | bench `loop`, tt, ss, ff | model and behavioural loop |
| Whole-loop frequency error, last 20 of 160 cycles (lock_typical) | at most 100 ppm | -12.9 ppm | bench `lock`, tt | schematic |
| Whole-loop largest phase error, last 20 cycles (lock_typical_phase) | at most 50 ps | 23.7 ps | bench `lock`, tt | schematic |
| Model against the transistor loop's step (agree_typical) | at most 20 % | 6.7 % | bench `lock`, tt | model and schematic |
| Supply power of the whole loop in lock (power) | at most 50 mW | 19.5 mW | bench `lock`, tt | schematic |
| Divider cycles with a count other than 16 + P (divider_errors) | 0 | 0 | bench `divider`, tt, ss, ff | schematic |
| Logic bench failures, cases, unknown outputs after reset (logic_bench, logic_cases, logic_reset) | 0, at least 6, 0 | 0, 20, 0 | bench `logic` | RTL (Icarus) around the model |
| CPU on one core: `blocks`, `loop` a corner; `lock`; `logic` | 10, 6, 20, 5 min | 5.6 to 6.7, 4.3 to 5.0, 11.1, 3.5 min | the benches above | |
| MASH RTL against its Python reference | no difference | none in 100,000 cycles | `tests/test_mash.py` | RTL (Icarus) |

Jitter, the reference spur, swing matching, the figure of merit, the drawn bank's step and the logic's flow rows are not measured yet; they stand in `signoff/pending` with their reasons. The datasheet is `doc/datasheet.rst`, the design review table `doc/design_review.rst`, and the design failures with their causes and fixes `doc/failures.rst`.

## Running it

You need the `signoff` sign-off tool on your PATH, with ngspice, Icarus Verilog and Yosys, and the SKY130 PDK under `$PDK_ROOT`. The sign-off's last line is its verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

Set up the Python environment and run the whole sign-off:

    make venv
    make signoff

Run the project's tests:

    make test

`.ci/run` does both and prints `signoff/pending`. One bench at one corner is `make BENCH CORNER=tt`, where BENCH is one of `vco`, `vco_dac`, `detector`, `bias`, `divider_count`, `pfd`, `charge_pump`, `filter`, `outbuf`, `force` (the calibration hold with both clocks running), `settle` (the behavioural closed loop), `divider`, `blocks` (every band's tuning curve and calibration, then the model), `loop` (settling and ten-cycle runs) and `lock` (the whole loop on transistors). `make logic` runs the logic bench and the reset test. `make icp-limits` sizes the pump table from the last records of bench `blocks` at tt, ss and ff, `make temperature-ends` runs the oscillator and detector benches at -40 and 125 C, and `make filter-sizing` prints the loop filter sizing.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block, and the hierarchy files `vco.spice`, `divider.spice` and `snorel.spice` (the analog top) |
| `bench/` | ngspice testbenches of the blocks, the sign-off benches `divider.py`, `lock.py`, `corner.py` (benches `blocks` and `loop`) and `logic.py`, and in `bench/ctrl/` the cocotb closed loop of the logic around the model |
| `rtl/` | SystemVerilog of the start-up and register logic `snorel_ctrl`, the MASH modulator and its triangle generator |
| `model/snorel/` | Python package: the z-domain loop model (`loop.py`, `plant.py`), corner records, pump table sizing, MASH reference, measurement code, loop filter sizing, ngspice runner |
| `tests/` | pytest cases, with the inputs they read in `tests/cases/`, and in `tests/faults/` the deliberate test bugs that `signoff run` plants in a copy |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review table, design failures and plots (`doc/plots.py` makes the PNG files) |

Python packages come from `requirements.txt` through `make venv`. Every package named by the specification was served, so none was replaced.
