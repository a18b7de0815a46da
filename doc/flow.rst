Logic through the stock flow
============================

The start-up logic (top ``snorel_ctrl``, every file in ``rtl/``, the package first) goes through the kit's stock OpenROAD flow scripts on platform sky130hd by one short script, as the specification's sign-off section asks: routed with no violation, and no negative slack at the slow and the fast corner with a 5 % derate.

Script
------

``flow/run.sh WORK_DIR`` runs ``make`` in ``$FLOW_HOME`` with ``flow/config.mk`` as the design configuration and ``WORK_DIR`` as the flow's work folder, so that nothing of the flow is copied into the repository and every result stays outside the source tree. ``make flow`` runs it into ``build/flow`` through ``bench/flow.py``, which is also the command bench ``flow`` of ``signoff/snorel.toml`` (``signoff sim signoff/snorel.toml flow -j 1``); the bench empties the flow's folders first, runs the script, and prints the figures below from the flow's own reports and metrics. It exits non-zero when the flow stops or a report is missing or unparsed.

The configuration:

- Yosys reads the SystemVerilog through its built-in slang front end (``SYNTH_HDL_FRONTEND = slang``).
- ``CORNERS = slow fast``: the slow view is ``sky130_fd_sc_hd__ss_100C_1v60`` and the fast one ``sky130_fd_sc_hd__ff_n40C_1v95``, the slowest and fastest views that the kit gives around the specified 1.71 to 1.89 V and -40 to 125 C. The kit has no 125 C view; 1.60 V at 100 C is the slowest one beyond the supply range. Every repair step works on both corners.
- Adders and multipliers stay as parallel-prefix and Booth modules that timing repair may swap (``SWAP_ARITH_OPERATORS``, with the hierarchical netlist that it needs). The kit's ripple of full adders, or a flat ABC run, gives a ripple carry that takes about 16 ns for a 24-bit addition at the slow corner (the design failures, "Start-up logic").
- The clock tree is built first (``SKIP_CTS_REPAIR_TIMING = 1``); ``flow/post_cts.tcl`` then reads the constraints again with the tree built (propagated clocks) and repairs setup and hold, with ``HOLD_SLACK_MARGIN`` of 50 ps.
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
- Analog controls (B, D, ICP, OFS, FORCE) on REFCLK must reach their blocks within 3 ns of the edge.
- AMP_HI and rst_n are asynchronous: each is bounded to one REFCLK period from its port (``set_max_delay -ignore_clock_latency``) with no hold check.
- The crossings between REFCLK and CLKDIV (the synchronised load request, acknowledge, gate, done and reference toggle, the count clear into the counter's reset synchroniser, the settings words held from one load request to its acknowledge, and the count held while its done flag is set) keep a bound of one period of the receiving clock (``set_max_delay -ignore_clock_latency``) and have no hold check (``set_false_path -hold``). No clock groups or full false paths are used.

Modulus timing
~~~~~~~~~~~~~~

The divider's cells read P 8 to 15 oscillator cycles after the falling edge of CLKDIV, so the datasheet asks that all four bits of P leave a register on that falling edge and reach the divider's pins 0.2 to 2.0 ns after it. ``rtl/snorel_modulator.sv`` registers P on the falling edge. The constraints put output delays of -2.0 ns (max) and -0.2 ns (min) on P against the falling edge of CLKDIV, and move both checks onto the launching edge itself (multicycle 0 for setup, -1 for hold, from the falling edge only). Setup then requires each bit to arrive no later than 2.0 ns after the edge, and hold no earlier than 0.2 ns, at both corners; the edge is the one at the logic's CLKDIV pin, and the clock tree's latency counts in the arrival.

Results
-------

The figures below come from the flow's routed layout, with parasitics extracted by the flow (OpenRCX, one set of rules for both corners), in the run of bench ``flow`` by ``signoff sim signoff/snorel.toml flow -j 1`` on 2026-12-22; ``make flow`` on the same day gave the same figures to the last digit. Power is the flow's vectorless estimate at its default activity, not a simulation of the logic's own switching.

.. list-table::
   :header-rows: 1

   * - figure
     - slow (ss, 1.60 V, 100 C)
     - fast (ff, 1.95 V, -40 C)
   * - worst setup slack
     - -4.312 ns
     - +0.847 ns
   * - worst hold slack
     - +0.184 ns
     - +0.048 ns
   * - P arrival after the falling edge of CLKDIV
     - 1.963 to 2.255 ns
     - 0.716 to 0.830 ns
   * - power (vectorless)
     - 13.7 mW
     - 19.9 mW

- Route: 0 violations from the detailed router, and 0 nets breaking the antenna rule after one diode was inserted.
- Area: 84,142 um2 of standard cells in 11,093 cells, of which 2,189 are tap cells and one an antenna diode, on a core of 164,803 um2 and a die of 167,559 um2 (utilisation 51 %). The logic itself is 905 registers, 6,616 multi-input gates, 182 inverters and 142 clock buffers, and 1,058 buffers added by repair.
- CPU time: 38.2 minutes on one core for the whole flow, most of it in the repair after global routing (8.3 minutes) and the detailed router with its antenna repair (about 20 minutes), both working on the paths that still miss setup. The aim of 10 minutes is not met.

So the rows stand as follows: hold slack and route are met; setup slack is not. At the slow corner 182 endpoints miss setup: the register write's range check from the port (-4.31 ns), the analog controls against their 3 ns output budget (D -3.16 ns, B -1.16 ns, OFS -0.86 ns, FORCE -0.43 ns), the trip-code prediction's multiply stage (-1.95 ns), and the late end of the P window (2.26 ns against 2.0 ns, slack -0.36 ns with the setup uncertainty). The early end of the P window holds at both corners. The causes and the fixes still to make are in the design failures, "Start-up logic".

Not run
-------

- The flow's ``make lvs`` (it fails as installed), and any timing at a typical corner: the rows read the slow and fast corners of one flow run.
- Sign-off's own timing check: the logic gets no configuration of kind block, so its slack is the flow's own.
- A timing run at the exact specified ends (1.71 V and 125 C): the kit has no such views.
- A picture of the routed layout: the flow's own images are over 2 MB and are not committed.
