Receiver offset before and after the start-up trim search
.param ith=6.8u

* supply and references
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Ibias vdd ibias 10u
Ith vdd ith {ith}

* line through 50 ohm per side
Vcm cm 0 {0.1 + cmsel*(vdd - 0.2)}
Vdp pcm cm 0
Edn ncm cm pcm cm -1
Rinp pcm inp 50
Rinn ncm inn 50

* clock parked low, comparator load
Vclk clkd 0 0
Rclk clkd clk 50
Cd d 0 10f

* controller lines through a logic driver's resistance
Vt0 t0d 0 0
Vt1 t1d 0 0
Vt2 t2d 0 0
Vt3 t3d 0 0
Vt4 t4d 0 {vdd}
Vhalf halfd 0 {vdd}
Vshort shortd 0 {vdd}
Vcalsel calseld 0 {vdd}
Rt0 t0d trim0 1k
Rt1 t1d trim1 1k
Rt2 t2d trim2 1k
Rt3 t3d trim3 1k
Rt4 t4d trim4 1k
Rhalf halfd half 1k
Rshort shortd short 1k
Rcalsel calseld calsel 1k

Xdut vdd 0 inp inn ibias ith clk trim0 trim1 trim2 trim3 trim4 half short calsel d wakerx

.control
set num_threads=1
op
let supply = v(vsup)
set vddv = "$&supply"
let linecm = v(cm)
set calcm = "$&linecm"

* untrimmed: code 10000 with the half step on gives zero DAC current
alter vshort dc = 0
dc vdp -25m 25m 1m
wrdata offset_raw.txt v(xdut.c2p)-v(xdut.c2n) v(inp)-v(inn)
alter vshort dc = $vddv

* search in the controller's order, inputs shorted at the line's common mode
set code = 0
set pos = 4
repeat 5
  let trial = $code + 2^$pos
  set trialv = "$&trial"
  let bit0 = floor(trial/1) - 2*floor(trial/2)
  let bit1 = floor(trial/2) - 2*floor(trial/4)
  let bit2 = floor(trial/4) - 2*floor(trial/8)
  let bit3 = floor(trial/8) - 2*floor(trial/16)
  let bit4 = floor(trial/16) - 2*floor(trial/32)
  let level0 = bit0*$vddv
  let level1 = bit1*$vddv
  let level2 = bit2*$vddv
  let level3 = bit3*$vddv
  let level4 = bit4*$vddv
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3
  alter vt4 dc = $&level4
  op
  let decision = v(xdut.c2p) - v(xdut.c2n)
  if decision < 0
    set code = "$trialv"
  end
  let nextpos = $pos - 1
  set pos = "$&nextpos"
end
echo "trim_code = $code"

* apply the final code with the half step off
let bit0 = floor($code/1) - 2*floor($code/2)
let bit1 = floor($code/2) - 2*floor($code/4)
let bit2 = floor($code/4) - 2*floor($code/8)
let bit3 = floor($code/8) - 2*floor($code/16)
let bit4 = floor($code/16) - 2*floor($code/32)
let level0 = bit0*$vddv
let level1 = bit1*$vddv
let level2 = bit2*$vddv
let level3 = bit3*$vddv
let level4 = bit4*$vddv
alter vt0 dc = $&level0
alter vt1 dc = $&level1
alter vt2 dc = $&level2
alter vt3 dc = $&level3
alter vt4 dc = $&level4
alter vhalf dc = 0
alter vshort dc = 0

* residual at the three line common modes
* The sweeps span +-10 mV, well past the 4 mV limit, so a residual out of range fails the measurement.
let cm0 = 0.1
let cm1 = 0.1 + 0.5*($vddv - 0.2)
let cm2 = $vddv - 0.1
* kept as strings: vectors made by let vanish when a sweep starts a new plot
set cm0s = "$&cm0"
set cm1s = "$&cm1"
set cm2s = "$&cm2"
alter vcm dc = $cm0s
dc vdp -10m 10m 0.25m
wrdata offset_trim_0.txt v(xdut.c2p)-v(xdut.c2n) v(inp)-v(inn)
alter vcm dc = $cm1s
dc vdp -10m 10m 0.25m
wrdata offset_trim_1.txt v(xdut.c2p)-v(xdut.c2n) v(inp)-v(inn)
alter vcm dc = $cm2s
dc vdp -10m 10m 0.25m
wrdata offset_trim_2.txt v(xdut.c2p)-v(xdut.c2n) v(inp)-v(inn)
echo "calibrated at $calcm V"
.endc
.end
