# Snorel

Snorel is a 2.4 GHz spread-spectrum clock generator for the transmit clock of a 4.8 Gb/s half-rate serial link, delivered as SKY130 transistor IP (1.8 V ±5 %, -40 to 125 C). It is a type-II charge-pump PLL around a Class-C LC oscillator, locked to a 100 MHz reference. A third-order MASH 1-1-1 with a 24-bit accumulator sets a fractional divide ratio of 23.892 to 23.999, and a triangle generator sweeps it for a downspread of 4,460 ppm at 31.5 kHz. Start-up logic in SystemVerilog calibrates the oscillator's amplitude and band, chooses the pump current, closes the loop and follows the swing while locked, and a register block sets the mode. A Python z-domain model, fed by each corner's own bench measurements, carries the loop figures. Every analog block is a hand-written SPICE subcircuit on transistors, and the switched bank is drawn by a klayout.db script and simulated from its extraction. The logic goes through the kit's stock OpenROAD flow on sky130hd and closes timing at its slow and fast corners.

```
 REFCLK 100 MHz                                                        CKOUT/CKOUTB 2.4 GHz
   |     +-----+ UP/DN +-------------+      +-------------+ VTUNE +-----------+   +---------+   +--------+
   +---->| pfd |------>| charge_pump |----->| loop_filter |------>| vco_core  |-->| cml_buf |-->| outbuf |-->
   |  +->|     |       +-------------+      +-------------+       | varactor  |   +---------+   +--------+
   |  |  +-----+            ^ ICP[1:0], OFS        ^ FORCE, VCAL  | cap_bank  |<-- B[3:0]
   |  |                                                           | tail_dac  |<-- D[7:0]
   |  |                                                           | coil      |--> peak_det --> comparator --> AMP_HI
   |  |                                                           +-----------+
   |  |  CLKDIV, asserted low                                           |
   |  +------<------ tspc_div23 x2 <-- cml2cmos <-- cml_div23 x2 <-- cml_buf
   |                      ^ P[3:2]                      ^ P[1:0]
   |   +----------------------------------------------------+
   +-->| logic snorel_ctrl (SystemVerilog): sequencer, band |  P[3:0] on the falling edge of CLKDIV
       | search, amplitude calibration, lock detector,      |  B, D, ICP, OFS, FORCE to the analog top
       | registers, MASH 1-1-1 and triangle generator       |<-- AMP_HI, CLKDIV, register port
       +----------------------------------------------------+
```

## Results

<!-- results: begin -->

This table is not generated yet. `make results` replaces it with the table that `doc/results.py` writes from the final sign-off run. Until then it gives the figures of the clean-clone CI run of 2026-12-22 (`signoff run` on `signoff/cap_bank.toml` and `signoff/snorel.toml`), with the least and greatest value over tt, ss and ff. Phase noise, the figure of merit and jitter are estimates from the impulse sensitivity function and `.noise`.

| Figure (row) | Limit | Value | Run | Source |
|---|---|---|---|---|
| Lowest frequency of the lowest band (range_low) | at most 2.34 GHz | 2.062 to 2.305 GHz | bench `blocks`, tt, ss, ff | schematic, extracted bank |
| Highest frequency of the highest band (range_high) | at least 2.46 GHz | 2.541 to 2.822 GHz | bench `blocks`, tt, ss, ff | schematic, extracted bank |
| Overlap of neighbouring bands (band_overlap) | at least 0.333 step | 1.63 steps least | bench `blocks`, tt, ss, ff | schematic, extracted bank |
| Largest step error of the drawn bank (bank_step) | at most 0.5 LSB | 0.009 to 0.012 LSB | bench `bank` of `signoff/cap_bank.toml`, tt, ss, ff | extracted |
| Swing after calibration, every band (swing) | 0.45 to 0.55 V | 0.481 to 0.501 V | bench `blocks`, tt, ss, ff | schematic, extracted bank |
| Closed-loop bandwidth at VCAL, every band (bandwidth) | 0.7 to 1.4 MHz | 0.80 to 1.18 MHz | bench `blocks`, tt, ss, ff | model |
| Phase margin at VCAL, every band (phase_margin) | at least 45 deg | 48.2 deg least | bench `blocks`, tt, ss, ff | model |
| Bandwidth and phase margin at the VTUNE extremes (own rows) | 0.7 to 1.4 MHz, 45 deg | 0.75 to 1.27 MHz, 48.6 deg least | bench `blocks`, tt, ss, ff | model |
| Integrated jitter, 10 kHz to 100 MHz, MASH on, spread off (jitter) | at most 2.5 ps at ss | 1.44 ps at ss (1.40 at tt and ff) | bench `blocks`, ss | model estimate |
| Oscillator figure of merit at 1 MHz (fom_stretch) | at most -176 dBc/Hz, stretch | -179.1 to -185.2 dBc/Hz | bench `blocks`, tt, ss, ff | estimate, schematic with extracted bank |
| Reference spur, pump mismatch, no trim (ref_spur, ref_spur_stretch) | at most -40 dBc at ss (-45 stretch) | -83.1 dBc worst of 9 runs | bench `pump`, ss, nominal and 8 samples | schematic with extracted bank |
| Dummy node against the pump output while UP or DN is on (own row dummy_tracking) | at most 100 mV | 64.2 mV worst of 9 runs | bench `pump`, ss, nominal and 8 samples | schematic |
| Spread depth and rate (spread_depth, spread_rate) | 4,000 to 5,000 ppm, 30 to 33 kHz | 4,510 to 4,525 ppm, 31.52 kHz | bench `blocks`, tt, ss, ff | model |
| Reset to 100 ppm, spread off (lock_time) | at most 100 us | 65.5 to 67.1 us | bench `blocks`, tt, ss, ff | model around the RTL (cocotb, Icarus) |
| Band chosen at one temperature end, VTUNE at the other (own row drift_reach) | inside the window | 359 mV to spare, least | bench `blocks`, tt, ss, ff | schematic, extracted bank |
| Worst tank device voltage over search, calibration and lock (own row tank_stress) | at most 1.95 V | 1.709 to 1.787 V | bench `blocks`, tt, ss, ff | schematic, extracted bank |
| Settling frequency error (lock_corners) | at most 100 ppm | -21.4 to -12.3 ppm | bench `loop`, tt, ss, ff | behavioural oscillator and divider, transistor PFD, pump and filter |
| Cycles between CLKDIV edges, ten cycles from ±200 ps (lock_count) | 24 | 24 in all 60 | bench `loop`, tt, ss, ff | schematic, extracted bank |
| VTUNE move against the model's (lock_sign) | 0.5 to 2 | 0.93 to 1.14 | bench `loop`, tt, ss, ff | schematic and model |
| Model against the settling run (agree) | at most 20 % | 10.3 to 13.7 % | bench `loop`, tt, ss, ff | model and behavioural loop |
| Whole-loop frequency error, last 20 of 160 cycles (lock_typical) | at most 100 ppm | -37.7 ppm | bench `lock`, tt | schematic, extracted bank |
| Whole-loop largest phase error, last 20 cycles (lock_typical_phase) | at most 50 ps | 26.4 ps | bench `lock`, tt | schematic, extracted bank |
| Model against the transistor loop's step (agree_typical) | at most 20 % | 13.3 % | bench `lock`, tt | model and schematic |
| Supply power of the whole loop in lock (power) | at most 50 mW | 20.2 mW | bench `lock`, tt | schematic, extracted bank |
| Divider cycles with a count other than 16 + P (divider_errors) | 0 | 0 | bench `divider`, tt, ss, ff | schematic |
| Logic bench failures, cases, unknown outputs after reset (logic_bench, logic_cases, logic_reset) | 0, at least 6, 0 | 0, 20, 0 | bench `logic` | RTL (Icarus) around the model |
| Drawn bank: DRC errors (KLayout deck, Magic), LVS, area | 0, match | 0 and 0, match, 6,459 um2 | `signoff run signoff/cap_bank.toml` | layout |
| CPU on one core: `blocks` without and with its noise part, `loop` a corner; `pump` a sample; `lock`; `logic` | 10 and 10 more, 6, 3, 20, 5 min | 7.8 to 9.4 and 3.4 to 3.5 more, 5.8 to 6.9, 1.8 to 2.2, 14.9, 3.6 min | the benches above | |
| MASH RTL against its Python reference | no difference | none in 100,000 cycles | `tests/test_mash.py` | RTL (Icarus) |

<!-- results: end -->

Every figure says where it comes from. A schematic source with an extracted bank ("schematic, extracted bank" or "schematic, cap_bank extracted") means every block from its schematic, with the switched bank simulated from the netlist that Magic extracts from its drawn layout (capacitance only). "Model" means the z-domain model fed by the measurements of bench `blocks` at the same corner in the same run. The drawn bank's DRC (the kit's KLayout deck and Magic) and LVS are checks of its own configuration rather than rows, and gave no error and a match in the CI run of 2026-12-22. The datasheet gives the figures of each block at each corner, the modes, the register map, start-up timing, pins, power and area. Bench `loop` takes 6.4 and 6.9 CPU-minutes at tt and ff, over its budget of 6, because the extracted bank adds 60 switch fingers and their wiring to every oscillator run.

## Corners

| Corner | Process | Supply | Temperature | Resistors and capacitors | Why it is there |
|---|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical | Nominal operation, and the only corner of the power and whole-transistor-loop rows |
| ss | slow | 1.71 V | 125 C | high | Least oscillator gain and headroom, largest filter time constants; jitter and spur are specified here |
| ff | fast | 1.89 V | -40 C | low | Highest frequencies and gain, largest device stress, shortest divider delay |

The crossings (slow process at -40 C and 1.71 V, fast process at 125 C and 1.71 V, slow transistors with low resistors and capacitors, fast transistors with high ones) are run once outside CI by `make crossings` and recorded in the crossings note in `doc/`.

## Sign-off and tests

Run the whole sign-off (the drawn bank, then every row of the specification at every corner):

    make venv
    make signoff

which runs `signoff run` on `signoff/cap_bank.toml`, `signoff/snorel.toml` and `signoff/outbuf_crossing.toml` (the output buffer at the crossing of slow transistors with low passives) after drawing the bank. Run the project's tests:

    make test

The sign-off's last line is its verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN. After a sign-off run, `make results plots RUN=build/signoff DATE=YYYY-MM-DD LABEL="..."` writes the results table above and in the datasheet, and the datasheet's plots, from that run's folders.

## Running it

You need the `signoff` sign-off tool on your PATH, with ngspice, Icarus Verilog, Yosys, OpenROAD, KLayout, Magic and netgen, the SKY130 PDK under `$PDK_ROOT` and OpenROAD-flow-scripts under `$FLOW_HOME`. The layout script uses the pinned `klayout` Python package that `make venv` installs.

`signoff/cap_bank.toml` signs off the drawn bank (DRC, LVS and its step), `signoff/snorel.toml` every row of the specification, the logic's flow run among them, and `signoff/outbuf_crossing.toml` the output buffer at 2.9 GHz with slow transistors and low passives. `.ci/run` runs the tests, draws the bank, runs the three sign-offs and prints `signoff/pending`. One bench at one corner is `make BENCH CORNER=tt`, where BENCH is one of `vco`, `vco_dac`, `detector`, `bias`, `divider_count`, `pfd`, `charge_pump`, `filter`, `outbuf`, `force` (the calibration hold with both clocks running), `settle` (the behavioural closed loop), `divider`, `blocks` (every band's tuning curve and calibration, phase noise and jitter, then the model), `loop` (settling and ten-cycle runs), `pump` (the reference spur in lock, nominal and 8 mismatch samples at ss), `ampcal` (amplitude calibration in three bands with 8 mismatch samples at tt), `tracking` (swing tracking between the temperature ends) and `lock` (the whole loop on transistors). `make flow` runs the logic through the stock OpenROAD flow into `build/flow`, and `make -j3 crossings` runs every block's shortest bench at the four crossings. `make bank CORNER=ss` runs the drawn bank's capacitance bench on its extraction. `make logic` runs the logic bench and the reset test. `make icp-limits` sizes the pump table from the last records of bench `blocks` at tt, ss and ff, `make temperature-ends` runs the oscillator and detector benches at -40 and 125 C, and `make filter-sizing` prints the loop filter sizing.

## Layout of the repository

| Folder | Contents |
|---|---|
| `layout/` | The klayout.db script that draws the switched bank (`make layout` writes `build/layout/cap_bank.gds`, `make layout-picture` also the PNG in `doc/`) |
| `spice/` | One hand-written subcircuit a block, and the hierarchy files `vco.spice`, `divider.spice` and `snorel.spice` (the analog top) |
| `bench/` | ngspice testbenches of the blocks, the sign-off benches `divider.py`, `lock.py`, `corner.py` (benches `blocks` and `loop`, with the noise parts in `oscillator_noise.py` and `pump_noise.py`), `spur.py` (bench `pump`), `bank.spice` (the bank's capacitance), `ampcal.py`, `tracking.py`, `flow.py` and `logic.py`, the crossings' configurations in `bench/crossings/`, and in `bench/ctrl/` the cocotb closed loop of the logic around the model |
| `flow/` | The logic's configuration, constraints and Tcl steps for the kit's stock OpenROAD flow, run by `flow/run.sh` (bench `flow`, `bench/flow.py`) |
| `rtl/` | SystemVerilog of the start-up and register logic `snorel_ctrl`, the MASH modulator and its triangle generator |
| `model/snorel/` | Python package: the z-domain loop model (`loop.py`, `plant.py`), corner records, pump table sizing, MASH reference, impulse sensitivity and phase noise (`isf.py`), jitter (`jitter.py`), reference spur (`spur.py`), measurement code, loop filter sizing, ngspice runner |
| `tests/` | pytest cases, with the inputs they read in `tests/cases/`, and in `tests/faults/` the deliberate test bugs that `signoff run` plants in a copy |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review table, design failures, the results table that `doc/results.py` generates (`make results`), the plots that `doc/plots.py` makes from run folders (`make plots`), and the area estimate of the undrawn blocks (`doc/area.py`, `make area`) |

Python packages come from `requirements.txt` through `make venv`. Every package named by the specification was served, so none was replaced.
