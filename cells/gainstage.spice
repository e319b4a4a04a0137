* Wake receiver gain stage
.subckt gainstage VDD VSS O1P O1N O2P O2N NBC NBP PBC PBP

* input pair
* Wide and short for weak inversion, so VGS stays low enough to leave the tails in saturation at 0.8 V input common mode.
* Each device sits in an isolated p-well with its body on its source. At ss_cold O1 sits at 0.77 V with the N half
* working, and with the body at VSS the tails had under 0.1 V across them and modulated with the burst.
XM1 O2N O1P srcp srcp sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM2 O2P O1N srcn srcn sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* source degeneration
* Sets A2 close to RL/(Rdeg/2 + 1/gm) and carries no DC current, because each side has its own tail.
XRdeg srcp srcn VSS sky130_fd_pr__res_high_po w=1 l=8

* tails, 53 uA per side at tt
* The flat share keeps 41 uA at ss_cold, so the full scale 2 I RL stays above 0.5 V there and the sine
* threshold at O2 (1.6 ITH R_T) under 60 % of it. An all-PTAT tail gave 36 uA and 66 %.
XMtp srcp NBP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=38 m=38 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PTAT share, 38 units
XMtn srcn NBP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=38 m=38 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PTAT share, 38 units
XMtpc srcp NBC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=15 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ flat share, 15 units
XMtnc srcn NBC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=15 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ flat share, 15 units

* loads
* Same width as R_T and the preamp R1 so the threshold tracks. The 0.26 V drop at ss_cold leaves ENV at 0.73 V.
XRLp VDD O2P VSS sky130_fd_pr__res_high_po w=1 l=16.5
XRLn VDD O2N VSS sky130_fd_pr__res_high_po w=1 l=16.5

* wire estimates
Cw_o2p O2P VSS 5f $ wire estimate
Cw_o2n O2N VSS 5f $ wire estimate
Cw_srcp srcp VSS 3f $ wire estimate
Cw_srcn srcn VSS 3f $ wire estimate
.ends
