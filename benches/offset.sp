Receiver offset at the code of its own calibration
.param ith=6.8u
.param code=16
.csparam code_value={code}
* nominal 1 leaves out the search and the untrimmed point, for the gains of the corner without mismatch
.param nominal=0
.csparam nominal_run={nominal}

* supply with its source impedance
Vsup vsup 0 {vdd}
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

* search in the controller's order with an ideal sign, inputs shorted
if nominal_run = 0
  alter vhshort dc = $vddv
  alter vhcalsel dc = $vddv
  alter vhhalf dc = $vddv
  set search = 0
  set pos = 4
  repeat 5
    let trial = $search + 2^$pos
    set trialv = "$&trial"
    let level0 = (floor(trial/1) - 2*floor(trial/2))*$vddv
    let level1 = (floor(trial/2) - 2*floor(trial/4))*$vddv
    let level2 = (floor(trial/4) - 2*floor(trial/8))*$vddv
    let level3 = (floor(trial/8) - 2*floor(trial/16))*$vddv
    let level4 = (floor(trial/16) - 2*floor(trial/32))*$vddv
    alter vh0 dc = $&level0
    alter vh1 dc = $&level1
    alter vh2 dc = $&level2
    alter vh3 dc = $&level3
    alter vh4 dc = $&level4
    op
    let decision = v(xdut.c2p) - v(xdut.c2n)
    if decision lt 0
      set search = "$trialv"
    end
    let nextpos = $pos - 1
    set pos = "$&nextpos"
  end
  echo "search_code = $search"

* untrimmed: code 10000 with the half step on gives zero DAC current
  alter vh4 dc = $vddv
  alter vh3 dc = 0
  alter vh2 dc = 0
  alter vh1 dc = 0
  alter vh0 dc = 0
  alter vhshort dc = 0
  alter vhcalsel dc = 0
  op
  let out = v(xdut.c2p) - v(xdut.c2n)
  let linecm = v(cm)
  set outs = "$&out"
  set cms = "$&linecm"
  alter @vdp[acmag] = 1
  ac lin 1 1k 1k
  let small = real((v(xdut.c2p) - v(xdut.c2n)) / (v(inp) - v(inn)))
  set smalls = "$&small"
  alter @vdp[acmag] = 0
  echo "point untrimmed $cms $outs $smalls"
end

* apply the calibrated code with the half step off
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
alter vhhalf dc = 0

* output and gain across the line's range, offsets at its ends and middle, gains at every point
foreach share 0 0.25 0.5 0.75 1
  let level = 0.1 + $share*($vddv - 0.2)
  set cms = "$&level"
  alter vcm dc = $cms
  op
  let out = v(xdut.c2p) - v(xdut.c2n)
  set outs = "$&out"
  alter @vdp[acmag] = 1
  ac lin 1 1k 1k
  let small = real((v(xdut.c2p) - v(xdut.c2n)) / (v(inp) - v(inn)))
  set smalls = "$&small"
  alter @vdp[acmag] = 0
  echo "point trimmed $share $cms $outs $smalls"
end
.endc
.end
