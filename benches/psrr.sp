Preamplifier differential supply rejection at 10 MHz, at the code of the receiver's own calibration
.param ith=6.8u
.param code=16
.csparam code_value={code}
* curves 1 writes the gains over frequency for the datasheet's plot
.param curves=0
.csparam curves_run={curves}

* supply with its source impedance, the ripple source for the AC run
Vsup vsup 0 dc {vdd} ac 0
Rsup vsup VDD 1

* line through 50 ohm per side, differential source for the gain
Vcm cm 0 {0.1 + cmsel*(vdd - 0.2)}
Vdp pcm cm dc 0 ac 0
Edn ncm cm pcm cm -1
Rinp pcm INP 50
Rinn ncm INN 50

* bias and threshold currents pushed into the pins
Iibias 0 IBIAS 10u
Iith 0 ITH {ith}

* clock parked low
Vclk clk_src 0 0
Rclk clk_src CLK 50

* receiver
Xdut VDD 0 INP INN IBIAS ITH CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF SHORT CALSEL D wakerx
Cd D 0 2f

* logic lines through a driver's resistance, all low as at reset
Vh4 h4 0 0
Vh3 h3 0 0
Vh2 h2 0 0
Vh1 h1 0 0
Vh0 h0 0 0
Vhhalf hhalf 0 0
Vhshort hshort 0 0
Vhcalsel hcalsel 0 0
Rh4 h4 TRIM4 1k
Rh3 h3 TRIM3 1k
Rh2 h2 TRIM2 1k
Rh1 h1 TRIM1 1k
Rh0 h0 TRIM0 1k
Rhhalf hhalf HALF 1k
Rhshort hshort SHORT 1k
Rhcalsel hcalsel CALSEL 1k

.control
set num_threads=1
op
let supply = v(vsup)
set vddv = "$&supply"
let reset_output = v(xdut.c2p) - v(xdut.c2n)
print reset_output

* apply the calibrated code, listening
let level0 = (floor(code_value/1) - 2*floor(code_value/2))*$vddv
let level1 = (floor(code_value/2) - 2*floor(code_value/4))*$vddv
let level2 = (floor(code_value/4) - 2*floor(code_value/8))*$vddv
let level3 = (floor(code_value/8) - 2*floor(code_value/16))*$vddv
let level4 = (floor(code_value/16) - 2*floor(code_value/32))*$vddv
alter vh0 dc = $&level0
alter vh1 dc = $&level1
alter vh2 dc = $&level2
alter vh3 dc = $&level3
alter vh4 dc = $&level4

* supply to the preamplifier's differential output
alter @vsup[acmag] = 1
ac lin 1 10e6 10e6
let supply_gain = mag(v(xdut.o1p) - v(xdut.o1n)) / mag(v(vdd))
set supply_gains = "$&supply_gain"
alter @vsup[acmag] = 0

* differential gain from the pins
alter @vdp[acmag] = 0.5
ac lin 1 10e6 10e6
let diff_gain = mag(v(xdut.o1p) - v(xdut.o1n)) / mag(v(inp) - v(inn))
let psrr_db = 20*log10(diff_gain / $supply_gains)
print diff_gain psrr_db

* write both gains over frequency for the rejection curve, when the datasheet's plot asks for it
* with 17 significant digits, as every bench writes its vectors
set numdgt=16
if curves_run = 1
  alter @vdp[acmag] = 0
  alter @vsup[acmag] = 1
  ac dec 10 100e3 1e9
  let curve_supply = mag(v(xdut.o1p) - v(xdut.o1n)) / mag(v(vdd))
  wrdata psrr_supply.txt curve_supply
  alter @vsup[acmag] = 0
  alter @vdp[acmag] = 0.5
  ac dec 10 100e3 1e9
  let curve_diff = mag(v(xdut.o1p) - v(xdut.o1n)) / mag(v(inp) - v(inn))
  wrdata psrr_diff.txt curve_diff
end
.endc
.end
