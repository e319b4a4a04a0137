Threshold reference balance loop, step of the threshold current while listening
.param ith=6.8u
.param code=16
.param tstep=500n
.csparam run_end=3u

* supply with its source impedance
Vsup vsup 0 {vdd}
Rsup vsup VDD 1

* idle line through 50 ohm per side
Vcm cm 0 {0.1 + cmsel*(vdd - 0.2)}
Rinp cm INP 50
Rinn cm INN 50

* bias pushed into the pin, threshold current stepped by a tenth with a 5 ns edge
Iibias 0 IBIAS 10u
Iith 0 ITH PULSE({ith} {1.1*ith} {tstep} 5n 5n 1 2)
Vmark mark 0 PULSE(0 1 {tstep} 5n 5n 1 2)

* clock parked low
Vclk clk_src 0 0
Rclk clk_src CLK 50

* receiver top level, included so the drawn blocks keep their layouts
.include $ROOT/cells/wakerx.spice
Xdut VDD 0 INP INN IBIAS ITH CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF SHORT CALSEL D wakerx
Cd D 0 2f

* logic lines of a listening receiver at mid-scale code
Vhigh high 0 {vdd}
Rh4 high TRIM4 1k
Rh3 0 TRIM3 1k
Rh2 0 TRIM2 1k
Rh1 0 TRIM1 1k
Rh0 0 TRIM0 1k
Rhhalf 0 HALF 1k
Rhshort 0 SHORT 1k
Rhcalsel 0 CALSEL 1k

.control
set num_threads=1
* Write every number with 17 significant digits: the step after a breakpoint can be
* under 1e-15 s, which ngspice's default of 11 digits prints as a repeated time
set numdgt=16
save v(xdut.xenv.pg) v(xdut.xenv.rmid) v(xdut.xenv.cmid) v(mark)
tran 1n $&run_end 0 1n
let balance_mv = 1e3*(v(xdut.xenv.rmid)[length(v(mark)) - 1] - v(xdut.xenv.cmid)[length(v(mark)) - 1])
print balance_mv
wrdata balance_step.txt v(xdut.xenv.pg) v(mark)
.endc
.end
