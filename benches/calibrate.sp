Receiver start-up calibration by its own controller and comparator
.param ith=6.8u
.param release=50n
* CAL_DONE rises 50 cycles after the release, or 59 at a range end
.csparam run_end=680n
.csparam supply={vdd}
* Largest time step, and the truncation tolerance for the controller's XSPICE devices (doc/benches.rst)
.param tmax=400p
.param truncation=7
.csparam max_step={tmax}
.csparam truncation_value={truncation}

* supply with its source impedance
Vsup vsup 0 {vdd}
Rsup vsup VDD 1

* idle line through 50 ohm per side
Vcm cm 0 {0.1 + cmsel*(vdd - 0.2)}
Rinp cm INP 50
Rinn cm INN 50

* bias and threshold currents pushed into the pins
Iibias 0 IBIAS 10u
Iith 0 ITH {ith}

* clock and reset
Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p 4.9n 10n)
Rclk clk_src CLK 50
Vrstn rstn_src 0 PULSE(0 {vdd} {release} 1n 1n 1 2)
Rrstn rstn_src RSTN 50

* receiver
Xdut VDD 0 INP INN IBIAS ITH CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF SHORT CALSEL D wakerx
Cd D 0 2f

* controller in Icarus
* The runner links the compiled controller into the run folder under this lower-case name.
.model wake_ctrl d_cosim simulation="ivlng" sim_args=["./wake_ctrl.vvp"] delay=200p
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
Ain [CLK RSTN D] [clk_d rstn_d d_d] logic_in
Actl [clk_d rstn_d d_d] [trim4_d trim3_d trim2_d trim1_d trim0_d half_d short_d calsel_d done_d fail_d wake_d] wake_ctrl
Aout [trim4_d trim3_d trim2_d trim1_d trim0_d half_d short_d calsel_d done_d fail_d wake_d]
+ [trim4_o trim3_o trim2_o trim1_o trim0_o half_o short_o calsel_o done_o fail_o wake_o] logic_out

* controller drivers into the logic pins
Rtrim4 trim4_o TRIM4 1k
Rtrim3 trim3_o TRIM3 1k
Rtrim2 trim2_o TRIM2 1k
Rtrim1 trim1_o TRIM1 1k
Rtrim0 trim0_o TRIM0 1k
Rhalf half_o HALF 1k
Rshort short_o SHORT 1k
Rcalsel calsel_o CALSEL 1k
Rdone done_o CAL_DONE 1k
Cdone CAL_DONE 0 10f
Rfail fail_o CAL_FAIL 1k
Cfail CAL_FAIL 0 10f

* delayed copy of CAL_DONE that ends the transient a few nanoseconds after it, once code and CAL_FAIL are final
Rdone_late CAL_DONE done_late 1k
Cdone_late done_late 0 5p

.control
set num_threads=1
set xtrtol=$&truncation_value
save v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(cal_done) v(cal_fail) v(xdut.c2p) v(xdut.c2n) v(done_late)
* Stop just after CAL_DONE; run_end holds the longest search and a calibration that never ends. quit keeps batch
* mode from resuming the stopped transient.
let level = $&supply/2
stop when v(done_late) > $&level
tran $&max_step $&run_end 0 $&max_step
let last = length(v(trim0)) - 1
let trim_code = 16*(v(trim4)[last] gt level) + 8*(v(trim3)[last] gt level)
+ + 4*(v(trim2)[last] gt level) + 2*(v(trim1)[last] gt level) + (v(trim0)[last] gt level)
let cal_done = v(cal_done)[last] gt level
let cal_fail = v(cal_fail)[last] gt level

* output at reset, all logic lines low, to tie the later runs to this sample
let reset_output = v(xdut.c2p)[0] - v(xdut.c2n)[0]
print trim_code cal_done cal_fail reset_output
quit
.endc
.end
