* Detector trip testbench

.param amp=0.5 freq=2.4e9

vdd vdd 0 {vdd}

* Tank
* An ideal sine around the centre tap through 600 Ohm, the middle of the
* tank's 300 to 900 Ohm parallel resistance at 2.4 GHz.
vtp stp 0 dc {vdd} sin({vdd} {amp} {freq})
vtn stn 0 dc {vdd} sin({vdd} {-amp} {freq})
rtp stp tp 600
rtn stn tn 600

* Reference clock
* 100 MHz with 100 ps edges through 200 Ohm. Rising edges at 4.5 ns plus
* whole periods start each decision. The high time is 4.8 ns because with
* 4.9 ns ngspice stopped on a timestep too small at one falling edge.
vclk sclk 0 pulse(0 {vdd} 4.5n 100p 100p 4.8n 10n)
rclk sclk clk 200

* Blocks under test
xbias idac icp ibuf1 ibuf2 idiv1 idiv2 iout idet vb vvb vcal ref imon 0 vdd 0 bias
xdet tp tn ref det rep idet vdd 0 peak_det
xcmp rep det clk amp_hi vdd 0 comparator

* Logic input
* A minimum inverter stands in for the synchroniser flip-flop.
xlgp amp_hib amp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
xlgn amp_hib amp_hi 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1

* Bias loads
* Diode-connected nfet_01v8 for the currents of the other blocks. VB and VVB
* feed gates through resistors and draw no current, and VCAL is left open.
xldac idac idac 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xlcp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xlbuf1 ibuf1 ibuf1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xlbuf2 ibuf2 ibuf2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xldiv1 idiv1 idiv1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xldiv2 idiv2 idiv2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xlout iout iout 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xlmon imon imon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.options method=trap

.control
set num_threads=1
* Search settings
* Each run lasts 100 ns, about seven detector time constants, and reads the
* decisions of the edges at 84.5 and 94.5 ns (a run that has not settled by
* then is run once more, to 200 ns). Ten halvings of the 0.40 to
* 0.80 V source amplitude resolve 0.4 mV. The range reaches 0.80 V because
* the reference is fitted on the tank, whose troughs are deeper than a sine's,
* so a sine trips 85 to 115 mV above the tank's swing. The ratio of the tank
* fundamental over the last 25 ns to the source amplitude is kept for each
* run, because the source resistance drops about 0.7 % across the detector
* load.
set halvings = 10
save v(amp_hi) v(tp) v(vdd)

* Start the run file
* It is written with > first to drop the lines of an earlier run in this
* folder. bench/detector_trip.py reads it and gives the trip at the tank.
echo tag amplitude decision settled ratio > detector_runs.txt

foreach tag 22 24 26
  let freq = $tag * 1e8
  set freq = "$&freq"
  set name = "2g2"
  if $tag = 24
    set name = "2g4"
  end
  if $tag = 26
    set name = "2g6"
  end
  alterparam freq = $freq
  let timestep = 1 / (50 * $freq)
  set timestep = "$&timestep"
  echo detector testbench: search at $freq Hz
  set low = 0.40
  set high = 0.80
  set halving = 0

  * Halve the range
  while $halving lt $halvings
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam amp = $middle
    reset
    tran $timestep 100n
    let last = length(time) - 1
    let before = floor(mean(time lt 94n) * length(time))
    let decision = v(amp_hi)[last] gt 0.5 * v(vdd)[0]
    let settled = (v(amp_hi)[before] gt 0.5 * v(vdd)[0]) eq decision
    * A run a fraction of a millivolt from the trip can still be deciding at
    * the last two edges: run that amplitude once more, twice as long, and
    * read the edges at 184.5 and 194.5 ns instead.
    if settled eq 0
      echo detector testbench: $middle V not settled at 94.5 ns, run again to 200 ns
      destroy all
      reset
      tran $timestep 200n
      let last = length(time) - 1
      let before = floor(mean(time lt 194n) * length(time))
      let decision = v(amp_hi)[last] gt 0.5 * v(vdd)[0]
      let settled = (v(amp_hi)[before] gt 0.5 * v(vdd)[0]) eq decision
    end
    if decision
      set high = $middle
      echo detector testbench: $middle V trips
    else
      set low = $middle
      echo detector testbench: $middle V holds
    end

    * Measure the tank amplitude against the source
    let start = floor(mean(time lt 75n) * length(time))
    let sine = integ((v(tp) - v(vdd)) * sin(2 * pi * $freq * time))
    let cosine = integ((v(tp) - v(vdd)) * cos(2 * pi * $freq * time))
    let span = time[last] - time[start]
    let in_phase = (sine[last] - sine[start]) / span
    let quadrature = (cosine[last] - cosine[start]) / span
    let ratio = 2 * sqrt(in_phase^2 + quadrature^2) / $middle

    * Append the run
    echo $name $middle $&decision $&settled $&ratio >> detector_runs.txt
    destroy all
    let halving = $halving + 1
    set halving = "$&halving"
  end

  * Reject a trip outside the range
  if $low = 0.40
    echo detector testbench: error, trips at the low end of the range
    quit 1
  end
  if $high = 0.80
    echo detector testbench: error, no trip at the high end of the range
    quit 1
  end

  echo detector testbench: time used after the $name search
  rusage totalcputime
end
.endc

.end
