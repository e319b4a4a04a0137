* Wake receiver envelope detector
.subckt envdet VDD VSS O2P O2N ITH ENV ENVREF C2P C2N NBC NBP PBC PBP

* signal squarer
* Squarer and follower devices sit in isolated p-wells with the body tied to the source. Without it the body effect puts ENV below 0.65 V at ss_cold.
XMsp VDD O2P sqs sqs sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ weak inversion at 10 uA, 12 um2 for matching
XMsn VDD O2N sqs sqs sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches XMsp
XMst sqs NBP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA PTAT tail

* replica squarer
XMrp VDD refp rqs rqs sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ copy of XMsp
XMrn VDD refn rqs rqs sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ copy of XMsn
XMrt rqs NBP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XMst

* envelope filters
XRfs sqs ENV VSS sky130_fd_pr__res_high_po w=1 l=96 $ with 1.48 pF gives 52 ns, so ff_hot stays above 40 ns
XCfs ENV VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.48 pF
XRfr rqs ENVREF VSS sky130_fd_pr__res_high_po w=1 l=96 $ matches XRfs
XCfr ENVREF VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ matches XCfs

* output common mode sense
XRmp O2P cmid VSS sky130_fd_pr__res_high_po w=1 l=165 $ ten times RL, so the gain stage loses about 10 percent
XRmn O2N cmid VSS sky130_fd_pr__res_high_po w=1 l=165 $ matches XRmp
XCm cmid VDD sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF to VDD, so the sensed common mode follows O2 within 10 ns

* threshold reference
* ITH runs from a PMOS source through R_T to an NMOS copy of the pin current. A balance loop moves
* the PMOS gate until the midpoint of R_T sits at the sensed common mode, so the replica squarer
* sees +-ITH*R_T/2 about the same common mode as the signal squarer.
XMid ITH ITH VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 mult=3 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ three units of ITH/3, long for output resistance and matching
XMsink refn ITH VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 mult=3 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMid, sets the R_T current to ITH
XMps refp pg VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 mult=6 m=6 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ six load units in weak inversion, so its gate sits at the load diode's voltage
XRtp refp rmid VSS sky130_fd_pr__res_high_po w=1 l=36 $ R_T/2, sets the threshold with ITH
XRtn rmid refn VSS sky130_fd_pr__res_high_po w=1 l=36 $ R_T/2
* The loop capacitor returns to the sensed common mode, so above the loop bandwidth the replica
* moves with O2's common mode and the loop need not slew it. ENVREF then follows ENV through a common-mode step.
XCrm rmid cmid sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF: loop load

* balance loop
* Pair with a mirror load drives the PMOS gate. The load and XMps share one unit, so the load diode
* sits at pg at every corner. At ss_cold pg is below cmid - Vt(n) and the pair runs in triode.
XMba la rmid bt VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ W/L of 1/8 keeps VGS large for the outputs' headroom, 50 um2 for matching
XMbb pg cmid bt VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches XMba
XMbt bt ITH VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one XMid unit, ITH/3 tail
XMla la la VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ one XMps unit at its current, 128 um2 because its mismatch is referred with gain 3.5
XMlb pg la VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ matches XMla
XCc pg refp sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ 3 pF Miller capacitor, splits the pg and rmid poles against XMps's gate load

* calibration followers
XMfp VDD O2P C2P C2P sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ copy of XMsp
XMfn VDD O2N C2N C2N sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ copy of XMsn
XMfpt C2P NBP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=10 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA, the squarer device current at rest
XMfnt C2N NBP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=10 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA

* wire estimates
Cw_sqs sqs VSS 5f $ wire estimate
Cw_rqs rqs VSS 5f $ wire estimate
Cw_env ENV VSS 5f $ wire estimate
Cw_envref ENVREF VSS 5f $ wire estimate
Cw_c2p C2P VSS 5f $ wire estimate
Cw_c2n C2N VSS 5f $ wire estimate
Cw_refp refp VSS 3f $ wire estimate
Cw_refn refn VSS 3f $ wire estimate
Cw_cmid cmid VSS 3f $ wire estimate
Cw_ith ITH VSS 5f $ wire estimate
Cw_pg pg VSS 3f $ wire estimate
Cw_rmid rmid VSS 3f $ wire estimate
Cw_bt bt VSS 2f $ wire estimate
Cw_la la VSS 3f $ wire estimate
.ends
