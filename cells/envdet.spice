* Wake receiver envelope detector
.subckt envdet VDD VSS O2P O2N ITH ENV ENVREF C2P C2N NBC NBP PBC PBP

* signal squarer
* Squarer and follower devices sit in isolated p-wells with the body tied to the source. Without it the body effect puts ENV below 0.65 V at ss_cold.
XMsp VDD O2P sqs sqs sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ weak inversion at 10 uA, 48 um2 so its mismatch against the replica stays near 0.7 mV sigma at ENV - ENVREF
XMsn VDD O2N sqs sqs sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matches XMsp
XMst sqs NBP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA PTAT tail

* replica squarer
XMrp VDD refp rqs rqs sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ copy of XMsp
XMrn VDD refn rqs rqs sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ copy of XMsn
XMrt rqs NBP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XMst

* envelope filters
XRfs sqs ENV VSS sky130_fd_pr__res_high_po w=1 l=96 $ with 1.17 pF and the comparator's 0.3 pF input gives 63, 75 and 53 ns at tt, ss_cold and ff_hot
XCfs ENV VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.17 pF, the rest is the comparator preamplifier's gate
XRfr rqs ENVREF VSS sky130_fd_pr__res_high_po w=1 l=96 $ matches XRfs
XCfr ENVREF VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ matches XCfs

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
* Followers shift rmid and cmid down by one VGS, so the pair runs in weak inversion and stays saturated
* under pg at ss_cold. Its gm/I then equals the load's, so the load's mismatch reaches the input without
* gain. The load units are XMps's units at a quarter of its current density, so the load diode sits about
* 50 mV above pg. The small tail keeps the loop's gain, and so the Miller capacitor's coupling of refp
* into pg, at that of the strong-inversion pair that came before.
XMqs qg PBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two PBP units, 2 uA into the sinks' diode
XMqg qg qg VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong inversion, so a sink mismatch moves the followers' VGS by under 0.1 mV
XMqr VDD rmid sr sr sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ weak inversion, 128 um2, body tied to its source so its gate load on rmid stays small
XMqc VDD cmid sc sc sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches XMqr
XMqrt sr qg VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA, copy of XMqg, at least 0.5 V across it
XMqct sc qg VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMqrt
XMba la sr bt VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ deep weak inversion at ITH/24, 160 um2 for matching
XMbb pg sc bt VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XMba
XMbt bt ITH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter of an XMid unit, ITH/12 tail; ITH/3 rang at 22 deg
XMla la la VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ one XMps unit, 128 um2, the largest term of the offset at 0.7 mV sigma
XMlb pg la VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ matches XMla
XCc pg refp sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ 3 pF Miller capacitor, splits the pg and rmid poles against XMps's gate load

* start-up slew aid
* After a fast supply ramp the replica starts near ground, and the loop above raises it only at ITH/12
* into XCc. While rmid sits more than about 14 mV under cmid, the excess of the sense pair's sc side over
* 1.5 times its sr side pulls pg, la and cmid down and pushes refp up. At balance the excess is zero, so
* the aid adds no offset.
XMaa ae sc ax ax sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sense pair on the followers' outputs, body tied like them for headroom at ss_cold
XMab ab sr ax ax sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMaa
XMat ax qg VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 mult=3 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 uA, the largest excess; on qg so the aid starts with the followers and the PTAT-fed gain stage, once cmid has its level
XMbd ab ab VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sr side diode
XMbk ab NBC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=2.08 ps=2.08 $ 60 nA holds ab near its level while XMab is off, so the aid stops without a 1 V swing of ab
XMbm ae ab VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 mult=3 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3:2 sets the dead band by ratio, nkT/q ln1.5, not by two bias lines
XMad ae ae VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ excess diode, small so that the aid stops within a few ns
XMau refp ae VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.5 times the pg pull into refp, the string's share beside XCc's, so XMps stays near ITH and stops with the aid
XMam an ae VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ excess into the pull mirror
XMan an an VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 mult=3 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull diode
XMap pg an VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 mult=6 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the excess out of pg, up to 6 uA or about 2 V/us on XCc
XMal la an VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a third of the excess brings la down from VDD, where it sits while XMba is starved
XMac cmid an VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a third of the excess cancels what XCrm couples into cmid while rmid slews

* calibration followers
XMfp VDD O2P C2P C2P sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ copy of XMsp
XMfn VDD O2N C2N C2N sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ copy of XMsn
XMfpt C2P NBP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=10 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA, the squarer device current at rest
XMfnt C2N NBP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=10 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA

* start-up slew aid, downward half
* Its mirror image brings the replica down: while rmid sits more than about 14 mV over cmid, the excess of
* the sr side over 1.5 times the sc side pushes pg and cmid up and pulls refp down. A collapse of O1 during
* power-up lifts cmid to VDD and the aid above takes rmid with it; without this half, the loop alone then
* brought rmid down by only about 30 mV in 1.7 us.
XMza re sr rx rx sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sense pair, sr side, as XMab
XMzb rb sc rx rx sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMza
XMzt rx qg VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 mult=3 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 uA, as XMat
XMzd rb rb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sc side diode, as XMbd
XMzk rb NBC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=2.08 ps=2.08 $ 60 nA, as XMbk
XMzm re rb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 mult=3 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3:2, the same dead band as XMbm
XMze re re VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ excess diode, three units so that one unit gives a third
XMzg pg re VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=6 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the excess into pg, as XMap out of it
XMzc cmid re VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a third of the excess, cancels what XCrm couples out of cmid while rmid slews
XMzq rq re VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the excess into the refp pull mirror
XMzn rq rq VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull diode
XMzs refp rq VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 mult=3 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5 times the pg push out of refp, as XMau into it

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
Cw_sr sr VSS 3f $ wire estimate
Cw_sc sc VSS 3f $ wire estimate
Cw_qg qg VSS 2f $ wire estimate
Cw_ax ax VSS 2f $ wire estimate
Cw_ae ae VSS 2f $ wire estimate
Cw_ab ab VSS 2f $ wire estimate
Cw_an an VSS 2f $ wire estimate
Cw_rx rx VSS 2f $ wire estimate
Cw_re re VSS 2f $ wire estimate
Cw_rb rb VSS 2f $ wire estimate
Cw_rq rq VSS 2f $ wire estimate
.ends
