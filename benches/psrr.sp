Preamplifier differential supply rejection at 10 MHz, at the trimmed code
.param ith=6.8u

* supply and references
Vsup vsup 0 dc {vdd} ac 0
Rsup vsup vdd 0.5
Ibias vdd ibias 10u
Ith vdd ith {ith}

* line through 50 ohm per side
Vcm cm 0 {0.1 + cmsel*(vdd - 0.2)}
Vdp pcm cm dc 0 ac 0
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

* receiver blocks, connected as in wakerx so the preamplifier sees its own loads
Xbias vdd 0 ibias nbc nbp pbc pbp bias
Xdut vdd 0 inp inn short o1p o1n trim0 trim1 trim2 trim3 trim4 half nbc nbp pbc pbp preamp
Xgain vdd 0 o1p o1n o2p o2n nbc nbp pbc pbp gainstage
Xenv vdd 0 o2p o2n ith env envref c2p c2n nbc nbp pbc pbp envdet
Xcomp vdd 0 env envref c2p c2n calsel clk d nbc nbp pbc pbp comparator
Cw_nbc nbc 0 20f $ wire estimate
Cw_nbp nbp 0 20f $ wire estimate
Cw_pbc pbc 0 20f $ wire estimate
Cw_pbp pbp 0 20f $ wire estimate

.control
set num_threads=1
op
let supply = v(vsup)
set vddv = "$&supply"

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
  let decision = v(c2p) - v(c2n)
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

* supply to differential output, 1 V on the supply source
alter @vsup[acmag] = 1
ac lin 1 10e6 10e6
let supply_gain = mag(v(o1p) - v(o1n)) / mag(v(vdd))
set sgstr = "$&supply_gain"
alter @vsup[acmag] = 0

* differential gain from the pins, through the input switches
alter @vdp[acmag] = 0.5
ac lin 1 10e6 10e6
let diff_gain = mag(v(o1p) - v(o1n)) / mag(v(inp) - v(inn))
let psrr_db = 20*log10(diff_gain / $sgstr)
print diff_gain psrr_db
.endc
.end
