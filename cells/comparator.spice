* Wake receiver comparator
.subckt comparator VDD VSS ENV ENVREF C2P C2N CALSEL CLK D NBC NBP PBC PBP

* CALSEL input inverters
XMs1n csb CALSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on the logic
XMs1p csb CALSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, light load on the logic
XMs2n csi csb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives four switch gates
XMs2p csi csb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, drives four switch gates

* input mux
* The inputs sit between 0.65 V and VDD - 0.3 V, where both halves of each gate conduct at every corner.
* The pair's gates are kicked through these switches at every decision, and a mismatch of their
* resistance leaves a differential error at the decision, so they are wide. Calibration does not trim
* the listen path's share, so every switch has four times the width that the calibration alone needed.
XMlpn ENV csb inp VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ listen path, wide so its resistance mismatch adds little to the kick recovery
XMlpp ENV csi inp VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ listen path, carries the upper range
XMlnn ENVREF csb inn VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches XMlpn
XMlnp ENVREF csi inn VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ matches XMlpp
XMcpn C2P csi inp VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ calibration path, same size as the listen path
XMcpp C2P csb inp VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ calibration path, same size as the listen path
XMcnn C2N csi inn VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches XMcpn
XMcnp C2N csb inn VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ matches XMcpp

* clock buffer
XMk1n ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on the clock pin
XMk1p ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, light load on the clock pin
XMk2n cki ckb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail and four precharge gates in 100 ps
XMk2p cki ckb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the tail and four precharge gates in 100 ps

* StrongARM
* The input side with the higher voltage discharges its own output, so om falls when inp is above inn.
XMt tail cki VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong tail, so the pair sets the decision time
XM1 xa inp tail VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 12 um2 keeps the offset sigma under 2 mV
XM2 xb inn tail VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches XM1
XM3 om on xa VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ regeneration, 3 um2 so its offset stays small behind the pair
XM4 on om xb VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XM3
XM5 om on VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ regeneration, 3 um2 as XM3
XM6 on om VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XM5
XMr1 om cki VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, resets in well under 5 ns
XMr2 on cki VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XMr3 xa cki VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges the inner node, clears its memory
XMr4 xb cki VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges the inner node, clears its memory

* SR latch of NAND gates
* Both inputs high during precharge hold the last decision.
XMn1a q om VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
XMn1b q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
XMn1c q om n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ doubled for the series stack
XMn1d n1 qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ doubled for the series stack
XMn2a qb on VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches XMn1a
XMn2b qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches XMn1b
XMn2c qb on n2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches XMn1c
XMn2d n2 q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches XMn1d

* output drivers
* The dummy on q keeps the latch loads equal, so it has no preferred state.
XMon D qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the controller input
XMop D qb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the controller input
XMdn dummy q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load copy of XMon
XMdp dummy q VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load copy of XMop

* wire estimates
Cw_csb csb VSS 2f $ wire estimate
Cw_csi csi VSS 2f $ wire estimate
Cw_inp inp VSS 3f $ wire estimate
Cw_inn inn VSS 3f $ wire estimate
Cw_ckb ckb VSS 2f $ wire estimate
Cw_cki cki VSS 5f $ wire estimate
Cw_tail tail VSS 2f $ wire estimate
Cw_xa xa VSS 2f $ wire estimate
Cw_xb xb VSS 2f $ wire estimate
Cw_om om VSS 2f $ wire estimate
Cw_on on VSS 2f $ wire estimate
Cw_q q VSS 2f $ wire estimate
Cw_qb qb VSS 2f $ wire estimate
Cw_n1 n1 VSS 1f $ wire estimate
Cw_n2 n2 VSS 1f $ wire estimate
Cw_dummy dummy VSS 1f $ wire estimate
Cw_d D VSS 3f $ wire estimate
.ends
