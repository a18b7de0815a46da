# Snorel

Snorel is a 2.4 GHz spread-spectrum clock generator for the transmit clock of a 4.8 Gb/s half-rate serial link, built at transistor level on SKY130 (1.8 V ±5 %, -40 to 125 C). It is a type-II charge-pump PLL around a Class-C LC oscillator, locked to a 100 MHz reference. A third-order MASH 1-1-1 with a 24-bit accumulator sets a fractional divide ratio of 23.892 to 23.999, and a triangle generator sweeps it for a downspread of 4,460 ppm at 31.5 kHz. Start-up logic is to calibrate the oscillator's amplitude and band before the loop closes, and a Python z-domain model is to carry the loop figures. This first cut has every analog block on transistors and the MASH in SystemVerilog. The sequencer, calibrations, registers, loop model and drawn bank are not built yet, and `signoff/pending` lists each of them.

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

Every figure below is from the schematic with estimated wire loads (nothing is drawn yet) at the typical corner unless the row says otherwise. Each names the bench that made it. `signoff run` reruns the sign-off benches (`lock`, `divider`) on every landing. The block benches are run by `make`, and their figures here come from one run of each at tt.

| Figure | Limit | Value | Run | Source |
|---|---|---|---|---|
| Whole-loop frequency error, last 20 reference cycles (lock_typical) | at most 100 ppm | -0.12 ppm | bench `lock`, tt | schematic |
| Whole-loop largest phase error at the PFD, last 20 cycles (lock_typical_phase) | at most 50 ps | 17.2 ps | bench `lock`, tt | schematic |
| Supply power of the whole loop in lock (power) | at most 50 mW | 19.1 mW | bench `lock`, tt | schematic |
| Divider cycles with a count other than 16 + P (divider_errors) | 0 | 0 of 84 | bench `divider`, tt, ss and ff | schematic |
| CPU time of bench `lock` at tt (of `divider`, a corner) | 20 min (5 min) | 14.6 min (2.1 to 2.4 min) | benches `lock` and `divider` in `signoff run` | schematic |
| Oscillator range over VTUNE 0.4 to 1.4 V, 16 bands | | 2.166 to 2.675 GHz | bench `vco`, tt | schematic |
| Oscillator gain at VMID | | 124 to 164 MHz/V | bench `vco`, tt | schematic |
| Detector trip at 2.2, 2.4 and 2.6 GHz | half a step below 0.5 V | 0.4940, 0.4941, 0.4939 V | bench `detector`, tt | schematic |
| Behavioural loop static phase error and frequency error | | 9.9 ps, -0.46 ppm | bench `settle`, tt | behavioural oscillator and divider, transistor PFD, pump and filter |
| Pump up/down mismatch over 0.4 V to VDD - 0.4 V | within 2 % | 0.37 % worst | bench `charge_pump`, tt | schematic |
| Loop filter C1, C2, R1, R3, C3 | | 165 pF, 11.0 pF, 6.57 kOhm, 13.5 kOhm, 2.01 pF | bench `filter`, tt | schematic |
| Output duty cycle and power at 100 fF | | 49.9 %, 3.88 mW | bench `outbuf`, tt | schematic |
| MASH RTL against its Python reference | no difference | none in 100,000 cycles at 0.892, 0.9455, 0.999 and with the triangle | `tests/test_mash.py` | RTL (Icarus) |

The rows of the specification that this cut does not measure yet (range, overlap, swing, bandwidth, phase margin, jitter, spur, spread, lock time, model agreement, logic and flow) stand in `signoff/pending` with their reasons. The datasheet is `doc/datasheet.rst`.

## Running it

You need the `signoff` sign-off tool on your PATH, with ngspice, Icarus Verilog and Yosys, and the SKY130 PDK under `$PDK_ROOT`. The sign-off's last line is its verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

Set up the Python environment and run the whole sign-off:

    make venv
    make signoff

Run the project's tests:

    make test

`.ci/run` does both and prints `signoff/pending`. One bench at one corner is `make BENCH CORNER=tt`, where BENCH is one of `vco`, `vco_dac`, `detector`, `bias`, `divider_count`, `pfd`, `charge_pump`, `filter`, `outbuf`, `settle` (the behavioural closed loop), `divider` and `lock`. `make temperature-ends` runs the oscillator and detector benches at -40 and 125 C, and `make filter-sizing` prints the loop filter sizing.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block, and the hierarchy files `vco.spice`, `divider.spice` and `snorel.spice` (the analog top) |
| `bench/` | ngspice testbenches of the blocks, and the sign-off benches `divider.py` and `lock.py` |
| `rtl/` | SystemVerilog of the MASH modulator and its triangle generator |
| `model/snorel/` | Python package: MASH reference, measurement code, loop filter sizing, ngspice runner |
| `tests/` | pytest cases, with the inputs they read in `tests/cases/` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review table, design failures and plots (`doc/plots.py` makes the PNG files) |

Python packages come from `requirements.txt` through `make venv`. Every package named by the specification was served, so none was replaced.
