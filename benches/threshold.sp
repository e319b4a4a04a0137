Receiver listening at a fixed trim code, steady 25 MHz bursts on the line
* Bench settings (the measurement script adds the code, the time step and the runs, and later lines win)
.param code=16
.param shape=0
.param vppd=0.065
.param ith=6.8u
.param tburst=20n
.param stop=630n
.param step=200p
.param trapezoid={vppd/4*(1-shape)}
.param sine={vppd/4*shape}
.csparam max_step={step}
.csparam run_end={stop}
.csparam supply={vdd}

* supply with its source impedance
Vsup vsup 0 {vdd}
Rsup vsup VDD 1

* line common mode
Vcm cm 0 {0.1 + cmsel*(vdd - 0.2)}

* positive side: trapezoid from a step and a pulse, then the sine
* The burst starts on a clock edge, as in the wake bench, and runs to the end.
Vstep_p tp1 cm PULSE(0 {-trapezoid} {tburst} 2n 2n 1 2)
Vtrap_p tp2 tp1 PULSE(0 {2*trapezoid} {tburst} 2n 2n 18n 40n)
Vsine_p linep tp2 SIN(0 {sine} 25meg {tburst})
Rline_p linep INP 50

* negative side
Vstep_n tn1 cm PULSE(0 {trapezoid} {tburst} 2n 2n 1 2)
Vtrap_n tn2 tn1 PULSE(0 {-2*trapezoid} {tburst} 2n 2n 18n 40n)
Vsine_n linen tn2 SIN(0 {-sine} 25meg {tburst})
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
* held 0 sets every line low, as at reset, for the operating point that names the mismatch sample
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
* Write every number with 17 significant digits: the step after a breakpoint can be
* under 1e-15 s, which ngspice's default of 11 digits prints as a repeated time
set numdgt=16
set wr_singlescale

* list the runs, shape then amplitude in Vppd
compose shapes values 0 0 0 1 1 1
compose amplitudes values 0.05 0.065 0.08 0.06 0.08 0.1

print supply

* the comparator's input at the reset state, which the calibration's run prints for the same sample
alterparam held = 0
reset
op
let reset_output = v(xdut.c2p) - v(xdut.c2n)
print reset_output
alterparam held = 1
* back to the constants' plot, where the lists and the loop's counter live
setplot const

* run each burst and write its traces
save v(clk) v(xdut.env) v(xdut.envref) v(d) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
let run = 0
while run < length(amplitudes)
  let form = shapes[run]
  let amplitude = amplitudes[run]
  alterparam shape = $&form
  alterparam vppd = $&amplitude
  reset
  tran $&max_step $&run_end 0 $&max_step
  wrdata threshold_{$&run}.txt v(clk) v(xdut.env) v(xdut.envref) v(d)
  let level = $&supply/2
  let applied = 16*(v(trim4)[0] gt level) + 8*(v(trim3)[0] gt level) + 4*(v(trim2)[0] gt level)
  + + 2*(v(trim1)[0] gt level) + (v(trim0)[0] gt level)
  echo threshold_run $&run $&form $&amplitude $&applied
  let run = run + 1
end
.endc
.end
