Preamplifier CMFB and FDP loop gains, common-mode step through the hand-over
* Each loop is driven twice from outside the cell: a current across its break resistor (a series
* voltage injection) and a current into the gate side. measure/phase_margin.py solves the loop gain.
* The loops are measured at the row's common mode (point 0) and at 0.40 V to 0.70 V in 50 mV steps
* (points 40 to 70), which covers the hand-over band at every corner.

* supplies and bias
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Ibias vdd ibias 10u
Xbias vdd 0 ibias nbc nbp pbc pbp bias

* line through 50 ohm per side, common-mode step for the transient
Vcm line 0 dc {0.1 + cmsel*(vdd - 0.2)} pwl(0 0.25 100n 0.25 105n 0.85 600n 0.85 605n 0.25)
Rsp line inp 50
Rsn line inn 50

* logic levels: SHORT = 0, code 16, HALF = 0
Vlow low 0 0
Vhigh high 0 {vdd}
Xdut vdda 0 inp inn low o1p o1n low low low low high low nbc nbp pbc pbp preamp
Xload vdd 0 o1p o1n o2p o2n nbc nbp pbc pbp gainstage

* loop injections
Ivcp o1p xdut.cmt dc 0 ac 0
Ivcn o1n xdut.cmt dc 0 ac 0
Iicm 0 xdut.cmt dc 0 ac 0
Ivn xdut.tnd xdut.tn dc 0 ac 0
Iin 0 xdut.tn dc 0 ac 0
Ivp xdut.tpd xdut.tp dc 0 ac 0
Iip 0 xdut.tp dc 0 ac 0

.control
set num_threads=1
* Write every number with 17 significant digits, as every bench does (ngspice's default
* of 11 prints two points closer than 1e-10 of their value as one)
set numdgt=16
set wr_singlescale
op
print v(line) v(xdut.tnd) v(xdut.tpd)
let cmrow = v(line)
set cmrowstr = "$&cmrow"

foreach point 0 40 45 50 55 60 65 70
  let cmset = $point/100
  if cmset eq 0
    let cmset = $cmrowstr
  end
  set cmstr = "$&cmset"
  alter @vcm[dc] = $&cmset
  echo "loop point $point at $cmstr V"

* CMFB, centre tap of R1
  alter @ivcp[acmag] = 0.5e-6
  alter @ivcn[acmag] = 0.5e-6
  ac dec 20 1 1e10
  let vd = (v(o1p) + v(o1n))/2
  let vt = v(xdut.cmt)
  wrdata loop_cmfb_v_$point vd vt
  alter @ivcp[acmag] = 0
  alter @ivcn[acmag] = 0
  alter @iicm[acmag] = 1e-6
  ac dec 20 1 1e10
  let vd = (v(o1p) + v(o1n))/2
  let vt = v(xdut.cmt)
  wrdata loop_cmfb_i_$point vd vt
  alter @iicm[acmag] = 0

* NMOS FDP, gate line of the tails
  alter @ivn[acmag] = 1e-6
  ac dec 20 1 1e10
  let vd = v(xdut.tnd)
  let vt = v(xdut.tn)
  wrdata loop_fdpn_v_$point vd vt
  alter @ivn[acmag] = 0
  alter @iin[acmag] = 1e-6
  ac dec 20 1 1e10
  let vd = v(xdut.tnd)
  let vt = v(xdut.tn)
  wrdata loop_fdpn_i_$point vd vt
  alter @iin[acmag] = 0

* PMOS FDP, gate line of the tails
  alter @ivp[acmag] = 1e-6
  ac dec 20 1 1e10
  let vd = v(xdut.tpd)
  let vt = v(xdut.tp)
  wrdata loop_fdpp_v_$point vd vt
  alter @ivp[acmag] = 0
  alter @iip[acmag] = 1e-6
  ac dec 20 1 1e10
  let vd = v(xdut.tpd)
  let vt = v(xdut.tp)
  wrdata loop_fdpp_i_$point vd vt
  alter @iip[acmag] = 0
end

* common-mode step 0.25 V to 0.85 V and back, through the hand-over band
tran 0.2n 800n 0 0.2n
let vod = (v(o1p) - v(o1n))*1000
let ocm = (v(o1p) + v(o1n))/2*1000
meas tran vod_final avg vod from=580n to=600n
meas tran vod_base avg vod from=80n to=100n
let dev = abs(vod - vod_final)
meas tran cmstep_peak_mv max dev from=100n to=600n
* O1 is settled once its differential output is within 2 mV and its common mode within 50 mV of their final
* values. The last time outside either band is the settling time, zero where O1 never leaves them, so a
* common-mode collapse counts however small the differential error. The CMFB holds O1's common mode at its
* point at any line common mode, so it must also lie within 150 mV of its value before the step; an O1 still
* collapsed when the step ends reads as 500 ns, not as settled at its collapsed level.
meas tran ocm_final avg ocm from=580n to=600n
meas tran ocm_base avg ocm from=80n to=100n
let cmdev = abs(ocm - ocm_final)
let cmoff = abs(ocm - ocm_base)
let outside = (time - 100n)*((dev gt 2) + (cmdev gt 50) + (cmoff gt 150) gt 0)
meas tran t_last max outside from=100n to=600n
let cmstep_settle_ns = t_last*1e9
print cmstep_settle_ns
meas tran ocm_min min ocm from=100n to=800n
meas tran ocm_max max ocm from=100n to=800n
.endc
.end
