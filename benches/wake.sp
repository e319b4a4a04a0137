Wake receiver and controller, 25 MHz burst on the line

* Bench settings (the sign-off tool adds vdd, vppd, cmsel and a row's ripple later, and later lines win)
.param ripple=0
.param shape=0
* Burst and ripple start after the clock edge, and the idle line's common-mode step
.param shift=0
.param cmstep=0
* Threshold current into ITH, to be matched to the envelope detector's R_T
.param ith=6.8u
* Largest time step, and the truncation tolerance that ngspice would otherwise cut to 1 for the controller's
* XSPICE devices; both were held against halved steps (doc/benches.rst)
.param tmax=400p
.param truncation=7
.param tburst={650n + shift}
.param trapezoid={vppd/4*(1-shape)}
.param sine={vppd/4*shape}
.csparam run_end={tburst + (vppd >= 0.07 ? 450n : 2u)}
.csparam max_step={tmax}
.csparam truncation_value={truncation}

* Supply with its source impedance and a 10 MHz square ripple
Vsup vsup 0 {vdd}
Vripple vrip vsup PULSE({-ripple/2} {ripple/2} {shift} 1n 1n 49n 100n)
Rsup vrip VDD 1

* Line common mode, with a step towards mid-rail at the burst start and back 1 us later
* The step has 20 ns edges, as a transmitter entering or leaving electrical idle.
.param cmidle={0.1 + cmsel*(vdd - 0.2)}
.param cmsign={cmsel > 0.5 ? -1 : 1}
Vcm cm 0 PWL(0 {cmidle} {tburst} {cmidle} {tburst + 20n} {cmidle + cmsign*cmstep}
+ {tburst + 1u} {cmidle + cmsign*cmstep} {tburst + 1.02u} {cmidle})

* Positive side: trapezoid from a step and a pulse, then the sine
Vstep_p tp1 cm PULSE(0 {-trapezoid} {tburst} 2n 2n 1 2)
Vtrap_p tp2 tp1 PULSE(0 {2*trapezoid} {tburst} 2n 2n 18n 40n)
Vsine_p linep tp2 SIN(0 {sine} 25meg {tburst})
Rline_p linep INP 50

* Negative side
Vstep_n tn1 cm PULSE(0 {trapezoid} {tburst} 2n 2n 1 2)
Vtrap_n tn2 tn1 PULSE(0 {-2*trapezoid} {tburst} 2n 2n 18n 40n)
Vsine_n linen tn2 SIN(0 {-sine} 25meg {tburst})
Rline_n linen INN 50

* Mark the burst start for the measurement script
Vmark burst 0 PULSE(0 1 {tburst} 100p 100p 1 2)

* Bias and threshold currents pushed into the pins
Iibias 0 ibias_feed 10u
Vibias ibias_feed IBIAS 0
Iith 0 ith_feed {ith}
Vith ith_feed ITH 0

* Clock and reset
* RSTN rises just after a clock edge, the slowest phase for the synchronizer.
Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p 4.9n 10n)
Rclk clk_src CLK 50
Vrstn rstn_src 0 PULSE(0 {vdd} 50n 1n 1n 1 2)
Rrstn rstn_src RSTN 50

* Receiver
* receiver top level, included so the drawn blocks keep their layouts
.include $ROOT/cells/wakerx.spice
Xdut VDD 0 INP INN IBIAS ITH CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF SHORT CALSEL D wakerx
Cd D 0 2f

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

.control
set num_threads=1
* Write every number with 17 significant digits: the step after a breakpoint can be
* under 1e-15 s, which ngspice's default of 11 digits prints as a repeated time
set numdgt=16
set xtrtol=$&truncation_value
save v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vsup) v(burst) v(rstn) v(calsel) v(cal_done) v(cal_fail) v(wake)
+ i(vsup) i(vibias) i(vith)
+ v(xdut.o2p) v(xdut.o2n) v(xdut.env) v(xdut.envref) v(xdut.c2p) v(xdut.c2n)
tran $&max_step $&run_end 0 $&max_step

* trim code at the end of the run
let last = length(v(trim0)) - 1
let level = v(vsup)[0]/2
let trim_code = 16*(v(trim4)[last] gt level) + 8*(v(trim3)[last] gt level)
+ + 4*(v(trim2)[last] gt level) + 2*(v(trim1)[last] gt level) + (v(trim0)[last] gt level)
print trim_code
set wr_vecnames
set wr_singlescale
wrdata wake_traces.txt v(vsup) v(burst) v(rstn) v(calsel) v(cal_done) v(cal_fail) v(wake)
+ i(vsup) i(vibias) i(vith)
+ v(xdut.o2p) v(xdut.o2n) v(xdut.env) v(xdut.envref) v(xdut.c2p) v(xdut.c2n)
.endc
.end
