* Wake receiver bias
.subckt bias VDD VSS IBIAS NBC NBP PBC PBP

* IBIAS input mirror
XM1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=10 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ten units take the 10 uA, so NBC is the unit gate
XR1 IBIAS NBC VSS sky130_fd_pr__res_high_po w=1 l=10 $ carries no DC, filters the pin into the NBC line
XM2 PBC NBC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=12 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 12 uA into the PMOS diode, which pulls the PBC line, lifted by the supply ramp, to its point about 0.1 us after the ramp
XM3 PBC PBC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=12 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twelve PMOS units carry 12 uA, so PBC is the unit gate

* PTAT core
XM4 ncore ncore VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, so the core runs in weak inversion
XM5 PBP ncore ndeg VSS sky130_fd_pr__nfet_01v8 w=10 l=2 mult=16 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 8x density ratio sets the delta VGS
XR2 ndeg VSS VSS sky130_fd_pr__res_high_po w=1 l=112 $ delta VGS over R sets 2 uA at 27 C
XM6 ncore PBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror, 2 uA
XM7 PBP PBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units at 2 uA define PBP

* NBP unit diode
XM8 NBP PBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the 2 uA core current
XM9 NBP NBP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units at 2 uA define NBP

* start-up
XM10 start PBC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA pull-up, half the pull-down below
XM11 start ncore VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 uA once the core runs, turns the kick off
XM12 PBP start VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls PBP down while the core is off

* wire estimates
Cw_nbc NBC VSS 5f $ wire estimate
Cw_nbp NBP VSS 5f $ wire estimate
Cw_pbc PBC VSS 5f $ wire estimate
Cw_pbp PBP VSS 5f $ wire estimate
Cw_ncore ncore VSS 3f $ wire estimate
Cw_ndeg ndeg VSS 3f $ wire estimate
Cw_start start VSS 2f $ wire estimate
.ends
