Design failures
===============

Each failure met while the design was built is kept here with its cause and its fix. The runs are schematic runs at tt unless a note says otherwise, and their figures come from the benches of each section: ``vco`` and ``vco_dac`` for the oscillator, ``divider_count`` and ``divider`` for the divider, ``detector`` and ``bias`` for the detector, comparator and bias, ``charge_pump``, ``pfd``, ``filter`` and ``settle`` for the pump and phase detector, ``outbuf`` for the output buffer, ``lock`` for the whole loop, and ``tests/test_mash.py`` with a Yosys synthesis for the modulator.

Oscillator
----------

Tail node too low
   The tail sat at 0.31 V, with the DAC in triode, at VB = 1.0 V and a pair width of 48 um. The pair's threshold with body effect is about 0.8 V. VB was raised to 1.2 V, which keeps 0.54 V of margin out of triode, and the pair was widened to 96 um.

Oxide stress in the bank
   With the nodes of an off unit biased at VDD, the switch oxide saw about 2.25 V at the tank's peaks. Weak diode-connected pull-ups now hold those nodes near 1.3 V.

DAC step low
   The step was 24 uA (4 % low) because the reference diode and the output sources sit at different drain voltages. The reference diode was narrowed by 4 %.

Too little reach
   The first tank put band 7 at 2.55 GHz, and band 15 reached only 31 MHz each side of VMID. The fixed capacitor was enlarged, the varactor scaled by 1.4, and VVB set to 1.5 V to centre its curve.

Loop filter capacitor on VTUNE
   C3 (2 pF) on VTUNE moved the bands down 6 MHz and cut the swing by 3 %, because the varactor's common-mode current at twice the carrier flows into it. The oscillator bench now includes R3 and C3.

Oscillator gain far above the plan's
   Kvco at VMID came out at 124 to 164 MHz/V against the plan's 55 MHz/V, because the reach each side of VMID had to cover the band step, count error, half the spread and the temperature drift. The loop filter was sized again from the measured 144 MHz/V at 2.4 GHz with the 100 uA pump code (C1 165 pF, C2 11 pF, R1 6.56 kOhm, R3 13.6 kOhm, C3 2 pF), rather than lowering the reach.

Switched bank layout
--------------------

Tap spacing at the pull-downs
   The first drawing of the bank had 4 errors in the KLayout deck and 28 in Magic's rules, all tap spacing at the bias pull-downs. Each tap was moved 0.1 um away from its device.

Extracted bank heavier than its schematic
   The extracted bank measured 92 fF more than its schematic at code 0 and 75 fF more at code 15 at tt (bench ``bank``), and its step came out 3.5 % smaller. About 40 fF of that is Magic's coupling of the fixed capacitor's top-plate metal over its bottom plate, which the kit's own capacitor cell draws the same way. The bands would have moved down about 3 %, and the top band's highest frequency at ss would have fallen below 2.46 GHz. The fixed capacitor was cut from 20.9 to 19.85 um a side and the estimated tank wiring from 15 to 5 fF a side, since the bank's buses are now extracted. Code 0 then measures 936.9 fF at tt (bench ``bank``, extracted) against 935.4 fF for the schematic before (the same bench on the schematic, ``signoff sim --schematic``).

Divider
-------

CML latches stuck balanced
   Body effect put the latch tail near 0.5 V, so a 0.4 V clock swing never turned the off clock device off and the latches sat at a balanced state. Every CML stage now swings 0.6 V, with wider clock devices.

Swallow lost in the second CML cell
   The swallow device and its P switch hung on the floating track node and were too weak, so both outputs were dragged to mid-level. The swallow is now a fully differential NOR in L1, and P gates L4.

Second CML cell swallowed twice
   Its MI came back through the converter and a TSPC flip-flop after the cell's next sampling edge. The TSPC cells now count on the falling edge of the second CML cell, which doubles the time that MI has to settle.

Extra swallow at ff
   With P1 = 0, L4's track path starved and L4 regenerated to 1 at random, adding 2 to the modulus. P now also opens L4's hold pull-down.

Second cell stuck at ss
   At ss the second CML cell never left the balanced state it starts in, because its cross-pair loop gain was too low. The cross pairs were doubled.

Swallow lost at ff, 125 C, 1.71 V
   L4 was weaker than the L3 cross pair that shares its clock device. L4 was made as wide as that pair and its P switches doubled.

Detector, comparator and bias
-----------------------------

Comparator hysteresis
   A NAND set/reset latch loaded the two latch outputs differently with the stored state, so the comparator decided against a 2.3 mV input. The outputs now drive only the gates of off PMOS devices that set or clear a weak keeper.

Start-up stuck on at ss, 125 C
   The start-up NMOS (w 0.42 um, l 20 um) carried enough current there to hold its node at 0.76 V and keep injecting into the core. It is now 8 um long, and a ten-unit pull-up overpowers it five times.

Detector supply sensitivity
   A 1/4 pull-up left the detector's bias node at 0.27 V with its mirror in triode, so the detector current moved 6 % with VDD. The pull-up is now 4/4 and the node sits at 0.5 V.

Trip drift over temperature
   REF was first fitted with an ideal constant detector bias. With the bias block's PTAT current the trip ran from 0.491 to 0.498 V over temperature, so REF was fitted again with the real current.

Detector mismatch
   Rectifier and replica of 0.6 and 1.2 um2 gave a trip sigma of 1.7 % over 10 seeds. Doubling their area gives 1.15 %, at 7.8 fF of tank load instead of 5.8 fF.

Trip read at the wrong node
   The trip was first read at the ideal source, and the source resistance with its load made a 3.5 % difference. It is now taken from the fundamental at TP.

Bias taps for the oscillator
   The first bias string gave VB = 0.6 V and VVB = 1.2 V, which starves the Class-C tail and puts the varactor off centre. The taps were moved to 1.2 V and 1.5 V.

Whole loop
----------

Divided clock polarity
   Every divider cell is asserted low, so CLKDIV's timing edge is its falling edge, and the phase detector first acted on the rising edge, where P3 of one word meets P[2:0] of the next. Both phase detector inputs now pass through equal inverters, so it compares falling edges of REFCLK and CLKDIV.

Operating point with device bypass
   With ``bypass=1`` the whole top's operating point came out with the bias core's mirror carrying 0.4 uA while its pair carried 240 uA, after gmin stepping reported success. The bias then collapsed into its zero-current state and the oscillator barely started. The lock bench runs without bypass, which gives the right bias at the cost of about 30 % more CPU time.

Charge pump and phase detector
------------------------------

Output resistance of the sources
   Long devices still changed current by 3.5 to 8 % a volt, so an uncascoded pump could not hold 2 % of mismatch over the window. Both output sources were cascoded.

Mirrors at the wrong drain voltage
   Mismatch then moved 4 to 6 % between corners, because the NMOS diode sat at its own gate voltage while the sink sat at 0.3 V. A low-voltage cascode diode and a cascoded feed leg give every mirror its output's drain voltage (worst case 1.1 % at ss).

Pump code ratio
   The ICP1 step came out at 1.83 instead of 2, because the outputs run at a lower drain voltage than their diode. The switched diode half and the stage legs were trimmed.

Dummy node follower
   A follower of minimum-length devices held the dummy node only within 65 mV of the output, which leaves a charge error at every switch event. Lengths of 0.5 and 0.3 um brought it within 23 mV.

Dummy node follower too slow with the offset current
   With the offset current on, UP leads DN by about 1.3 ns and the down sink pulls Icp out of the dummy node for that time. The follower could source and sink only 34 to 57 uA at ss, so the dummy node drooped 214 mV at code 1 and 460 mV at code 3, and 0.8 to 3.5 fC rms of charge that depends on the MASH word reached the sink when DN turned on (development runs of bench ``pump`` at ss with the old follower, ``signoff sim``, 2026-12-22). Two complementary input pairs now sum their currents into diodes that are mirrored six times onto the dummy node, which gives 0.6 to 0.8 mA of slew at ss (a development deck that forces the dummy node 0.3 V either side of the output, run outside the benches and not kept in the project).

Switch timing skew
   UPB reached the pump two inverters after the flip-flop and DN one, so the PMOS switch lagged its dummy switch by enough to give 11 fC a cycle (about 55 ps of static offset). A pass gate in the single-inversion paths brought it to -1 fC.

Reset pulse too long
   Delay inverters in the reset path made the shortest pulse 347 ps. They were removed, and the buffered outputs now set the delay.

FORCE switch resistance
   The first transmission gate had 4.6 kOhm, which slows calibration across C1. Doubling its width gave 1.9 kOhm.

Output buffer
-------------

Too slow at 2.9 GHz
   The first chain (tapered by 4 from a 1 um self-biased inverter, fed a 0.4 V CML swing) reached only 0.17 to 1.77 V with 58 % duty at tt. The CML loads were raised to 1.9 kOhm and the chain tapered by only 1.3 to 2 a stage.

Slow cold corner
   At ss and -40 C a 2/5 um first inverter gave 0.37 to 1.49 V at 2.9 GHz, because its self-bias point has the least overdrive there. A 3/7.5 um first inverter gives 0.05 to 1.57 V.

Modulator
---------

Triangle turn in series with the adder
   The first triangle compared the offset with a precomputed limit and then chose the adder's result, so the comparison was in series with the add (estimated -1.44 ns of slack at the slow corner). Two turn limits now sit in their own registers, each updated by its own adder, and the move is registered one cycle early.

Merged adders
   Synthesis merged the up and down adders into one add/subtract controlled by the turn logic, which put that logic back in front of the adder. Registering the move decision fixed it.

Bit 3 behind a clock inverter
   With P reset to 8, bit 3 needed a falling-edge flip-flop with a set, which sky130hd lacks, so it became a rising-edge flip-flop behind a clock inverter and launched later than the other bits. P now resets to 0, so all four bits use the same cell.

Benches
-------

Measure lines taken as figures
   ngspice prints each ``meas`` result as ``name = value``, which the sign-off tool reads as a figure. The decks send ``meas`` output to /dev/null and print their figures with ``echo``.

Vectors lost between analyses
   In ngspice's control language, vectors made after an analysis vanish at the next one. Loop state is made in the constant plot before the first analysis, and results are carried in ``set`` variables.

Comparison in ``let``
   ``>`` in a ``let`` line is taken as output redirection, so ``gt`` is used.

Noise run with no AC input
   ``.noise`` needs an input source with an AC value, and the supply has none, so the pump's noise run stopped. It has a separate input source of its own, apart from the circuit.

Singular matrix passed as a result
   With a floating node ngspice only warned of a singular matrix and still wrote a noise spectrum. The pump's noise run now fails on that warning.

Raw files of 400 MB
   In the oscillator session, ``delete all`` did not clear an earlier ``save all``, so every impulse-sensitivity run wrote all 864 vectors. The kicked runs now come first and write only the tank nodes, and the run that saves every node comes last.

Drift point against a later run
   At tt with the extracted bank, the drift run at 125 C gave two points of one band's curve in the wrong order, because the first runs at a new temperature start from the slow nodes of another. Where two points disagree, the later run is now kept.

Reduced digits of ``meas``
   ``meas`` prints 7 digits, which loses picoseconds on absolute edge times. The settling deck uses trig/targ differences and fits the drift of the phase error.

Short settling run
   A 200-cycle behavioural run looked settled at -15 ps, but that was the slow tail of the R1-C1 zero. At 600 cycles it settles to the static offset set by the pump's charge balance.

Second cut: calibration, bias and pump
--------------------------------------

These failures were met while the start-up logic, the loop model and the corner benches were built. Their figures are schematic figures from the benches named, at tt unless a note says otherwise.

Filter pulled away from the calibration voltage
   With FORCE on, the phase detector still saw both clocks and the pump had no enable, so the pump node ran 571 mV from VMID, VTUNE 268 mV, and the current into the shared string lifted VB by 169 mV and VVB by 83 mV (bench ``force``, band 6, both clocks running, first-cut circuit). FORCE now cuts the pump's sources, switches C1's node and the pump node to the calibration voltage as well as VTUNE, and the calibration voltage has a divider of its own. The same run gives 0.29 mV on VTUNE, 0.20 mV on C1, 0.43 mV on VB and 0.49 mV on VVB.

Loop gain following temperature
   The pump reference was the bias block's PTAT current, so Icp x R1 ran from 0.81 to 1.30 of nominal between -40 and 125 C (bench ``bias``). The reference now adds the Vgs of an NMOS over a resistor of R1's type to three PTAT units, which holds Icp x R1 within 1.1 % of its 27 C value over temperature at tt, ss and ff (bench ``bias``, with the bias block of the tuning redesign below).

CTAT loop in the wrong state
   The first Vgs-over-resistor loop used a standard PMOS mirror, whose diode needs 1.3 to 1.4 V, so its follower went into triode at 1.71 V and -40 C. The mirror is now of low-threshold PMOS, with wider NMOS devices near weak inversion.

Start-up check of the bias bench
   A fixed 45 uA threshold sat above the PTAT current at -40 C and at ss, 27 C, so the check failed on a working block. Each output is now checked against 90 % of its own operating point.

Calibration voltage at VDD/2
   A band chosen cold at ss reached only 22.1 MHz below its calibration frequency when hot, against 25.9 MHz needed (half a step, count error, half the spread and 2 MHz). The calibration voltage now rises 0.7 mV/K, so the frequency sampled there moves 7 to 8.5 MHz between the temperature ends instead of 21 to 27 MHz. That fix was later replaced by the one in "Band ends beyond a band's reach" below.

Filter hold before band search
   A fully discharged filter takes 10.6 us at tt and 14.6 us at ss to come within 1 mV of the calibration voltage through the FORCE switches (bench ``filter``), and the sequencer reached its first band count sooner. Band search now waits until FORCE has been on for 16 us, which moves reset to 100 ppm on the test record from 55.6 to 65.4 us (bench ``logic``, model).

Start-up logic
--------------

Reference monitor aliasing
   The monitor sampled a REFCLK/2 toggle on CLKDIV, and once the loop closed CLKDIV rose close to REFCLK's rising edge, so the samples aliased and raised a false reference loss. The monitor now samples REFCLK/8 and trips after 16 idle CLKDIV cycles.

Swing tracking too slow
   The DAC is linear, so following a temperature ramp takes the code from 116 to 224 when heating and to 66 when cooling. One step per 2.56 us let the swing reach 0.383 V and 0.661 V over a 150 us ramp (bench ``logic``, model). The tracking period is now 320 ns, it steps up after three low samples, and a successful trial step down is followed by the next one a period later.

One cycle on the wrong code at a band change
   A registered search code left a faster band on band 8's tail code for one REFCLK cycle. The tail code now comes from the band register during search, so B and D change on the same edge.

Lock time read from the instantaneous frequency
   The start-up case read the oscillator's frequency at each falling edge of REFCLK from VTUNE at that instant. At ff, once the pump table was sized again (band 12 on the 175 uA code), the charge that the MASH word varies from cycle to cycle moved that reading by up to 119 ppm for as long as the run lasted, so the lock time came out at 94.5 us, which was only where the record ended (model around the record of bench ``blocks`` at ff). A model sampled at the reference rate sees the mean frequency over each reference cycle, the oscillator cycles run between two samples over the time between them, and that mean stays within 76 ppm at ff after 70 us. The lock time is now read from it, and the instantaneous frequency is still recorded.

Logic too slow at the slow corner
   The first development runs of ``flow/run.sh`` (slow view ss, 1.60 V, 100 C, with the 5 % derate) missed setup by 15 ns on REFCLK after the global route's repair and by 9 ns on CLKDIV after the clock tree's. Three causes: the kit's map of adders into a ripple of full adders, and a flat ABC run that folds the prefix carry back into a ripple of majority gates, took about 16 ns for the MASH's and the triangle's 24-bit additions against the 8 ns CLKDIV cycle; the sequencer judged a finished count in the same REFCLK cycle through about eight carry chains and an 8 by 9 multiply into the tail code; and the search code multiplied cal8 on the way to D. The flow now keeps adders as parallel-prefix modules that repair may swap, the sequencer judges a count through register stages and acts on it a fixed number of REFCLK cycles later, and each band's search code is registered from cal8, which is set at least a cycle before search leaves band 8, so B and D still change on the same edge.

   The routed layout then missed setup by 4.31 ns at the slow corner and met it at the fast corner (bench ``flow`` on commit bcaa901). The misses were the register write's range check, from the port's 4 ns input budget through the 25-bit spread-bottom subtraction into the write enable of every register (4.31 ns), the analog controls' 3 ns output budget, which the clock tree's latency and a register's clock-to-output nearly fill at this corner (D 3.16 ns, B 1.16 ns, OFS 0.86 ns, FORCE 0.43 ns), the trip-code prediction's multiply stage (1.95 ns), and P's late end, 2.26 ns after the falling edge against 2.0 ns. Three more attempts followed, each a development run of ``flow/run.sh`` with two cores.

   Attempt 1 registered the written address and data at the port, drove B, D, ICP, OFS and FORCE from registers with nothing after them, and split the multiply from the sum that follows it (six count stages instead of five). It was stopped in detailed routing, because the timing after the clock tree already showed what was left. The range check still missed by 2.64 ns, since one cycle held the address decode, the subtraction, the range comparisons and the write enable's fan-out. The outputs missed by up to 0.45 ns (B[3]), because the tree's latency alone was 1.7 ns at the slow corner, and P arrived 2.48 ns after the falling edge.

   Attempt 2 split the write into three stages (port, staging, check and apply) and moved the clock pins of the 16 analog-control registers and of the four P registers from the tree's leaves onto the clock port's own net in ``flow/post_cts.tcl``. Routed, it met hold (+0.217 ns slow, +0.105 ns fast), the P window (0.457 to 1.609 ns), the outputs, and the route (0 violations), but missed setup by 1.00 ns at the slow corner in the apply stage, where the 25-bit subtraction was followed by a 24-bit comparison with FRACTION_MIN. The run took 16.0 minutes on two cores and 29 CPU-minutes.

   Attempt 3 forms the written word plus FRACTION_MIN a cycle ahead and keeps the depth plus FRACTION_MIN beside the depth register, so the apply stage holds comparisons only, takes the count error's magnitude from a second subtraction in the other order instead of a negation, and groups each clock port with the outputs that it clocks directly. After the clock tree it had no setup violation left (worst +0.09 ns, the triangle on CLKDIV), so the run was stopped and the same sources, committed, went through bench ``flow`` with ``signoff sim``. Routed, that run meets every row: setup +0.300 ns at the slow corner and +1.361 ns at the fast one, hold +0.205 and +0.085 ns, P 0.426 to 1.536 ns after the falling edge, and 0 route violations. It took 18.1 minutes of wall time on two cores (32.4 CPU-minutes), 12.4 of them in the detailed router, so the aim of 15 minutes is still missed.

   A write now takes effect on the second REFCLK edge after the edge that samples it at the port, where before it took effect on that edge, and a read still returns the addressed register one cycle after the address. The analog controls follow the sequencer one REFCLK cycle later than before, all on the same edge, and the sequencer acts on a finished count six cycles after it (60 ns in a window of 5.12 us or more). Bench ``logic`` passes its 20 cases and the reset test with these changes, and still catches the planted farther-band fault (11 of 20 cases fail with it).

Locked count below the offset current's prediction
   The first run of the lock detector against the emulated phase monitor counted 292 to 299 ones a locked window with spread on, 21 to 28 below the prediction of 320, with the monitor at gain 0.95 and offset -100 ps (bench ``logic``, case ``hold_spread``, model). The test record holds an offset current of 13.2 uA, an eighth of its code 0 current, while its loop locks on code 1 (144.8 uA), so the emulated lead is 0.91 ns where a pump with Icp/8 gives 1.25 ns. The bench keeps the record as it is, its plant sinking that share of the pump current at every code as the pump sinks its eighth, and LEVEL resets to 32 ones, where the monitor's budget, the quantisation and the spread alone need about 20. A missing offset current still misses the prediction by 64.

Tracking trials at a fixed rate
   With the pushing that bench ``blocks`` measures at tt (-202.6 kHz a code in band 12, development run of 2026-12-23), a trial every 5.12 us gives a sideband of -39.3 dBc at 382 kHz (model), above the -40 dBc of row ``tracking_spur``. Each refused trial now doubles the wait, up to 164 us with a pseudo-random addition, which gives -69.2 dBc. In the model's 150 us cooling ramp the longer wait after the first refused trial lets the swing reach 0.5213 V, against 0.511 V with the old rule (case ``tracking_cool``).

Pump code kept through power-down
   In the first run of case ``power_down`` (bench ``logic``, development run of 2026-12-23 with ``signoff sim``, model) ICP kept the locked band's code while PD was high, so the analog controls did not all sit at their reset values. Stopping the sequencer, for power-down or a cleared ENABLE, now sets ICP to 0 with B, D and FORCE.

Triangle loaded through a shared select
   With one settings copy fewer, the triangle generator took its words on the cycle that the CLKDIV side acknowledged a load, selected by the exclusive-or of the synchronised request and the acknowledge. That select fans out to every register of the triangle, and after the global route the slow view missed setup by 0.240 ns at ``floor_room[23]`` (43 endpoints; development run of 2026-12-23 with ``flow/run.sh``, which still closed at +0.101 ns after detailed routing). The load is now a register of its own, and a move is registered only while the sweep will run, so the triangle's next state passes one select less. Reading the same change showed that a load that stops the sweep could let one registered move through after it, so the triangle now takes the new mode on the load itself.

Activity record not written
   The first gate-level activity runs wrote no record. The kit's cell models set a time unit of 1 ns for every file after them, so the record's start, given in picoseconds, fell a thousand times too late, and cocotb's Icarus runner gives vvp ``-none``, which suppresses every dump. The dump module now sets its own time unit of 1 ps, bench ``flow`` drops ``-none`` from the runner's command, and the models' register delay is given as 0.001 (1 ps).

Loop model and plant
--------------------

Plant stalled at the pump's end
   With OFS on and the pump node held at the low end of its reach, the node read a rounding error past the end, so the plant cut each interval to zero length until it gave up, and three cases of bench ``logic`` failed. The plant now compares the node with its end within 1 nV.

Slow frequency responses
   The control package evaluated each frequency point in a Python loop, which took 0.54 s a band. The model now evaluates every point in one call, about 40 ms a band.

Loads left out of the loop filter
   Bench ``blocks`` fitted R1, C1, C2, R3 and C3 from the filter alone, so the model left out what the other blocks put on the filter's two nodes. Measured in bench ``blocks``, that is 0.698, 0.697 and 0.761 pF on VTUNE (varactor with the tank running, the coil's path through its coupling capacitors, and wire) and 0.223, 0.202 and 0.236 pF on the pump node (idle pump and wire) at tt, ss and ff. With these loads in the model, the first cut's R3 of 13.6 kOhm put the output pole at 3.3 MHz at ss instead of 4.3 MHz, and the least phase margin fell from 48.15 to 45.09 degrees at ss, from 53.05 to 50.18 at tt and from 54.21 to 51.91 at ff (model, development runs of 2026-12-23 with ``signoff sim``). The corner record now carries both loads and the model adds them beside C2 and C3. R3 was halved to 6.8 kOhm and C3 kept at 2 pF, so the ripple at twice the carrier and the bands stay where they were. The least phase margin is now 49.98 degrees at ss, and the bandwidth stays within 0.74 to 1.22 MHz. The reference spur rises from -83.2 to -77.2 dBc at ss (bench ``pump``, nominal run).

Corner benches
--------------

Oscillator runs from the operating point
   The detector and the tank amplitude took 30 ns or more to come within a DAC step of their final values, which the bench's budget cannot afford for every point. Each run now starts its slow nodes from the nearest earlier run at the same temperature, and a new temperature starts from its own operating point.

Several codes in one run
   The detector's 10 to 20 ns lag put the trip code 2 to 3 codes off when one run stepped through several codes. Each code now has a run of its own, and the comparator is read 4.5 ns after its clock edge, because at ss it was still undecided 1.5 ns after it.

Swing taken from the single-ended peak
   Half the peak-to-peak of TP includes the tank's common-mode second harmonic (0.11 V in band 8). The swing is taken as the fundamental of (TP - TN)/2, as bench ``detector`` defines the trip.

Lock run started from an unsettled oscillator
   The varactor's gate bias was still settling from the tank's start-up when the lock run began. At 35 ns the gate sat 7.1 mV below its settled value (the VVB tap 2.5 mV low with a time constant of about 100 ns, and the gate 4.5 mV below VVB with about 45 ns), so the presets read the frequency 1.0 to 1.2 MHz high and set VTUNE about 10 mV low. The loop then held about 134 ps of phase error while C1 slewed through R1 C1 = 1.08 us. Each whole-top run now holds the filter in a pre-run with REFCLK in step until the oscillator has settled, sets VTUNE from the settled frequency, and then places REFCLK 200 ps ahead.

VTUNE hold
   VTUNE carries 17 to 29 mV of ripple at twice the carrier, and releasing a 10 Ohm hold on it dropped its mean by 5 mV in 2.5 ns. The pre-run now holds only the pump node and C1, and VTUNE stays on R3 and C3.

Load on VTUNE read from one stepped run
   The first measurement of the load on VTUNE stepped VTUNE in a single run and read the charge that its source gave. The slow nodes were still settling from the run's start, so the charge kept rising by about 0.08 pF every 100 ns after the step (development deck at tt, not kept in the project). The load now comes from two runs from the same presets, one stepped and one not, and the difference of their charges, averaged over a carrier period, is fitted with a fast part and one exponential tail.

Load on VTUNE judged by its tail
   The fit first had to hold 3.5 of its tail's time constants within the 250 ns after the step, and at tt and ss the tails of 89 and 80 ns failed that test, which stopped bench ``blocks`` at both corners. Only about 0.4 % of the load lay beyond the runs. The test now bounds that remainder at 1 % of the load instead.

First band aimed from unsettled detector levels
   Bench ``blocks`` aims the first band's calibration where the detector's levels at codes 95 and 125, two 20 ns phases of one run, cross its trip. The old DAC reference still held its gate line 2.3 mV high 10 ns after the step to code 125, where the stronger one is back within 0.1 mV (the bench's own oscillator at tt, driven by a development script, not kept in the project), so the swing and the detector's unsettled levels both read lower. At tt the levels then crossed at 0.689 V, which lay inside the range that the bench accepted (0.3 to 0.7 V), so it aimed at code 174, and ten runs down from there did not reach the trip at code 127. A crossing outside 0.4 to 0.6 V is now taken as unsettled, and the bench aims at the detector's design trip instead.

Stand-in bias and loads
   The fixed VB, VVB and IREF of the first oscillator benches hid a band shift of -15 to +4 MHz over the corners and a 6 % lower VB at ss, and the PTAT tail reference halves the swing change over temperature at a frozen code (bench ``vco_swing_temp``: 0.605 and 0.411 V against 0.883 and 0.258 V). The oscillator and divider benches now take every bias from the bias block and load the tank with its real buffers and detector.

Start-up shift carried along the chain
   The short runs of bench ``blocks`` took their presets as means over the last 2 ns of the run before, 4.8 carrier cycles, and VF, the gate bias filter's node, was no preset at all. Every run starts its tank from rest, and as the swing builds up the varactor's gates keep their charge, so their nonlinear capacitance moves their mean: by about -8 mV on the middle gates and -13 mV on the high ones at tt, which their resistors take about 45 ns to remove. Each run that started where the last one ended added that shift again, so the middle gates started 20 to 48 mV below VVB, VF followed them, and every band read high. Against runs of 300 ns at the same band, code, VTUNE and time step, band 0 read 7.5 MHz high at VCAL at tt and band 15 3.4 MHz high at ss. The presets are now means over whole carrier cycles. VB, VVB, TAP, VF and the pair's gates start at the operating point of the run's temperature, and each varactor gate, and VTUNE where FORCE does not hold it, starts at its level less the shift that the nearest run showed. The datasheet's section Tuning measurement gives the readings before and after.

Shift learnt while FORCE held VTUNE
   The first version of these presets learnt VTUNE's start-up shift in the runs with FORCE too. FORCE brings VTUNE to the calibration voltage within 5 ns, so a run's end said nothing about its start, and the learnt start wandered by the calibration voltage's own offset, -0.2 mV a run and -2.2 mV after 16 runs of a development chain at tt. A run with FORCE now starts VTUNE at the calibration voltage and learns no shift for it.

Load on VTUNE with the gate bias filter
   With VF in the varactor, bench ``blocks`` stopped at tt in its load part, before the tail reference change and after it: the fitted tail came out at 114 ns, and 1.2 % of the load lay beyond the 250 ns runs, over the bench's 1 % bound (development runs of 2026-12-23 with ``signoff sim``, and the clean-clone CI run of the same design). VF was no preset node, so each load run started it where the .ic of the middle and high gates pulled it, and it drifted back with its own 1.6 us while the step's charge was read. Holding the runs 350 ns after the step only lengthened the fitted tail, to 278 ns with 4.3 % left beyond. VF now starts at the operating point of the run's temperature and the varactor gates at their level less the start-up shift (note "Start-up shift carried along the chain"), and the runs end 150 ns after the step. On the design with the tail reference change the tail is then 25, 59 and 14 ns at tt, ss and ff, which leaves 0.02 %, 0.5 % and less than 0.01 % of the load beyond the runs (bench ``blocks``, development runs of 2026-12-23 with ``signoff sim``). Runs of 250 ns gave a load 0.5 % lower at tt and 0.2 % higher at ss (a development script around the bench's own functions, not kept in the project).

Varactor's lvt section left out
   The bench read only nfet_01v8 and pfet_01v8 devices, so the varactor's high section (nfet_01v8_lvt, XMHP and XMHN) got neither preset gates nor stress figures, and row ``tank_stress`` did not cover it. The bench now reads every kit transistor of the oscillator, stops on one it does not know, and prints the worst stress of each device type. The lvt devices carry the largest voltage of the varactor: 1.435, 1.338 and 1.499 V gate to drain at tt, ss and ff (bench ``blocks`` with the tail reference change, development runs of 2026-12-23 with ``signoff sim``), against 1.381, 1.290 and 1.463 V for the worst nfet_01v8 varactor device in the runs before. Every one stays below the kit's 1.95 V.

Frequencies read at 50 steps a cycle
   The trapezoidal rule reads an LC tank's frequency low by about (2 pi / N)^2 / 12 at N steps a cycle, 0.13 % at 50 and 0.10 % at 58. The bench sets each run's step from its expected frequency with 3 to 8 % to spare, so two runs of one band at different steps read up to about 0.8 MHz apart. Comparisons of the bench's presets with settled runs therefore use the bench's own time step.

Bench blocks over its CPU time
   On the design with the tail reference change bench ``blocks`` takes 856, 848 and 953 CPU-s at tt, ss and ff, against 12 CPU-minutes (development runs of 2026-12-23 with ``signoff sim``, two corners at a time). At tt the oscillator runs take 493 CPU-s, 190 of them in amplitude calibration, the noise part 250 (186 in the two ISF runs), the loads 71 and the rest 42. About 135 CPU-s of each corner go to ngspice's ``reset``. Every run sets its presets by ``alterparam``, which takes effect only after a reset, and a reset rebuilds the whole circuit from the deck: 1.0 CPU-s on the oscillator deck at tt, against 0.03 s for a deck of the kit's models and one transistor (development decks, not kept in the project). A corner makes about 135 runs. No band, run, sample or accuracy setting was dropped to save time, and no way of moving the .ic presets without a reset was found, so this is not fixed. The pool of the note "Worker pool" below leaves the CPU as it was (817 CPU-s at tt against 813 in the CI run, with every figure the same) and cuts the wall time to 646 s. The reset and the 20 ns that the two load runs share were not cut, so the figure stays unmet.

Tuning over corners
-------------------

Band ends beyond a band's reach
   In the clean-clone CI run of the first attempt at this issue, bench ``blocks`` stopped at ss in nine bands: the lowest frequency that band 7 had to hold, 2.231018 GHz (half a step below its VMID frequency, one count, half the spread and the measured rise over temperature), lay below its reach of 2.232922 to 2.312956 GHz, and eight more bands failed alike (bands 8, 9 and 10 among them). The cause was the first varactor: one pair of nfet_01v8 on a fixed VVB tap, whose threshold falls with temperature while its gate bias stayed put, so each band drifted at fixed VTUNE, and whose gain fell to about half at the window's ends. The varactor now has three sections with staggered C-V curves (nfet_01v8 at 0.68 VVB, nfet_01v8 at VVB, nfet_01v8_lvt at VVB), VVB comes from an NMOS Vgs multiplier that falls with the thresholds (1.528 V at tt, 27 C, bench ``bias``), and the calibration voltage is flat at 0.818 V, the middle of the flat part of the curve. Bench ``blocks`` now finishes at every corner, with a drift at fixed VTUNE of +0.2 to +4.9 MHz at tt, +8.8 MHz at ss and -0.5 MHz at ff, and a drift reach margin of 298, 251 and 442 mV at tt, ss and ff.

Swing reference fitted on a sine
   The swing reference was fitted against a sine, but the Class-C tank's common-mode second harmonic deepens the troughs that the rectifier follows, so on the tank the detector tripped early and calibration left 0.421 to 0.447 V of swing at tt, below the 0.45 V limit (bench ``blocks``, tt, with the new varactor). The reference was fitted again on the tank: 0.411 V at 27 C with a slope of -0.29 mV/K (bench ``bias``), which gives a trip of 0.498 V at tt, 0.494 V at ss and 0.503 V at ff, and swings of 0.488 to 0.519 V after calibration over every band and corner (bench ``blocks``).

Pump table sized on the first varactor
   The ICP count limits (951, 825, 730) were sized on records of the first varactor. With the new varactor's lower gain, bands 7 to 13 at tt came out at 0.60 to 0.69 MHz at VMID and 0.56 MHz at an extreme (bench ``blocks``, tt). ``make icp-limits`` sized them again on the records of bench ``blocks`` at tt, ss and ff, judging each band at VMID and at both VTUNE extremes: 1146, 959 and 752 give 0.76 to 1.28 MHz and at least 48.3 degrees of phase margin over every band, corner and extreme (model).

Amplitude calibration with mismatch
-----------------------------------

Band 8 aimed from the detector's levels
   Bench ``ampcal`` first aimed band 8 as bench ``blocks`` does, at the trip that the detector's levels at codes 95 and 125 give. With mismatch those levels had not settled 30 codes below the trip, and the line through them put the trip at 0.513 to 0.574 V where the comparator tripped at 0.489 to 0.511 V (the first three samples at tt, development run of 2026-12-22 with ``signoff sim``). One sample then took 10 confirming runs in band 8, the calibration's whole allowance, and 78 CPU-s. Band 8 is now aimed from the same two swings at the detector's design trip, 0.494 V, with the first band's wider aiming step, and bands 0 and 15 at band 8's measured trip. Over the 8 samples band 8 now takes 2 to 9 runs, and a sample 1.6 to 2.8 CPU-minutes.

Phase noise
-----------

The runs of this section are development runs of bench ``blocks`` with ``signoff sim`` on 2026-12-23 unless a note names another.

Bias nodes left out of the phase noise
   The estimate converted only noise that enters the tank as a current, so the noise of VVB, which moves the gates of the middle and high varactor sections together, was missing. Counted through the measured sensitivity of each gate, VVB's 95 nV/rtHz at 1 MHz at tt (109 nV/rtHz at ss) gave -107.2 dBc/Hz at tt and -105.6 dBc/Hz at ss, and the PTAT reference, which feeds VVB and the tail DAC's reference, gave -111.1 and -109.2 dBc/Hz. L(1 MHz) came out at -105.4 dBc/Hz at tt and -103.5 dBc/Hz at ss, against -122.1 and -120.0 dBc/Hz from the devices alone, and the jitter at ss at 2.09 ps. The middle and high sections now take VVB through 125 kOhm and 8 pF (Datasheet, section Phase noise and jitter).

Gate moves that moved the other sections
   The first sensitivity runs pushed a current into a section's gates and let it return through the bias node that the sections share, which moved the other sections' gates too. The middle section read -28 MHz/V and the high one -60 MHz/V at tt, against -21 and -52 MHz/V when each gate's current is taken back from its own feed, which is how the runs now work.

Sensitivity runs from an unsettled start
   The sensitivity runs first started from the presets that the bench's chains of short runs leave, where VVB sits a few mV off its settled level. The low section's sensitivity, which changes fast near VCAL, read -7.2 to -9.8 MHz/V at tt and the tail reference's -35 MHz/V, against -14.2 and -52.9 MHz/V after 400 ns more of settling (a development script around the bench's own functions, not kept in the project). The runs now start from the end of the ISF's unkicked twin, with VB, VVB and the gates at their operating point, and give -13.8 and -52.0 MHz/V.

Comparator kickback in the frequency difference
   With REFCLK running, a 5 % move of the tail reference changed the comparator's decisions, and the kickback that followed moved the frequency by up to 30 kHz from one window to the next. The sensitivity runs hold REFCLK low.

Gate bias filter too slow at ss
   The first filter (250 kOhm and 8 pF) settled with a time constant of 3.1 us at tt and 4.0 us at ss, so at the first band count, 18 us after the bias starts, VF was still 13.7 mV low at ss, about 1.2 MHz of frequency. With 125 kOhm the time constants are 1.6 and 2.1 us, and VF is 0.26 mV low at 18 us at ss and 0.03 mV at tt, about 23 kHz (a development deck of the bias block, varactor and tail DAC started by a supply step, not kept in the project).

Noise part over its CPU time
   At 200 steps a cycle the two impulse-sensitivity runs took about 190 of the noise part's 223 CPU-s at tt. At 100 steps the ISF of band 7 at tt came out within 0.5 % (Gamma_rms 0.7616 against 0.7577, and 0.7527 at 140 steps) in half the time, but the jitter runs keep 200 steps a cycle, the project's setting for every jitter figure, so the saving was not taken. Kicks six cycles apart instead of ten lowered Gamma_rms by 1.7 % and were not taken either.

Tail reference filtered on the DAC's gate line
   With the gate bias filter in place, the tail DAC's reference (-115.1 dBc/Hz at 1 MHz at ss) and the PTAT reference that feeds it (-115.7 dBc/Hz) led the phase noise (bench ``blocks`` at ss, development run of 2026-12-23 with ``signoff sim``). The first fix put about 100 kOhm and a 5 pF MIM capacitor between the DAC's reference diode and the gates of its sources, which lowered the tail current's noise at 1 MHz by 12 dB at ss (a development ``.noise`` deck of the bias block and tail DAC with the tail held at 0.55 V, not kept in the project). It broke every code step. A source whose switch closes leaves triode and gives up gate charge, one whose switch opens takes it back, and the filtered gate line held that charge for its own time constant. After the coarse steps of amplitude calibration from code 0 to 144, 120 ns apart, the tail current stood 14 % high, and eleven fine steps later it was still 4.9 steps high (the same deck at tt). Bench ``vco_dac`` now times the steps: with that filter the worst error at the end of a 120 ns step is 10.4 steps at tt, and 0.0005 without it. The DAC's gate line therefore stays on its diode.

Tail reference noise from its diode and its PTAT feed
   Most of the tail reference's noise at 1 MHz is the flicker noise of the DAC's reference diode. The diode now runs at 400 uA on sixteen source fingers instead of 50 uA on two, from an output of the bias block widened from ten to eighty units, which lowers its relative noise by about 9 dB and costs 0.63 mW at tt (bench ``bias``). That output and VVB's feed take the PTAT core's gate line through 25 kOhm and a 4 pF PMOS capacitor to VDD, a low-pass at 630, 710 and 790 kHz at ss, tt and ff (AC runs of a development deck of the bias block and tail DAC, not kept in the project). At ss the tail reference went from -115.1 to -124.1 dBc/Hz at 1 MHz, the PTAT reference from -115.7 to -123.9 dBc/Hz and L(1 MHz) from -111.1 to -115.5 dBc/Hz, against -120.0 dBc/Hz from the cycle's devices (bench ``blocks`` at ss on the design before and after the change, development runs of the same day).

Bias wait shorter than the reference's start
   From a supply step the tail current came within 0.1 % of its level after 2.0 us at tt and 2.2 us at ss, against a bias wait of 2 us before the first calibration (a development deck of the bias block and tail DAC, not kept in the project). The PTAT feed's filter draws its charge through the core's gate line, so every output of the bias block now takes about 5 us to settle, and the tail current 5.6 to 7.0 us over tt, ss, ff and the four crossings (bench ``vco_dac``, 7.03 us at ss, -40 C, 1.71 V). The bias wait is now 10 us (BIAS_CYCLES 1000), and the sequencer's timer has ten bits to count it. Band 8's calibration ends 11.9 to 13.3 us after reset, before the loop filter's 16 us hold ends, so band search counts and the loop closes when they did. Row ``lock_time`` gives 67.1, 67.2 and 67.1 us at tt, ss and ff, against 67.7 and 66.5 us at ss and ff before, where the difference lies in the loop's own settling after it closes.

Phase monitor
-------------

The runs of this section are development decks around the phase detector, the pump and the monitor at tt unless a note says otherwise, run outside the benches on 2026-12-23 and not kept in the project, and bench ``phase_monitor`` with ``signoff sim`` on the same day.

Switched sources
   The first monitor had one integrator against VCAL and switched its four sources on and off. A source switched off falls into triode, and at each turn-on its channel charge and its drain's charge went into the integrator: about 7 fC at each UP pulse, against 50 fC for a feedback half period, and an error of -484 ps at 3 ns. Every source is now always steered into one of two integrators or a dump, and the converter integrates A - B, so that both halves share each error and no up current has to match a down current.

Feedback over the whole period
   Without the clock gate, the feedback followed PHS over the whole period, so any difference between the delays of a rising and a falling decision moved charge between A and B at each change of decision. The errors were 37 to 223 ps and did not follow the shift. The feedback now runs only while REFCLK is low, after PHS has settled.

Feedback source switched off
   With no dump while REFCLK was high, the feedback source fell into triode every cycle and gave its channel charge to the side chosen next, which lowered the gain to 0.75. It is now dumped to VSS through a PMOS sized to hold its drain within 70 mV.

Four-finger source
   A four-finger feedback source carried 9.35 uA where two two-finger units carried 10.22 uA, with the same geometry and drain voltage, so the gain came out 10 % high. Every source is now a copy of one two-finger unit, repeated.

Common mode against the switches and the comparator
   With NMOS switches from the UP and DN sources into A and B and a common mode of 0.73 V, at ss, 125 C, 1.71 V the UP switch needed 1.25 V at its source, the UP source lost 19 % of its current during long pulses, and the gain came out 13 % low. A common mode of 0.6 V fixed that, but the comparator's input pair then barely conducted and PHS settled up to 4.7 ns after REFCLK rose (bench ``phase_monitor``, tt). The switches into A and B are now PMOS, which pass any level below their own source-gate voltage, and the common mode sits near 0.8 V, where PHS settles within 1.8 ns over the corners and temperature ends.

Bench pairing of the clock edges
   With DIV set 3 ns ahead of REF, the first falling edge in the bench was REF's, so the phase detector paired each REF edge with the next DIV edge and saw UP 7 ns ahead. Both clocks now start a period late, so for a negative shift DIV's edge comes first.

Crossings
---------

The runs of this section are those of ``make crossings`` on 2026-12-22, at the crossings of the Crossings document: ss, -40 C, 1.71 V with high and with low resistors and capacitors, and ff, 125 C, 1.71 V with low and with high ones.

Output buffer at 2.9 GHz with low resistors
   At ss, -40 C, 1.71 V with low resistors and capacitors, the outputs of bench ``outbuf`` fell only to 0.79 V at 2.9 GHz, with a duty cycle of 81 %, and the bench's edge measures found nothing, while at 2.4 GHz they still swung rail to rail. The CML stage still gave 0.55 V of swing and the first inverter's gate 0.49 V, but the self-biased first inverter, at a fanout of 1.3 into the predriver, swung only 0.41 to 1.10 V. The first inverter was widened 1.5 times (fanout 0.9). At that crossing the outputs now swing 0.11 to 1.64 V at 2.9 GHz with a duty cycle of 52.3 %. At 2.4 GHz they reach both rails at tt, ss, ff and every crossing with a duty cycle of 46.4 to 53.1 %, and the buffer takes 4.00 mW at tt against 3.88 mW before (bench ``outbuf``). A first inverter twice as wide, tried in a development deck run outside the benches and not kept in the project, gave a duty cycle of 61 % at 2.9 GHz.

Detector bench search range
   The reference is fitted on the tank (see Swing reference fitted on a sine), so a sine trips the detector 85 to 115 mV above the tank's swing over tt and the crossings. At ss, -40 C, 1.71 V, with high and with low passives, bench ``detector`` found no trip up to 0.60 V, the top of its search, and stopped with an error. At ff, 125 C, 1.71 V it tripped at 0.558 to 0.583 V. The detector itself still worked there: on the tank, bench ``blocks`` calibrated every band to 0.466 to 0.517 V of swing at all four crossings (row ``swing``). The sine trip is 0.589 V at tt (bench ``detector``, tt), against 0.498 V on the tank, so the old search had only 11 mV to spare there. The search now runs from 0.40 to 0.80 V in ten halvings, and gives 0.615 V at ss, -40 C, 1.71 V with low passives. With high passives there the bench still stopped, because its run 0.4 mV from the trip (0.6004 V) changed its decision between the last two clock edges.

Detector decision unsettled near the trip
   At ss, -40 C, 1.71 V with high passives, the detector's output still moves for more than 100 ns when the sine is within a millivolt of the trip, so the run at 0.6004 V gave different decisions at the edges of 84.5 and 94.5 ns and the bench stopped. A run whose two decisions differ is now run once more to 200 ns and read at 184.5 and 194.5 ns. The bench then gives 0.596 V at that crossing with one run repeated, and 0.589 V at tt with none (``signoff sim``, 2026-12-22).

Bench time-outs under the flow's threads
   The first sign-off run with bench ``flow`` in it (``make signoff`` on 2026-12-22) stopped bench ``blocks`` at tt and ff after its 20 minutes, in the noise part. The flow's detailed router runs two threads, so ten threads shared the eight cores, and the benches' CPU times rose by a third to a half (bench ``loop`` took 644 CPU-s at tt, against 411 in a run of the same day with five benches at a time and no flow in it). The sign-off configuration now gives bench ``blocks`` 30 minutes and bench ``loop`` 20. No design changed.

Settled lock window
-------------------

The runs of this section are development runs of 2026-12-23 with ``signoff sim`` on the design of the clean-clone sign-off run of 2026-12-22, schematic with the switched bank extracted.

Lock rows judged on the tail
   Bench ``lock`` ran 160 reference cycles after the 200 ps step and judged the last 20, and the settling run of bench ``loop`` ran 200 cycles and judged the last 100. The phase error of the whole transistor loop was still -21 ps at cycle 150 and decaying with about 59 cycles, so rows ``lock_typical`` (-37.6 ppm) and ``lock_typical_phase`` (25.9 ps) read the slope and level of that tail, and ``lock_corners`` at tt (-14.2 ppm) read the settling run's. Each run now takes the count that the model needs to settle its own response to the same step by the criterion of the datasheet's loop section, chosen before the run starts, and a run that has not settled by then fails its bench.

Settling run that follows its time step
   The behavioural settling run took its steps at up to 100 ps with the default truncation error. Against a run at 25 ps with ``trtol=1``, its phase errors were up to 15.6 ps off during the step, and single cycles of its tail read up to 1.7 ps off, enough to move the drift over 20 cycles by about 2 ppm. With ``trtol=1`` at 100 ps the largest difference is 3.9 ps (0.6 ps rms) and 0.2 ps in the tail, at about 0.24 CPU-s a cycle against 0.14. These runs were the settling deck alone, 407 cycles on the record of bench ``lock`` at tt, outside the benches. The runs at 250 ps with ``trtol=1`` (17.5 ps off), at 100 ps with ``trtol=2`` (9.8 ps) and with ``chgtol=1e-16`` (14.5 ps) were not kept.

Phase error held after the tail
   The first run of bench ``lock`` with a count from the model took 384 cycles, where the model met the criterion with 0.7 of each limit, and failed it with a drift of -6.85 ppm (-6.54 ppm from the tank, 0.82 ps of spread, 2,171 CPU-s). Its phase error followed the model to -7 ps at cycle 230, then held at -7.1 ps for 70 cycles while the model went on to -2.3 ps, and rose to +0.4 ps by cycle 380. A run of 568 cycles, with the varactor's gate bias, the bias taps and the filter's nodes saved as well, shows VVB falling by about 0.1 mV and VB by 0.02 mV from cycle 260 to 300 and coming back by cycle 340, which moves the oscillator by a few ppm at a fixed VTUNE while the loop follows. That run meets the criterion from cycle 404 on and ends at -0.08 ppm and 0.20 ps (3,343 CPU-s). The cause of the bias move was not found. Every run now takes the count at which the model settles with half of each limit. At tt that is 407 cycles, and bench ``lock`` then settles with a drift of +1.76 ppm at its end (2,050 CPU-s).

Loads and CPU time of the whole-loop benches
--------------------------------------------

The runs of this section are development runs of 2026-12-23 with ``signoff sim``, schematic with the switched bank extracted, on the design after the tail reference change, with up to three benches of this kind and other benches on the machine at a time.

Loads missing from the lock and loop records
   Benches ``lock`` and ``loop`` built their corner records without loads, so the model that sets their cycle counts, and that each run is compared with, left out about 0.9 pF that the transistors carry (0.70 pF on VTUNE and 0.22 pF on the pump node at tt). Each bench now measures both in its own runs, as bench ``blocks`` does: the pump node from the AC runs of its parts, and VTUNE from two oscillator runs in its chosen band at the VTUNE of 2.4 GHz, started from its own calibration's states. Bench ``loop`` measures 0.695, 0.678 and 0.723 pF on VTUNE at tt, ss and ff, against 0.695 pF at tt from bench ``blocks``, and bench ``lock`` 0.697 pF at tt.

REFCLK without breakpoints
   To save an operating point and 20 ns of the whole top, a version of the pre-run found CLKDIV's first fall in the run itself and only then moved the REFCLK source, which had held REFCLK high. ngspice then set no breakpoint on REFCLK's edges for the rest of the run (its smallest step stayed 8.33 ps, against 0.83 ps after each edge corner in a run whose source is placed before it starts). Since the reference period is exactly 1,200 steps, the edges were sampled at the same points every cycle. The whole loop at tt then ended its 405 cycles with its phase error 5 ps lower and a drift of +3.81 ppm, and failed the settling criterion, where the same run with breakpoints settled with a drift of +0.03 ppm. The pre-run again finds the first fall in a run of its own and places REFCLK before the run starts, and a test checks that order.

Bench lock over its CPU time
   Before the loads were measured, bench ``lock`` took 2,050 CPU-s at tt (34 minutes), against a budget of 30 minutes on one core, and it still misses it with 2,031 CPU-s. The lock run's 405 cycles alone take about 1,720 to 1,790 CPU-s, at 1,200 time points a reference cycle (the 50 steps a carrier cycle, with no point added by the truncation error) and about 3.5 Newton iterations a point, two thirds of it in loading the devices, 442 transistors among them (from a development run of 130 ns of the whole top with its resource report). Four changes were tried. Presets taken from the bench's own calibration in place of its short preset runs cost 56 to 64 CPU-s, against 120 CPU-s before. The load on VTUNE held 100 ns after its step instead of 150 ns cost 51 to 55 CPU-s instead of 91, and moved the load from 0.6949 to 0.6969 pF. Device bypass (``option bypass=1``) left the divider without a falling edge in the first 20 ns of the whole top and was not kept, and finding CLKDIV's first fall in the run itself cost REFCLK its breakpoints (above) and was taken back. The loads cost about 50 CPU-s that the bench did not spend before. The figure stays unmet, with the lock run's count and time step kept. A fifth change runs the pump, filter, phase detector and divider beside the presets, and the load on VTUNE beside the whole top's pre-run, in a pool of two ngspice runs (see "Worker pool" below). The whole top's transient is then started with the stop of the model's longest count, 2,000 cycles, because the count needs the loads, and the run's own stop is checked once they are known. The step is bounded at 8.33 ps, so the stop moves no time point: the first 40 ns of the whole top at tt gave the same 4,853 points and equal vectors with stops of 4.4 and 26.6 us (a development script around the bench's own functions, not kept in the project). Bench ``lock`` at tt then prints every figure as the CI run of 2026-12-23 did, and took 2,766 CPU-s and 2,684 s of wall time (development run of 2026-12-23 with ``signoff sim``, two workers, on a machine loaded by other benches, where its lock run alone took 2,293 CPU-s against 1,839 in the CI run). The change saves the wall time of the parts and the loads, about 65 s at the CI run's rates, and no CPU, so the figure stays unmet.

Gate bias filter settling in the lock run
   The whole loop's phase error lies above the model's by up to 24 ps at 1.35 us, and the difference falls to 7 ps by the end of the run, so the model is 8.63 % from it. With VF, VVB, TAP and VB saved, VF rises by 7.0 mV over the 4 us after the step and VVB by 0.44 mV, and VF ends 4.9 mV above VVB and still rising, so with the tank running VF settles above VVB, which its 125 kOhm filter reaches only in microseconds from the operating point. Through the sections' sensitivity (-72 MHz/V) that is -216 ppm at a fixed VTUNE, and the model's response to that move gives the shape and most of the size of the difference (+20.2 against +22.4 ps at 1 us, +15.1 against +12.3 ps at 2.5 us). The bench's pre-run of 0.36 us is far shorter than the filter's settling, whereas a locked IP has run its tank through calibration for tens of microseconds first. This is a fault of the bench's start, not of the design, and it is not fixed: the runs still start VF at its operating point. The DC current into VF with the tank running, about 40 nA at the end of the run, was not traced to its source.

Worker pool
-----------

The runs of this section are development runs of 2026-12-23 with ``signoff sim`` at tt on the design of the clean-clone CI run of 2026-12-23, schematic with the switched bank extracted, compared with that CI run. Other benches shared the machine, so CPU seconds of one run read up to 1.4 times those of the same run in the CI run.

Independent runs side by side
   Benches ``lock``, ``blocks`` and ``loop`` ran every part one after another. They now run the parts that need nothing from each other in a pool of ngspice sessions, each with its own run folder and one thread, and take the results in the serial order. The pool holds a quarter of the cores, at least one, and ``SNOREL_WORKERS`` sets it (1 gives the serial run). Bench ``blocks`` runs the pump, filter, phase detector and divider beside the oscillator, and the load on VTUNE and the ISF's kicked run beside the rest of the noise part. Bench ``loop`` runs its parts beside the chosen band's calibration, and the ten-cycle runs beside the load and the settling run, since neither needs the loads. Every figure of the three benches came out as in the CI run, in serial and in pool runs, apart from the order in which the oscillator's noise sources are printed, which follows a set and differs between runs anyway. With two workers, bench ``blocks`` took 817 CPU-s and 646 s of wall time, bench ``loop`` 549 CPU-s and 365 s, and bench ``lock`` 2,766 CPU-s and 2,684 s under a heavier load, where a serial bench, one single-threaded run at a time, takes at least its CPU time (813, 575 and 2,160 CPU-s in the CI run, and 886 CPU-s in 887 s for bench ``blocks`` with one worker). On a machine of two or three cores the pool holds one worker, so its CPU and wall time are those of the serial run.

CPU read on a shared machine
   Bench ``loop`` with one worker printed every figure of the CI run and took 818 CPU-s against 575 (the ten-cycle runs 482 against 342), and bench ``blocks`` with one worker 886 against 813. Both ran beside bench ``lock`` and the benches of other worktrees. Bench ``blocks`` with two workers, on a quieter machine, took 817 CPU-s, its calibration 166.5 CPU-s against 166.2. CPU seconds are therefore compared only with runs made under the same load.

ISF kicked run in a session of its own
   The ISF's kicked run took its start from the presets computed before its unkicked twin, in the twin's session. The twin keeps a state at its end, so a kicked run that computed its own presets after the twin would start from that state and differ. The kicked run now runs in a session of its own that starts from the same kept states as the twin's session, so it computes the same presets, and in the twin's session it still takes the twin's start commands. A test checks both. The second session adds one operating point of the oscillator deck, and Gamma_rms, the sources and the jitter came out as in the CI run.

Planted faults and sign-off time
--------------------------------

The runs of this section are development runs of 2026-12-23 with ``signoff sim`` and one ngspice run at a time, schematic with the switched bank extracted, on a machine shared with other benches. CPU times taken on it ran 1.3 to 1.6 times those of the same benches in the CI run.

Circuit faults caught only by the longest benches
   In the clean-clone CI run of 2026-12-23 the four planted faults took 29 minutes and about 82 CPU-minutes. The fault that halves every pump current failed row ``bandwidth``, so signoff ran bench ``blocks`` again at tt, ss and ff (2,547 CPU-s), and the fault that swaps UP and DN failed row ``lock_sign`` and ran bench ``loop`` again (1,604 CPU-s). Two short benches now catch them. Bench ``pump_gain`` measures the pump's UP and DN currents at every ICP code and the filter on transistors with the corner's bias block, and runs the model in every band at the code that the logic's rule chooses, with the tuning curves, loads and delays of the corner record that bench ``blocks`` wrote in that CI run (``bench/records``, copied by ``bench/records/make_records.py``). Bench ``polarity`` runs the whole analog top, with the band, tail code, pump code and VTUNE preset from the same record, and releases the held filter with REFCLK 200 ps early and then 200 ps late for three reference cycles each, after a 40 ns pre-run. The pump fault is now aimed at row ``bandwidth_pump`` and the swapped pump at row ``loop_polarity``. Run the record's generator again whenever the tank, the varactor or the bank changes, because bench ``pump_gain`` judges the pump against that tank.

   .. list-table::
      :header-rows: 1

      * - Bench, corner
        - Clean design
        - With the fault
        - CPU-s
      * - ``pump_gain`` tt
        - 0.908 to 1.201 MHz, 53.23 to 55.20 deg
        - 0.457 to 0.613 MHz, UP 48.4 to 140.7 uA against 100.9 to 281.0 uA
        - 3.5 (3.5 with the fault)
      * - ``pump_gain`` ss
        - 0.924 to 1.197 MHz, 49.36 to 53.18 deg
        - not run
        - 4.5
      * - ``pump_gain`` ff
        - 0.813 to 1.139 MHz, 54.64 to 55.26 deg
        - not run
        - 4.9
      * - ``polarity`` tt
        - +3.54 and -3.79 mV, sign +1
        - -4.33 and +3.37 mV, sign -1
        - 103 (126 with the fault)
      * - ``polarity`` ss
        - +1.92 and -2.80 mV, sign +1
        - not run
        - 96
      * - ``polarity`` ff
        - +5.46 and -5.12 mV, sign +1
        - not run
        - 124

   The bandwidth and phase margin of every band equal those of rows ``bandwidth`` and ``phase_margin`` in the CI run to six digits at each corner, since the pump, filter and record are the same. The polarity runs start within 347 ppm of 2.4 GHz after the pre-run, so the frequency error moves the phase by at most 3.5 ps a cycle against the 200 ps step. A first version with a 60 ns pre-run and four cycles a step gave the same signs (+5.08 and -5.24 mV at tt, +3.40 and -4.03 mV at ss, +6.93 and -6.84 mV at ff, and -5.83 and +4.69 mV at tt with the fault) in 150, 125 and 231 CPU-s (187 with the fault).

Reload between the pump bench's edge runs
   Bench ``pump`` reset its phase detector, pump and filter session before each of its five lock search runs, and a reset reads the models again. Four of the five runs start the filter where the run before did, so the session is now reset only when the start moves (integer to fractional mode). Every figure of the nominal run at ss is the same as in the CI run, to the six digits printed. The edge runs took 63.7 CPU-s before and 47.6 after, and the bench 192.9 and 164.0 CPU-s (its oscillator part, unchanged, took 121.8 and 110.8 CPU-s, which shows the machine's spread).

Repeated work in benches pump and ampcal
   Nothing that these benches repeat in every sample is free of the sample. The oscillator part of bench ``pump`` (19 runs, 328 ns of tank in all) and every run of bench ``ampcal`` (19 runs) start their slow nodes by ``.ic`` from the nearest run so far, so each run must reset the session to take its presets, at 1.6 CPU-s a reset on this machine. Each sample's mismatch moves the trip codes (149 to 157 in band 3 over the samples at ss in the CI run) and the VTUNE of lock, so the calibration, tuning and gain runs are not shared between samples. A shorter run or a shorter first phase would change the figures and was not tried.

Power-down
----------

The runs of this section are development runs of bench ``powerdown`` (whole analog top, schematic, extracted bank) with ``signoff sim`` on 2026-12-23, with the logic inputs at their reset values and REFCLK stopped low.

Pump follower held open by VTUNE
   With the mirrors, the CTAT loop, the voltage string and the CML gate dividers switched, VTUNE at VSS left the pump's dummy-node follower with its PMOS pair fully on, and its resistor tails kept drawing current that no bias mirror controls. Both tails now have a switch and the dummy node is grounded in power-down.

Operating point between the rails
   The first bench took a DC operating point and read 1,424 uA at tt, because the solution held the phase detector's and the comparator's latches between the rails. The bench now ramps the supply with PD high over 1 us and reads the current 4 us later, as the chip would see it after power-on.

Dynamic nodes with the clocks stopped
   After the ramp the top still took 197 uA at tt (113 uA at ss, 356 uA at ff). With REFCLK stopped and the converter's output held high, the phase detector's precharged nodes XU and XD and the TSPC cells' y1, y2 and x2 had nothing driving them and settled near mid-rail, so their inverters conducted (89, 15 and 6 uA in the phase detector, 65 uA in the first TSPC cell at tt), and the phase monitor's UP load took 12 uA. Holding the converter's output low instead gave 403 uA at tt, because both converter inputs sit high and the pair then conducts from the mirror diode into the pull-down. Grounding XU and XD and the TSPC cells' y1, y2 and x2 with minimum switches brought the top to 13.9 uA at tt.

String switch too narrow
   A 20 um switch at the top of the voltage string moved VB from 1.2000 to 1.1958 V at tt (bench ``bias``). At 100 um it moves VB by 0.8 mV.

Band bits at reset
   The logic reset the band to 8, so bit 3 pulled down the bank's bias node and its weak pull-up took 13.65 uA at tt, 7.8 uA at ss and 23.2 uA at ff. The rest of the top took 0.25 uA at tt. The logic now holds B at 0 from reset and while PD is asserted, which needs no change to the drawn bank or the oscillator, and the top then takes 0.23 uA at tt, 1.13 uA at ss and 0.15 uA at ff (bench ``powerdown``, ``signoff sim`` after the change). Bench ``logic`` passed its 29 cases with the new reset and power-down values.

Feedback switch in the output path
   A switch in series with each output path's 50 kOhm feedback resistor (an NMOS gated by PDB, and in a second try a transmission gate) left CKOUT high at 2.4 and 2.9 GHz with slow transistors and low passives at -40 C and 1.71 V, where the first inverter's self-bias no longer held (``signoff/outbuf_crossing.toml``, 2026-12-23). A low-threshold NMOS failed the same way, while a 1 Ohm resistor in its place passed, so the cause lies in the switch's own conduction over the swing and was not traced further. The switch was taken out. With the first gate lifted in power-down, each feedback resistor now carries about 29 uA, and the top takes 59.2 uA at tt (bench ``powerdown``), against 0.23 uA with the switch. Row ``powerdown_current`` stays open with that figure.

Reference running in power-down
   With REFCLK at 100 MHz the top takes 94.0 uA at tt (66.2 uA at ss, 122.9 uA at ff). The phase detector's grounded XU and XD fight XPU1 and XPU2 while REFCLK is high, and the input stages of the detector, comparator and phase monitor switch. This is open: gating the reference inside the phase detector would put a gate in its timing path.

Supply pushing
--------------

The runs of this section are those of ``make pushing`` and a first run of the same bench with ``signoff sim`` at tt, all on 2026-12-23, schematic with the switched bank extracted.

Moved-supply runs started from another band
   Each moved supply keeps its own states, so the first run of a band at 1.75 V started its tail and start-up shifts from the band before at 1.75 V. In the first run of the bench each point was a single run, and a repeated run of band 7 at 1.75 V came out 113 kHz away, as much as the 50 mV step moves the frequency. Each point now runs again from where its last run left off, until two runs agree within 10 kHz or four runs are made. At tt the bands that hold 2.4 GHz (6, 7 and 8) and bands 0 and 9 still moved 11 to 18 kHz in their fourth runs, in 8 of the 48 points, so the bench reports a failure there. The drift is alike at both moved supplies (+12.0 and +11.9 kHz a run in band 8), so it largely cancels in the pushing, and the single-run pushing of the first run lies within 0.26 MHz/V of the chained one in every band.

Repeated run at another time step
   The 113 kHz above was mostly not the start. The repeated run took its time step from the band's frequency less the 3 % margin that the other runs of the band add, and at 50 steps a cycle the trapezoidal rule reads an LC oscillator about 0.13 % slow, by an amount that moves with the step. The repeat now takes the same step as the runs that it is compared with. The runs at tt and ss were made before this change, and their ``repeat_khz`` (-149.2 kHz at tt) means nothing.
