Comparator trip point while the receiver listens, slow differential line ramp
* Bench settings (the measurement script adds the code, the line levels, the times and the step)
.param code=16
.param ith=6.8u
.param low=0.02
.param high=0.03
.param hold=300n
.param ramp=300n
.param step=200p
.csparam max_step={step}
.csparam run_end={hold + 2*ramp}
.csparam supply={vdd}

* supply with its source impedance
Vsup vsup 0 {vdd}
Rsup vsup VDD 1

* line common mode
Vcm cm 0 {0.1 + cmsel*(vdd - 0.2)}

* line differential: held at low, up to high and back to low, half on each side
* The operating point at the start is taken with the clock low, so it is the detector's unclocked level.
Vramp_p linep cm PWL(0 {held*low/2} {hold} {held*low/2} {hold + ramp} {held*high/2} {hold + 2*ramp} {held*low/2})
Vramp_n linen cm PWL(0 {-held*low/2} {hold} {-held*low/2} {hold + ramp} {-held*high/2} {hold + 2*ramp} {-held*low/2})
Rline_p linep INP 50
Rline_n linen INN 50

* bias and threshold currents pushed into the pins
Iibias 0 IBIAS 10u
Iith 0 ITH {ith}

* clock
Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p 4.9n 10n)
Rclk clk_src CLK 50

* logic lines held at the code while listening, through the controller's 1k drivers
.param bit4={floor(code/16) - 2*floor(code/32)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit0={code - 2*floor(code/2)}
* held 0 sets every line low and the line differential to zero, as at reset, for the operating point that
* names the mismatch sample
.param held=1
Vtrim4 trim4_o 0 {vdd*bit4*held}
Vtrim3 trim3_o 0 {vdd*bit3*held}
Vtrim2 trim2_o 0 {vdd*bit2*held}
Vtrim1 trim1_o 0 {vdd*bit1*held}
Vtrim0 trim0_o 0 {vdd*bit0*held}
Vlow low_o 0 0
Rtrim4 trim4_o TRIM4 1k
Rtrim3 trim3_o TRIM3 1k
Rtrim2 trim2_o TRIM2 1k
Rtrim1 trim1_o TRIM1 1k
Rtrim0 trim0_o TRIM0 1k
Rhalf low_o HALF 1k
Rshort low_o SHORT 1k
Rcalsel low_o CALSEL 1k

* receiver, D into the controller's input
Xdut VDD 0 INP INN IBIAS ITH CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF SHORT CALSEL D wakerx
Cd D 0 2f

.control
set num_threads=1
* Write every number with 17 significant digits, as every bench does
set numdgt=16
set wr_singlescale

print supply

* the comparator's input at the reset state, which the calibration's run prints for the same sample
alterparam held = 0
reset
op
let reset_output = v(xdut.c2p) - v(xdut.c2n)
print reset_output
alterparam held = 1
reset

* listen through the ramp and write the traces
save v(clk) v(d) v(xdut.env) v(xdut.envref) v(inp) v(inn) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran $&max_step $&run_end 0 $&max_step
wrdata listen_offset.txt v(clk) v(d) v(xdut.env) v(xdut.envref) v(inp) v(inn)
let level = $&supply/2
let applied = 16*(v(trim4)[0] gt level) + 8*(v(trim3)[0] gt level) + 4*(v(trim2)[0] gt level)
+ + 2*(v(trim1)[0] gt level) + (v(trim0)[0] gt level)
print applied
.endc
.end
