* Wake receiver trim DAC
.subckt trimdac VDD VSS FP FN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF NBC NBP PBC PBP

* logic input inverters
XMi0n tb0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on the logic
XMi0p tb0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, light load on the logic
XMj0n b0 tb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two switch gates
XMj0p b0 tb0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, drives two switch gates
XMi1n tb1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on the logic
XMi1p tb1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, light load on the logic
XMj1n b1 tb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two switch gates
XMj1p b1 tb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, drives two switch gates
XMi2n tb2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on the logic
XMi2p tb2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, light load on the logic
XMj2n b2 tb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two switch gates
XMj2p b2 tb2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, drives two switch gates
XMi3n tb3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on the logic
XMi3p tb3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, light load on the logic
XMj3n b3 tb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two switch gates
XMj3p b3 tb3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, drives two switch gates
XMi4n tb4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on the logic
XMi4p tb4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, light load on the logic
XMj4n b4 tb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two switch gates
XMj4p b4 tb4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, drives two switch gates
XMihn hb HALF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on the logic
XMihp hb HALF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, light load on the logic
XMjhn hbuf hb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two switch gates
XMjhp hbuf hb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, drives two switch gates

* cascode gate bias
XMb1 vcas NBC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one NBC unit, 1 uA
XMb2 vcas vcas VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, sits about 0.3 V below the unit sources' gate drive

* binary weighted cells, unit 0.5 uA
XMu0 s0 PBC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 units, twice the unit length halves the PBC unit current
XMc0 c0 vcas s0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode keeps supply ripple off the cell current
XMsp0 FP tb0 c0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to FP when the bit is 1
XMsn0 FN b0 c0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to FN when the bit is 0
XMu1 s1 PBC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 units, twice the unit length halves the PBC unit current
XMc1 c1 vcas s1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode keeps supply ripple off the cell current
XMsp1 FP tb1 c1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to FP when the bit is 1
XMsn1 FN b1 c1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to FN when the bit is 0
XMu2 s2 PBC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 units, twice the unit length halves the PBC unit current
XMc2 c2 vcas s2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode keeps supply ripple off the cell current
XMsp2 FP tb2 c2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to FP when the bit is 1
XMsn2 FN b2 c2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to FN when the bit is 0
XMu3 s3 PBC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 units, twice the unit length halves the PBC unit current
XMc3 c3 vcas s3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode keeps supply ripple off the cell current
XMsp3 FP tb3 c3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to FP when the bit is 1
XMsn3 FN b3 c3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to FN when the bit is 0
XMu4 s4 PBC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 mult=16 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 units, twice the unit length halves the PBC unit current
XMc4 c4 vcas s4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=16 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode keeps supply ripple off the cell current
XMsp4 FP tb4 c4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to FP when the bit is 1
XMsn4 FN b4 c4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to FN when the bit is 0

* half-step cell
* With HALF = 0 its current is dumped to VSS, so HALF moves the difference by one unit.
XMuh sh PBC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit
XMch ch vcas sh VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XMsh FN hb ch VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to FN when HALF is 1
XMsd VSS hbuf ch VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump when HALF is 0

.ends
