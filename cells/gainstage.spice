* Wake receiver gain stage
.subckt gainstage VDD VSS O1P O1N O2P O2N NBC NBP PBC PBP

* input pair
* Wide and short for weak inversion, so VGS stays low enough to leave the tails in saturation at 0.8 V input common mode.
XM1 O2N O1P srcp VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM2 O2P O1N srcn VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* source degeneration
* Sets A2 close to RL/(Rdeg/2 + 1/gm) and carries no DC current, because each side has its own tail.
XRdeg srcp srcn VSS sky130_fd_pr__res_high_po w=1 l=8

* PTAT tails, 50 uA per side
XMtp srcp NBP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=50 m=50 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 unit mirrors
XMtn srcn NBP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=50 m=50 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 unit mirrors

* loads
* Same width as R_T and the preamp R1 so the threshold tracks. About 0.3 V drop keeps ENV above 0.65 V at ss_cold.
XRLp VDD O2P VSS sky130_fd_pr__res_high_po w=1 l=16.5
XRLn VDD O2N VSS sky130_fd_pr__res_high_po w=1 l=16.5

* wire estimates
Cw_o2p O2P VSS 5f $ wire estimate
Cw_o2n O2N VSS 5f $ wire estimate
Cw_srcp srcp VSS 3f $ wire estimate
Cw_srcn srcn VSS 3f $ wire estimate
.ends
