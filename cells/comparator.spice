* Wake receiver comparator
.subckt comparator VDD VSS ENV ENVREF C2P C2N CALSEL CLK D NBC NBP PBC PBP

* CALSEL input inverters
XMs1n csb CALSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on the logic
XMs1p csb CALSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, light load on the logic
XMs2n csi csb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives four switch gates
XMs2p csi csb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, drives four switch gates

* input mux
* The inputs sit between 0.65 V and VDD - 0.3 V, where both halves of each gate conduct at every corner.
* The switches were sized when the StrongARM's gates hung on them directly and were kicked at every
* decision; the preamplifier now takes that kick, and the widths are kept.
XMlpn ENV csb inp VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ listen path, wide so its resistance mismatch adds little to the kick recovery
XMlpp ENV csi inp VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ listen path, carries the upper range
XMlnn ENVREF csb inn VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches XMlpn
XMlnp ENVREF csi inn VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ matches XMlpp
XMcpn C2P csi inp VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ calibration path, same size as the listen path
XMcpp C2P csb inp VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ calibration path, same size as the listen path
XMcnn C2N csi inn VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches XMcpn
XMcnp C2N csb inn VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ matches XMcpp

* preamplifier
* A resistively loaded pair ahead of the StrongARM holds the latch's kick off ENV and ENVREF (and C2P/C2N)
* and divides the latch's offset by its gain, about 6.6 at ss_cold at the idle point, where the pair is partly
* steered. Calibration does not trim the listen path, so this pair's area sets the listening offset. Its gain
* is the load's drop over n*kT/q, which the PTAT tail keeps flat over temperature.
XMa1 pa inp ptail VSS sky130_fd_pr__nfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 96 um2 for 0.5 mV offset sigma, weak inversion, tail at 0.12 V with ENV at 0.76 V at ss_cold
XMa2 pb inn ptail VSS sky130_fd_pr__nfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matches XMa1
XMat ptail NBP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=30 m=30 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 30 uA PTAT tail, 1 uA a unit as in the envelope detector
XRa pa VDD VSS sky130_fd_pr__res_high_po w=1 l=90 $ 0.36 V of drop at ss_cold, so the StrongARM's inputs sit near VDD - 0.36 V
XRb pb VDD VSS sky130_fd_pr__res_high_po w=1 l=90 $ matches XRa

* clock buffer
XMk1n ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on the clock pin
XMk1p ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, light load on the clock pin
XMk2n cki ckb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail and four precharge gates in 100 ps
XMk2p cki ckb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the tail and four precharge gates in 100 ps

* StrongARM
* The preamplifier inverts, so XM1 takes pb: om falls when inp is above inn.
XMt tail cki VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong tail, so the pair sets the decision time
XM1 xa pb tail VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 6 um2, its offset divided by the preamplifier's gain; half the old gate, so half the kick on pa and pb
XM2 xb pa tail VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches XM1
XM3 om on xa VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ regeneration, 3 um2 so its offset stays small behind the pair
XM4 on om xb VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XM3
XM5 om on VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ regeneration, 3 um2 as XM3
XM6 on om VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XM5
XMr1 om cki VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, resets in well under 5 ns
XMr2 on cki VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XMr3 xa cki VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges the inner node, clears its memory
XMr4 xb cki VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges the inner node, clears its memory

* output inverters
* om and on drive only these inverters, which every precharge resets, so the latch's state never loads
* them unequally and the comparator keeps no memory of its last decision (a NAND latch on om and on gave
* 3 to 12 mV of hysteresis). The low threshold keeps the losing side's dip from tripping its inverter.
XMia omb om VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down, threshold under the 0.62 V dip at ss_cold
XMib omb om VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up
XMja onb on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMia
XMjb onb on VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XMib

* SR latch of NOR gates
* Both inputs low during precharge hold the last decision.
XMn1a n1 onb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ doubled for the series stack
XMn1b q qb n1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ doubled for the series stack
XMn1c q onb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMn1d q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMn2a n2 omb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ matches XMn1a
XMn2b qb q n2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ matches XMn1b
XMn2c qb omb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XMn1c
XMn2d qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XMn1d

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
Cw_omb omb VSS 1f $ wire estimate
Cw_onb onb VSS 1f $ wire estimate
Cw_dummy dummy VSS 1f $ wire estimate
Cw_d D VSS 3f $ wire estimate
Cw_pa pa VSS 3f $ wire estimate
Cw_pb pb VSS 3f $ wire estimate
Cw_ptail ptail VSS 2f $ wire estimate
.ends
