Receiver block runs for the threshold model, at the code of the receiver's own calibration
.param ith=6.8u
.param code=16
.csparam code_value={code}
.csparam line_cm={0.1 + cmsel*(vdd - 0.2)}

* supply with its source impedance, the ripple source for the AC run
Vsup vsup 0 dc {vdd} ac 0
Rsup vsup VDD 1

* line through 50 ohm per side, differential source for the sweeps
* The ramp is zero at the operating point and sweeps the line only in the transient.
Vcm cm 0 {0.1 + cmsel*(vdd - 0.2)}
Vramp cmr cm PWL(0 0 7.5u 0.075 22.5u -0.075 30u 0)
Vdp pcm cmr dc 0 ac 0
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

* The sparse solver here, because ngspice refuses .noise with KLU
.options sparse

.control
set num_threads=1
* Write every number with 17 significant digits, as every bench does (ngspice's default
* of 11 prints two points closer than 1e-10 of their value as one)
set numdgt=16
op
let supply = v(vsup)
set vddv = "$&supply"
let reset_output = v(xdut.c2p) - v(xdut.c2n)
print reset_output

* take the untrimmed output with code 10000 and the half step, which cancel
alter vh4 dc = $vddv
alter vhhalf dc = $vddv
op
let out = v(xdut.o2p) - v(xdut.o2n)
set outs = "$&out"
alter @vdp[acmag] = 0.5
ac lin 1 1k 1k
let gain = real((v(xdut.o2p) - v(xdut.o2n)) / (v(inp) - v(inn)))
set gains = "$&gain"
alter @vdp[acmag] = 0
echo "offset_point untrimmed $&line_cm $outs $gains"
alter vhhalf dc = 0

* apply trial codes on both sides of the calibrated one, then the calibrated code
foreach offset 1 -1 0
  let trial = code_value + $offset
  let trial = (trial lt 0)*0 + (trial gt 31)*31 + (trial ge 0)*(trial le 31)*trial
  set trials = "$&trial"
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
  let out = v(xdut.o2p) - v(xdut.o2n)
  echo "code_point $trials $&out"
end

* idle levels at the calibrated code
let o2_offset = v(xdut.o2p) - v(xdut.o2n)
let o2_cm = (v(xdut.o2p) + v(xdut.o2n))/2
let env_idle = v(xdut.env)
let envref_idle = v(xdut.envref)
let replica_vd = v(xdut.xenv.refp) - v(xdut.xenv.refn)
let balance_offset = v(xdut.xenv.rmid) - v(xdut.xenv.cmid)
print o2_offset o2_cm env_idle envref_idle replica_vd balance_offset

* gains from the pins at 1 kHz and 25 MHz
* Every ac solves its operating point again, so each sweep takes all of its frequencies at once. ngspice gives
* one point for ac lin 2, so 1 kHz and 25 MHz are the ends of three.
alter @vdp[acmag] = 0.5
ac lin 3 1k 25e6
let line = v(inp) - v(inn)
let o1 = v(xdut.o1p) - v(xdut.o1n)
let o2 = v(xdut.o2p) - v(xdut.o2n)
let gain_dc = real(o2[0]/line[0])
print gain_dc
let a1 = mag(o1[2]/line[2])
let a2 = mag(o2[2]/o1[2])
let gain_25_re = real(o2[2]/line[2])
let gain_25_im = imag(o2[2]/line[2])
print a1 a2 gain_25_re gain_25_im

* path response at the burst's odd harmonics, 25 to 375 MHz
ac lin 8 25e6 375e6
let response = (v(xdut.o2p) - v(xdut.o2n))/(v(inp) - v(inn))
let point = 0
while point < length(response)
  let hz = real(frequency[point])
  let response_re = real(response[point])
  let response_im = imag(response[point])
  echo "path_point $&hz $&response_re $&response_im"
  let point = point + 1
end

* line to supply coupling at 10 MHz
ac lin 1 10e6 10e6
let diff_10 = mag((v(xdut.o1p) - v(xdut.o1n))/(v(inp) - v(inn)))
set diffs = "$&diff_10"
alter @vdp[acmag] = 0
alter @vsup[acmag] = 1
ac lin 1 10e6 10e6
let supply_o1 = mag(v(xdut.o1p) - v(xdut.o1n))/mag(v(vdd))
let supply_o2 = mag(v(xdut.o2p) - v(xdut.o2n))/mag(v(vdd))
let supply_env = mag(v(xdut.env) - v(xdut.envref))/mag(v(vdd))
let psrr_db = 20*log10($diffs/supply_o1)
print supply_o1 supply_o2 supply_env psrr_db
alter @vsup[acmag] = 0

* input-referred noise to O2, and the noise at the comparator input
noise v(xdut.o2p, xdut.o2n) vdp dec 10 1k 10g
let noise_o2_in_total = inoise_total
let noise_o2_out_total = onoise_total
print noise_o2_in_total noise_o2_out_total
noise v(xdut.env, xdut.envref) vdp dec 10 1k 10g
let noise_env_out_total = onoise_total
print noise_env_out_total

* noise at the comparator's preamplifier output, device by device
* The clock is parked low, so the StrongARM is in reset and only the preamplifier ahead of it makes noise
* here. The bench refers the comparator's own devices to ENV - ENVREF through the share of the others.
* The totals go to a file, because ngspice's notes on stderr break into long printed runs.
noise v(xdut.xcomp.pa, xdut.xcomp.pb) vdp dec 10 1k 10g 1
print all > comparator_noise.txt

* A1 and A2 against line common mode, and the residual output there
foreach share 0 0.25 0.5 0.75 1
  let level = 0.1 + $share*($vddv - 0.2)
  set cms = "$&level"
  alter vcm dc = $cms
  op
  let out = v(xdut.o2p) - v(xdut.o2n)
  set outs = "$&out"
  alter @vdp[acmag] = 0.5
  ac lin 3 1k 25e6
  let line = v(inp) - v(inn)
  let o1 = v(xdut.o1p) - v(xdut.o1n)
  let o2 = v(xdut.o2p) - v(xdut.o2n)
  let gain = real(o2[0]/line[0])
  set gains = "$&gain"
  let a1 = mag(o1[2]/line[2])
  let a2 = mag(o2[2]/o1[2])
  alter @vdp[acmag] = 0
  echo "cm_point $cms $&a1 $&a2 $outs $gains"
end
alter vcm dc = $&line_cm

* envelope filter, small signal about a static differential input
alter vdp dc = 0.01
op
alter @vdp[acmag] = 0.5
foreach frequency 1e3 1e6 2e6 4e6 8e6
  ac lin 1 $frequency $frequency
  let ratio = v(xdut.env)/(v(xdut.o2p) - v(xdut.o2n))
  let ratio_re = real(ratio)
  let ratio_im = imag(ratio)
  echo "filter_point $frequency $&ratio_re $&ratio_im"
end
alter @vdp[acmag] = 0
alter vdp dc = 0

* static transfer from the line to O2, ENV and ENVREF
* A slow ramp up and down in a transient, because an operating point takes 0.4 s here; the model
* averages the two directions to cancel the filter's lag.
save v(inp) v(inn) v(xdut.o2p) v(xdut.o2n) v(xdut.env) v(xdut.envref)
tran 10n 30u 0 10n
let line = v(inp) - v(inn)
let o2 = v(xdut.o2p) - v(xdut.o2n)
let env = v(xdut.env)
let envref = v(xdut.envref)
set wr_singlescale
wrdata model_sweep.txt line o2 env envref
let sweep_points = length(line)
print sweep_points
.endc
.end
