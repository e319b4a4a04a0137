Wake receiver power-up, bias settling and calibration after reset release

.param cmsel=0.5
.param ith=6.8u
.param ramp_start=10n
.param ramp_time=1u
.csparam ramp_end={ramp_start + ramp_time}
.csparam release={ramp_start + ramp_time + 2u}
.csparam recal={ramp_start + ramp_time + 2u + 1.5u}
.csparam run_end={ramp_start + ramp_time + 2u + 1.5u + 700n}
* A 100 mVppd 25 MHz sine burst of 12 periods starts 0.7 us after the power-up reset release, about
* 0.2 us after CAL_DONE, and ends 0.27 us before the second reset
.param burst_vppd=0.1
.param burst_start={ramp_start + ramp_time + 2u + 700n}
.param burst_length=480n
.csparam burst_begin={burst_start}
.csparam burst_end={burst_start + burst_length}
* Largest time step, and the truncation tolerance for the controller's XSPICE devices (doc/benches.rst)
.param tmax=400p
.param truncation=7
.csparam max_step={tmax}
.csparam truncation_value={truncation}

* Ramp the supply through its source impedance
Vsup vsup 0 PWL(0 0 {ramp_start} 0 {ramp_start + ramp_time} {vdd})
Rsup vsup VDD 1

* Ramp the line and the reference currents with the supply
* The host's line driver and current references sit on the same rail, so they come up with it.
* The line idles at its common mode until the burst.
Vcm cm 0 PWL(0 0 {ramp_start} 0 {ramp_start + ramp_time} {0.1 + cmsel*(vdd - 0.2)})
* The burst is a sine and the same sine 12 periods later with the opposite sign, so it ends at a zero crossing.
Vbon_p bon_p cm SIN(0 {burst_vppd/4} 25meg {burst_start})
Vboff_p linep bon_p SIN(0 {-burst_vppd/4} 25meg {burst_start + burst_length})
Vbon_n bon_n cm SIN(0 {-burst_vppd/4} 25meg {burst_start})
Vboff_n linen bon_n SIN(0 {burst_vppd/4} 25meg {burst_start + burst_length})
Rline_p linep INP 50
Rline_n linen INN 50
Iibias 0 ibias_feed PWL(0 0 {ramp_start} 0 {ramp_start + ramp_time} 10u)
Vibias ibias_feed IBIAS 0
Iith 0 ith_feed PWL(0 0 {ramp_start} 0 {ramp_start + ramp_time} {ith})
Vith ith_feed ITH 0

* Clock driver on the receiver's rail
* Two kit inverters buffer the ideal clock, so the clock swing follows VDD during the ramp.
Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p 4.9n 10n)
XMd1n clk_b clk_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the second stage only
XMd1p clk_b clk_src VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the second stage only
XMd2n clk_drv clk_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 ps edges into the pin and bridge
XMd2p clk_drv clk_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 100 ps edges into the pin and bridge
Cw_clk_b clk_b 0 2f $ wire estimate
Rclk clk_drv CLK 50

* Release reset 2 us after the ramp, then reset again for a settled calibration of the same part
Vrstn rstn_src 0 PWL(0 0 {ramp_start + ramp_time + 2u} 0 {ramp_start + ramp_time + 2u + 1n} {vdd}
+ {ramp_start + ramp_time + 3.45u} {vdd} {ramp_start + ramp_time + 3.451u} 0
+ {ramp_start + ramp_time + 3.5u} 0 {ramp_start + ramp_time + 3.501u} {vdd})
Rrstn rstn_src RSTN 50
Crstn RSTN 0 10f

* Receiver
* receiver top level, included so the drawn blocks keep their layouts
.include $ROOT/cells/wakerx.spice
Xdut VDD 0 INP INN IBIAS ITH CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF SHORT CALSEL D wakerx
Cd D 0 2f

* Bias line probes
* Each probe is one unit mirror of its line, so it carries 1 uA once the cell has settled.
XPnbc prb_nbc xdut.nbc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NBC unit sink
XPnbp prb_nbp xdut.nbp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NBP unit sink
XPpbc prb_pbc xdut.pbc VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PBC unit source
XPpbp prb_pbp xdut.pbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PBP unit source
Vpr_nbc VDD prb_nbc 0
Vpr_nbp VDD prb_nbp 0
Vpr_pbc prb_pbc 0 0
Vpr_pbp prb_pbp 0 0

* Preamplifier hand-over probes
* One XMk2 unit on kk carries half the share handed over to the P half, and a copy of the P replica tail on tp
* carries what XMk3 sinks in balance, 1.29 times that share.
XPkk prb_kk xdut.xpreamp.kk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one XMk2 unit
XPtp prb_tp xdut.xpreamp.tp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of XMrtp
Vpr_kk VDD prb_kk 0
Vpr_tp prb_tp 0 0

* Controller in Icarus
.model wake_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_ctrl.vvp"] delay=200p
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
Ain [CLK RSTN D] [clk_d rstn_d d_d] logic_in
Actl [clk_d rstn_d d_d] [trim4_d trim3_d trim2_d trim1_d trim0_d half_d short_d calsel_d done_d fail_d wake_d] wake_ctrl
Aout [trim4_d trim3_d trim2_d trim1_d trim0_d half_d short_d calsel_d done_d fail_d wake_d]
+ [trim4_o trim3_o trim2_o trim1_o trim0_o half_o short_o calsel_o done_o fail_o wake_o] logic_out

* Driver output resistance into the receiver's logic pins
Rtrim4 trim4_o TRIM4 1k
Rtrim3 trim3_o TRIM3 1k
Rtrim2 trim2_o TRIM2 1k
Rtrim1 trim1_o TRIM1 1k
Rtrim0 trim0_o TRIM0 1k
Rhalf half_o HALF 1k
Rshort short_o SHORT 1k
Rcalsel calsel_o CALSEL 1k

* Status outputs into pad loads
Rdone done_o CAL_DONE 1k
Rfail fail_o CAL_FAIL 1k
Rwake wake_o WAKE 1k
Cdone CAL_DONE 0 10f
Cfail CAL_FAIL 0 10f
Cwake WAKE 0 10f

* The sparse solver here: under KLU one mismatch sample stopped with a time step too small
* during the supply ramp, where the sparse solver has run every sample
.options sparse

.control
set num_threads=1
* Write every number with 17 significant digits: the step after a breakpoint can be
* under 1e-15 s, which ngspice's default of 11 digits prints as a repeated time
set numdgt=16
set xtrtol=$&truncation_value
save v(vsup) v(rstn) v(cal_done) v(cal_fail) v(wake) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(xdut.env) v(xdut.envref) v(xdut.xenv.rmid) v(xdut.xenv.cmid) i(vpr_nbc) i(vpr_nbp) i(vpr_pbc) i(vpr_pbp)
+ i(vpr_kk) i(vpr_tp)
tran $&max_step $&run_end 0 $&max_step

* Find both reset releases and the ends of both calibrations
let half_supply = v(vsup)[length(v(vsup)) - 1] / 2
meas tran reset_release when v(rstn)=half_supply rise=1
meas tran done_peak max v(cal_done) from=$&release to=$&recal
let cal_done_rose = done_peak gt half_supply
print cal_done_rose
meas tran settled_peak max v(cal_done) from=$&recal to=$&run_end
let settled_done_rose = settled_peak gt half_supply
print settled_done_rose
if cal_done_rose
  meas tran done_time when v(cal_done)=half_supply rise=1
  let cal_cycles = (done_time - reset_release) / 10n
  print cal_cycles
end

* Read the code and CAL_FAIL just before the second reset and at the end
if cal_done_rose and settled_done_rose
  let before = $&recal - 60n
  meas tran p4 find v(trim4) at=$&before
  meas tran p3 find v(trim3) at=$&before
  meas tran p2 find v(trim2) at=$&before
  meas tran p1 find v(trim1) at=$&before
  meas tran p0 find v(trim0) at=$&before
  meas tran pfail find v(cal_fail) at=$&before
  let powerup_code = (p4 gt half_supply)*16 + (p3 gt half_supply)*8 + (p2 gt half_supply)*4
  + + (p1 gt half_supply)*2 + (p0 gt half_supply)
  let last = length(v(vsup)) - 1
  let settled_code = (v(trim4)[last] gt half_supply)*16 + (v(trim3)[last] gt half_supply)*8
  + + (v(trim2)[last] gt half_supply)*4 + (v(trim1)[last] gt half_supply)*2
  + + (v(trim0)[last] gt half_supply)
  let code_change = abs(powerup_code - settled_code)
  let cal_fail = (pfail gt half_supply) + (v(cal_fail)[last] gt half_supply)
  echo "power-up code $&powerup_code, settled code $&settled_code"
  print code_change cal_fail
end

* Write the shared tail current (XMs1, four PBC units, and XMs2, one PBP unit) and both hand-over probes in its
* units
let shared = 4*i(vpr_pbc) + i(vpr_pbp)
let share_kk = 2*i(vpr_kk)
let share_tail = i(vpr_tp)/1.29
wrdata startup_handover.txt shared share_kk share_tail

* Write the bias probe currents, WAKE, the detector's difference and the reference's balance error, then the events
* in a plot of their own
wrdata startup_bias.txt i(vpr_nbc) i(vpr_nbp) i(vpr_pbc) i(vpr_pbp)
let env_diff = v(xdut.env) - v(xdut.envref)
let balance = v(xdut.xenv.rmid) - v(xdut.xenv.cmid)
wrdata startup_wake.txt v(vsup) v(cal_done) v(wake) env_diff balance
set release_time = "$&reset_release"
setplot new
let index = vector(4)
let events = vector(4)
let events[0] = $&ramp_end
let events[1] = $release_time
let events[2] = $&burst_begin
let events[3] = $&burst_end
wrdata startup_events.txt events
.endc
.end
