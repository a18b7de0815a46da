Logic through the stock flow
============================

The start-up logic (top ``snorel_ctrl``, every file in ``rtl/``, the package first) goes through the kit's stock OpenROAD flow scripts on platform sky130hd by one short script, as the specification's sign-off section asks: routed with no violation, and no negative slack at the slow and the fast corner with a 5 % derate.

Script
------

``flow/run.sh WORK_DIR`` runs ``make`` in ``$FLOW_HOME`` with ``flow/config.mk`` as the design configuration, ``WORK_DIR`` as the flow's work folder and two cores (``NUM_CORES = 2``), so that nothing of the flow is copied into the repository and every result stays outside the source tree. The two cores are the detailed router's two threads, which is the share of the machine that the flow has beside the other benches. ``make flow`` runs it into ``build/flow`` through ``bench/flow.py``, which is also the command bench ``flow`` of ``signoff/snorel.toml`` (``signoff sim signoff/snorel.toml flow -j 1``); the bench empties the flow's folders first, runs the script, simulates the routed netlist for its activity (below), and prints the figures below from the flow's own reports and metrics. It exits non-zero when the flow, the activity run or the power run stops, or a report is missing or unparsed.

The configuration:

- Yosys reads the SystemVerilog through its built-in slang front end (``SYNTH_HDL_FRONTEND = slang``).
- ``CORNERS = slow fast``: the slow view is ``sky130_fd_sc_hd__ss_100C_1v60`` and the fast one ``sky130_fd_sc_hd__ff_n40C_1v95``, the slowest and fastest views that the kit gives around the specified 1.71 to 1.89 V and -40 to 125 C. The kit has no 125 C view; 1.60 V at 100 C is the slowest one beyond the supply range. Every repair step works on both corners.
- Adders and multipliers stay as parallel-prefix and Booth modules that timing repair may swap (``SWAP_ARITH_OPERATORS``, with the hierarchical netlist that it needs). The kit's ripple of full adders, or a flat ABC run, gives a ripple carry that takes about 16 ns for a 24-bit addition at the slow corner (the design failures, "Start-up logic").
- The clock tree is built first (``SKIP_CTS_REPAIR_TIMING = 1``). ``flow/post_cts.tcl`` then gives the port registers short clock branches (below), reads the constraints again with the tree built (propagated clocks), and repairs setup and hold, with ``HOLD_SLACK_MARGIN`` of 50 ps.
- ``flow/pins.tcl`` (``IO_CONSTRAINTS``) places REFCLK in one group with B, D, ICP, OFS and FORCE, and CLKDIV in one group with the four bits of P. PD is placed by the flow's pin placer outside these groups.
- The logic instantiates the kit's integrated clock gate ``sky130_fd_sc_hd__dlclkp_1`` four times (module ``snorel_ctrl_gate``, only when ``SYNTHESIS`` is defined, as the stock flow's slang front end defines it; simulation uses a model with a falling-edge enable register). The flow times the gates' enable like any other path, and its clock tree synthesis builds a tree behind each gate's output.
- ``flow/padding.tcl`` keeps a site free each side of every ``conb_1`` tie cell before each legalisation, as the kit's npc.2 rule needs.
- ``flow/report.tcl`` runs after the flow's final report, on the routed layout's extracted parasitics, and writes each corner's worst setup and hold slack and the modulus word's arrival window to ``6_corners.rpt``.

The flow's ``make lvs`` fails as installed and is not run.

Constraints
-----------

``flow/snorel_ctrl.sdc``, in ns and pF:

- REFCLK 100 MHz. CLKDIV 125 MHz, which bounds its fastest cycle (modulus 20 at 2.46 GHz, 8.13 ns); its waveform gives a high phase of 3.2 ns, just under the shortest one (8 oscillator cycles at 2.46 GHz, 3.25 ns), so the rising-to-falling path from the modulator's code register to P is timed against it. Setup uncertainty 0.10 ns, hold 0.05 ns.
- A 5 % derate early and late on cells and nets (``set_timing_derate``).
- Every input is driven by a ``buf_4``; every output carries 20 fF.
- Register interface on REFCLK: inputs arrive 0.5 to 4.0 ns after the edge; ``reg_read_data`` and ``LOCK`` leave 4 ns for the host's wire and setup, with a host hold of 0.1 ns.
- Analog controls (B, D, ICP, OFS, FORCE, PD) on REFCLK must reach their blocks within 3 ns of the edge.
- AMP_HI and PHS are asynchronous: each is bounded to one REFCLK period from its port (``set_max_delay -ignore_clock_latency``) with no hold check. ``rst_n`` reaches only the reset synchronisers of REFCLK, CLKDIV and the CLKDIV counter and has no timing of its own (``set_false_path -from``), and the recovery and removal of every synchronised reset are timed against its clock.
- The crossings between REFCLK and CLKDIV (the synchronised load request, acknowledge, gate, done and reference toggle, the count clear into the counter's reset synchroniser, the settings words held from one load request to its acknowledge, and the count held while its done flag is set) keep a bound of one period of the receiving clock (``set_max_delay -ignore_clock_latency``) and have no hold check (``set_false_path -hold``). No clock groups or full false paths are used.

Port registers
~~~~~~~~~~~~~~

Every analog control (B, D, ICP, OFS, FORCE and PD) and every bit of P leaves the logic from a register whose only load is the port's buffer. At the slow corner the clock tree's latency is about 1.7 ns on REFCLK and 1.4 ns on CLKDIV, which with a register's clock-to-output leaves too little of the 3 ns budget of the analog controls and of the 2.0 ns end of the P window. ``flow/post_cts.tcl`` therefore moves the clock pins of these 21 registers from the tree's leaves onto the clock port's own net, so that their clock arrives through the wire from the port only. The script stops the flow unless it finds exactly 17 such registers on REFCLK and four on CLKDIV. The paths into these registers are timed with this shorter clock like every other path.

Modulus timing
~~~~~~~~~~~~~~

The divider's cells read P 8 to 15 oscillator cycles after the falling edge of CLKDIV, so the datasheet asks that all four bits of P leave a register on that falling edge and reach the divider's pins 0.2 to 2.0 ns after it. ``rtl/snorel_modulator.sv`` registers P on the falling edge. The constraints put output delays of -2.0 ns (max) and -0.2 ns (min) on P against the falling edge of CLKDIV, and move both checks onto the launching edge itself (multicycle 0 for setup, -1 for hold, from the falling edge only). Setup then requires each bit to arrive no later than 2.0 ns after the edge, and hold no earlier than 0.2 ns, at both corners; the edge is the one at the logic's CLKDIV pin, and the clock tree's latency counts in the arrival.

Logic timing
------------

Three changes to the logic close its timing at the slow corner, and each moves an event by whole REFCLK cycles:

.. list-table::
   :header-rows: 1

   * - event
     - timing
   * - register write
     - applied on the third REFCLK edge after the port samples it (before: the first). The port is registered, the lower bytes are staged and the word formed in the next cycle, and the word is checked and applied in the one after. A read still returns the addressed register one cycle after the address.
   * - B, D, ICP, OFS, FORCE
     - one REFCLK cycle after the sequencer's decision, all on the same edge, from registers with no logic after them
   * - decision on a finished count
     - six REFCLK cycles after the count (before: five), 60 ns in a count window of 5.12 us or more

Bench ``logic`` passes its 20 cases and the reset test with these changes, in ``make logic`` and in ``signoff sim signoff/snorel.toml logic -j 1`` on commit c2ae9b1 (model, RTL in Icarus; rows ``logic_bench``, ``logic_cases`` and ``logic_reset`` met). With the planted farther-band fault applied to a copy, 11 of the 20 cases fail.

Logic size
----------

The logic keeps one settings set beside the register block. The register block holds FRACTION, DEPTH and STEP as the host writes them, and a transfer copy of them on REFCLK is loaded only when the handshake to the CLKDIV clock domain is idle. The CLKDIV side no longer keeps a copy of its own: the triangle generator takes the words straight from the transfer copy on the cycle that acknowledges the load, while the REFCLK side still holds them, and runs from its own sweep registers after that. A write that lands while a set is on its way leaves a change flag set, so the newer set follows once the first is acknowledged. The six-stage count pipeline of the sequencer keeps one delay line for a finished and a timed-out count, with a flag beside it. Four integrated clock gates stop the clocks of registers that do not change in lock: the sequencer's calibration registers (band codes, count judgement, bracketing and code prediction) whenever it is idle, settling or locked, the register block's staging and settings registers except in the cycle that a write passes through them, and the transfer copy except when it loads.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - flip-flops after synthesis
     - 1,109
     - 1,045
   * - cells and area after synthesis
     - 8,378 cells, 77,857 um2
     - 8,213 cells, 74,405 um2
   * - cells of the routed layout (taps and fill included)
     - 11,805
     - 11,531
   * - core area of the routed layout
     - 192,580 um2
     - 183,470 um2
   * - flip-flops in lock on a gated clock
     - none
     - 508 of 1,045

Before is commit 7727f50: its routed figures come from the clean-clone CI run of 2026-12-23, and its synthesis figures from the stock flow's synthesis step alone on the same sources (development run of 2026-12-23). After is the routed run of the table below. The flip-flops on gated clocks are the sinks that clock tree synthesis reports behind the four gates (190, 175, 77 and 66).

Activity power
--------------

Bench ``flow`` simulates the routed netlist (``6_final.v``) on the kit's functional cell models in Icarus, around the same loop model as bench ``logic``, in case ``activity``: reset, start with spread on, lock, and after 5 us more in lock record every cell pin for one triangle period and 1 us (32.74 us in all) as VCD (``flow/activity_dump.sv``). ``flow/activity.tcl`` then loads the routed design in the stock flow's environment (``make run``), reads the extracted parasitics and the record (``read_vcd``), and reports the power at the slow and the fast view. The bench prints the activity power at each view, ``power_mw`` as the larger of the two, the vectorless figures beside them, and the count and share of pins that the record annotated. In the run below the record annotated 27,329 pins and left 3,912 without (87.5 %). Every pin left without lies in one of the nine arithmetic modules that the flow keeps as hierarchy (the MASH's three adders and six adders and multipliers of the sequencer's count judgement), whose escaped instance names the record does not match, and three antenna diodes. OpenSTA gives those pins the activity that it propagates from the annotated registers that feed them, not zero. The activity run takes about 25 CPU-s and counts in the bench's CPU time.

Results
-------

The figures below come from the flow's routed layout, with parasitics extracted by the flow (OpenRCX, one set of rules for both corners), in a development run of bench ``flow`` of 2026-12-23 with ``signoff sim signoff/snorel.toml flow -j 1`` on the committed logic. The activity power is an estimate from a gate-level simulation of the lock case with the model's plant, without the cells' delays.

.. list-table::
   :header-rows: 1

   * - figure
     - slow (ss, 1.60 V, 100 C)
     - fast (ff, 1.95 V, -40 C)
   * - worst setup slack
     - +0.023 ns
     - +1.383 ns
   * - worst hold slack
     - +0.222 ns
     - +0.071 ns
   * - P arrival after the falling edge of CLKDIV
     - 1.235 to 1.477 ns
     - 0.413 to 0.517 ns
   * - power from the activity of lock with spread on
     - 6.17 mW
     - 8.94 mW
   * - power (vectorless)
     - 10.2 mW
     - 14.8 mW

- Route: 0 violations from the detailed router and 0 nets breaking the antenna rule.
- Area: 85,404 um2 of standard cells in 11,531 cells on a core of 183,470 um2.
- Time: 27.39 CPU-minutes and 16.20 minutes of wall time for the whole bench, flow and activity run, on two cores, on a machine that other jobs shared. The CI run of 2026-12-23 on commit 7727f50 took 27.55 CPU-minutes and 15.86 minutes of wall time for the flow alone.

The setup slack at the slow view is 23 ps, against 285 ps in the CI run before the change, and an earlier development run of the same day on the logic before its last change (the triangle's registers reset to the reset settings rather than zero) gave +0.293 ns. The margin is thin, and the repair of the flow decides it.

So rows ``slack_setup``, ``slack_hold`` and ``route`` are met, and P lies inside its 0.2 to 2.0 ns window at both corners. The design failures, "Start-up logic", keep the record of the attempts that led here.

Not run
-------

- The flow's ``make lvs`` (it fails as installed), and any timing at a typical corner: the rows read the slow and fast corners of one flow run.
- Sign-off's own timing check: the logic gets no configuration of kind block, so its slack is the flow's own. That check would also see the 20 port registers on short clock branches, because it holds registers on port paths near the mean clock arrival unless they are listed as clocked apart.
- A timing run at the exact specified ends (1.71 V and 125 C): the kit has no such views.
- A picture of the routed layout: the flow's own images are over 2 MB and are not committed.
- ``make flow`` on these sources: only the runs above were made.
