* Wake receiver preamplifier
.subckt preamp VDD VSS INP INN SHORT O1P O1N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF NBC NBP PBC PBP

* SHORT input inverters
XMi1n shb SHORT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the logic
XMi1p shb SHORT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, light load on the logic
XMi2n shi shb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the series PMOS gates
XMi2p shi shb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the series PMOS gates

* series switches
* Both devices are nearly off at 1.0 V at ss_cold, so the widths are set by the 2 % loss at 25 MHz there.
XMtsgpn gp shb INP VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.6 ps=400.6 $ on while SHORT is 0, wide for the mid-rail ss_cold corner
XMtsgpp gp shi INP VDD sky130_fd_pr__pfet_01v8 w=400 l=0.15 ad=116 as=116 pd=800.6 ps=800.6 $ on while SHORT is 0, wide for the mid-rail ss_cold corner
XMtsgnn gn shb INN VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.6 ps=400.6 $ on while SHORT is 0, wide for the mid-rail ss_cold corner
XMtsgnp gn shi INN VDD sky130_fd_pr__pfet_01v8 w=400 l=0.15 ad=116 as=116 pd=800.6 ps=800.6 $ on while SHORT is 0, wide for the mid-rail ss_cold corner

* calibration divider and shorting switches
XRd1 INP mid VSS sky130_fd_pr__res_high_po w=1 l=30 $ about 10 kohm, light load on the line
XRd2 mid INN VSS sky130_fd_pr__res_high_po w=1 l=30 $ matches XRd1
* Both switches are nearly off at mid-rail at ss_cold, so they are wide enough to settle gp - gn within the first trial.
XMtcgpn gp shi mid VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40 ns on the input gates at ss_cold mid-rail
XMtcgpp gp shb mid VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twice the NMOS width, as the series switches
XMtcgnn gn shi mid VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XMtcgpn
XMtcgnp gn shb mid VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XMtcgpp

* NMOS input pair and its FDP
XMn1 un gp sn VSS sky130_fd_pr__nfet_01v8 w=150 l=1 ad=43.5 as=43.5 pd=300.6 ps=300.6 $ 150 um2 for offset, weak inversion at 25 uA
XMn2 up gn sn VSS sky130_fd_pr__nfet_01v8 w=150 l=1 ad=43.5 as=43.5 pd=300.6 ps=300.6 $ matches Mn1
XMtn sn tn ln VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 mult=10 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ main tail, 10 times the replica tail, short so tn carries little gate area
XMrn1 tnd gp srn VSS sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ replica half at the main pair's density
XMrn2 tnd gn srn VSS sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ replica half at the main pair's density
XMrtn srn tn lr VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ replica tail, same Vds as the main tail
* The gate line resistors carry no DC; they are the break points of the stability testbench.
XRbn tnd tn VSS sky130_fd_pr__res_high_po w=2 l=1 $ gate line resistor
XMs1 tnd PBC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ flat share, four fifths, so gm1 stays near constant while R1 follows the resistor corner
XMs2 tnd PBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PTAT share, one fifth, makes up the pairs' gm/I, which falls with temperature

* tail current limit
* The limit is the shared current plus a fifth, less the share already handed over, so a common-mode rise inside
* the band cannot make the N tail a near short before kk has fallen; in the band it leaves about 40 mV across XMln.
XMln ln vl VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 mult=10 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ten XMld units under the main tail, weak inversion for a small drop
XMlr lr vl VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one unit under the replica tail, so the 10:1 ratio sees the same drop
XMld vl vl VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ limit diode
XMlc vl PBC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=5 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ flat part of the limit, one unit more than XMs1
XMlp vl PBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PTAT part of the limit, as XMs2
XMkc vl kk VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the handed-over share off the limit, matches XMk2

* hand-over stack
* It conducts only once tnd rises two VGS, when the NMOS replica can no longer sink the shared current.
* After a power-up near the band's edge only the small share that the replica leaves charges tn and kk, so
* the gates on them are kept short: the kk mirror devices are 2 um long and the N tails 0.5 um.
XMk1 tnd tnd kk VSS sky130_fd_pr__nfet_01v8 w=20 l=1 mult=4 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ upper diode, wide to hold the stack height at ss_cold, where XMs1 nears triode, against the higher threshold of the 2 um kk devices
XMk2 kk kk VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lower diode, two sink units at 2.5 uA each
XMk3 tpd kk VSS VSS sky130_fd_pr__nfet_01v8 w=1.29 l=2 mult=2 m=2 ad=0.3741 as=0.3741 pd=3.16 ps=3.16 $ copies the diverted current to the PMOS FDP, P-ratio units

* PMOS input pair and its FDP
XMp1 fn gp sp sp sky130_fd_pr__pfet_01v8 w=800 l=0.5 ad=232 as=232 pd=1601 ps=1601 $ 400 um2 for offset, short for headroom at ss_cold
XMp2 fp gn sp sp sky130_fd_pr__pfet_01v8 w=800 l=0.5 ad=232 as=232 pd=1601 ps=1601 $ matches Mp1
XMtp sp tp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 mult=10 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ main tail, ten times the replica tail, long for a low gm/I against supply ripple on its VSG
XMrp1 tpd gp srp srp sky130_fd_pr__pfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ replica half at the main pair's W/L over ten, short so its gate charge barely moves tp on line common-mode edges
XMrp2 tpd gn srp srp sky130_fd_pr__pfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XMrp1
XMrtp srp tp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ replica tail, 40 um2 in strong inversion so the 10:1 ratio holds under mismatch
XRbp tpd tp VSS sky130_fd_pr__res_high_po w=2 l=1 $ gate line resistor
XCtp tp VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=2 m=2 $ 3.6 pF in two units of the largest kit size, holds the P tail VSG against supply ripple and line common-mode edges

* hand-over balance sinks
* They copy the PMOS share into the folding nodes, so the folding currents stay the same in both halves.
XMbt1 up kk VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 mult=10 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the NMOS tail ratio, units of XMk2's size
XMbt2 un kk VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 mult=10 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMbt1
XMbb1 fp kk VSS VSS sky130_fd_pr__nfet_01v8 w=1.29 l=2 mult=10 m=10 ad=0.3741 as=0.3741 pd=3.16 ps=3.16 $ half the PMOS tail ratio, 1.29 times the NMOS unit width
XMbb2 fn kk VSS VSS sky130_fd_pr__nfet_01v8 w=1.29 l=2 mult=10 m=10 ad=0.3741 as=0.3741 pd=3.16 ps=3.16 $ matches XMbb1

* folded summing stage
XMf1 up PBC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=12 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fixed top current, PBC units, centres the CMFB share between ss_cold and ff_hot
XMf2 un PBC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=12 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMf1
XMg1 up PBC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=20 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of half the NMOS tail, flat share
XMg2 un PBC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=20 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of half the NMOS tail, flat share
XMh1 up PBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=5 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of half the NMOS tail, PTAT share
XMh2 un PBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=5 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of half the NMOS tail, PTAT share
XMcf1 up cmg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CMFB share of the top current, w=2 so the mirror holds its ratio with 0.31 V across it at ss_cold
XMcf2 un cmg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMcf1
XMcp1 O1P vcp up VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ PMOS cascode, about 20 uA, wide for a low VSG at ss_cold
XMcp2 O1N vcp un VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matches XMcp1
XMcn1 O1P vcn fp VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ NMOS cascode, about 20 uA
XMcn2 O1N vcn fn VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ NMOS cascode, about 20 uA
XMb1 fp NBC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=28 m=28 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bottom current, NBC units
XMb2 fn NBC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=28 m=28 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bottom current, NBC units
XR1p O1P cmt VSS sky130_fd_pr__res_high_po w=2 l=44 $ R1 sets A1 = gm1 R1 near 4
XR1n O1N cmt VSS sky130_fd_pr__res_high_po w=2 l=44 $ matches XR1p, centre tap senses the common mode

* cascode gate bias
XMvpb vcp NBC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one NBC unit
XMvp vcp vcp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode, vcp 0.16 V at ss_cold and 0.63 V at ff_hot, so the folding nodes sit 0.32 to 0.41 V under VDD
XMvnb vcn PBC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one PBC unit
XMvn vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak diode, sets the bottom folding nodes near 0.3 V

* common-mode feedback
XRr1 VDD vref VSS sky130_fd_pr__res_high_po w=0.5 l=150 $ about 100 kohm
XRr2 vref VSS VSS sky130_fd_pr__res_high_po w=0.5 l=150 $ matches XRr1, vref is VDD/2
XMc1 VDD cmt ct VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sense side, four units for a low VGS, so the tail keeps 0.11 V at ss_cold
XMc2 cmg vref ct VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference side, matches XMc1
XMct ct NBC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA CMFB tail, range for the common-mode step
XMc3 cmg cmg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, matches XMcf1, short so the pole at cmg stays above the loop crossover

* trim DAC at the bottom folding nodes
Xdac VDD VSS fp fn TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF NBC NBP PBC PBP trimdac

* P tail start-up aid
* After a power-up inside the hand-over band, kk comes up with the bias while XCtp still holds tp at VDD, and
* XMk3 alone slews tp at about 1 V/us through the 0.8 V before the P tail conducts, so the kk sinks pull fp
* and fn down with no P current into them. While XMk3's current exceeds two copies of the replica tail's
* current and a floor of 62 to 98 nA, the aid sinks 32 uA from tp, about 9 V/us on XCtp. In balance the copies carry
* twice XMk3's current; above the band kk carries nothing and the floor holds td at VDD, so the aid is off.
XMtd td tp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two copies of XMrtp at its VSG, twice XMk3's current in balance
XMtf td PBC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 62 to 98 nA floor over the corners, holds td high while kk is off
XMte td kk VSS VSS sky130_fd_pr__nfet_01v8 w=1.29 l=2 mult=2 m=2 ad=0.3741 as=0.3741 pd=3.16 ps=3.16 $ matches XMk3, sets the trip at half the P tail current
XMta tx td VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, lifts tx while td is low
XMtb tx td VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter pull-down, a device of the same size as XMta, so the switch opens once the copy lifts td
XMtc tp tx tz VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
XMtl tz NBC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=32 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 32 NBC units, a fixed current, so the aid crosses the P tail's dead band while kk's share grows

* P tail release aid
* After a line common-mode step up into or through the band, kk falls with the N half's rise while the P
* replica can lift tp only with its own excess over XMk3, and the P tail's surplus lifts O1's common mode.
* While the replica tail carries more than 1.25 times XMk3's current, a 0.8 copy of it exceeds XMk3's current
* and eight times the excess is fed into tp. In balance the copy carries 0.8 times XMk3's current, so the aid
* carries nothing.
XMud tu tp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XMrtp at 0.8 of its width
XMue tu kk VSS VSS sky130_fd_pr__nfet_01v8 w=1.29 l=2 mult=2 m=2 ad=0.3741 as=0.3741 pd=3.16 ps=3.16 $ matches XMk3
XMuf tu tu VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the copy's excess
XMug uh tu VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the excess
XMuh uh uh VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS diode
XMui tp uh VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four times that into tp
.ends
