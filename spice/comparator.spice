* Clocked comparator

.subckt comparator INP INN CLK OUT VDD VSS

* Input pair and tail
xtail TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ evaluates while CLK is high
xinp X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16 $ 4 um2 of gate for about 2.5 mV offset sigma
xinn Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16 $ matches xinp

* Regenerative latch
xln OUTN OUTP X VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ minimum length for fast regeneration
xlp OUTP OUTN Y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ matches xln
xun OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ restores the losing side to VDD
xup OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ matches xun

* Precharge while CLK is low
xcn OUTN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ small, the low phase lasts 5 ns
xcp OUTP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ matches xcn
xcx X CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ clears the memory of the last decision
xcy Y CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ matches xcx

* Output latch
* Each StrongARM output drives only the gate of an off pfet, so the load on
* OUTN and OUTP does not depend on the last decision. A NAND latch here gave
* several mV of hysteresis.
xset OUT OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ overpowers the keeper to set OUT
xrst OUTB OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ overpowers the keeper to clear OUT
xkap OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1 ps=1 $ weak keeper
xkan OUTB OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1 ps=1 $ weak keeper
xkbp OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1 ps=1 $ weak keeper
xkbn OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1 ps=1 $ weak keeper, also drives OUT low

* Wiring
cwo OUT VSS 5f $ estimated wire load
cwx OUTN VSS 1f $ estimated wire load
cwy OUTP VSS 1f $ estimated wire load

.ends comparator
