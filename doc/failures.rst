Design failures
===============

Each failure met while the first cut was designed is kept here with its cause and its fix. The runs are schematic runs at tt unless a note says otherwise, and their figures come from the benches of each section: ``vco`` and ``vco_dac`` for the oscillator, ``divider_count`` and ``divider`` for the divider, ``detector`` and ``bias`` for the detector, comparator and bias, ``charge_pump``, ``pfd``, ``filter`` and ``settle`` for the pump and phase detector, ``outbuf`` for the output buffer, ``lock`` for the whole loop, and ``tests/test_mash.py`` with a Yosys synthesis for the modulator.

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

Reduced digits of ``meas``
   ``meas`` prints 7 digits, which loses picoseconds on absolute edge times. The settling deck uses trig/targ differences and fits the drift of the phase error.

Short settling run
   A 200-cycle behavioural run looked settled at -15 ps, but that was the slow tail of the R1-C1 zero. At 600 cycles it settles to the static offset set by the pump's charge balance.
