Preamplifier gm against input common mode at 25 MHz
* Points 0 to 15 span 0.15 V to VDD - 0.15 V; point 16 is the cmsel 0.65 common mode.
.param kcm=8
.param vcm={kcm < 15.5 ? 0.15 + kcm*(vdd - 0.3)/15 : 0.1 + 0.65*(vdd - 0.2)}

* supplies and bias
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Ibias vdd ibias 10u
Xbias vdd 0 ibias nbc nbp pbc pbp bias

* line through 50 ohm per side
Vcm line 0 {vcm}
Vinp linep line dc 0 ac 0.5
Vinn linen line dc 0 ac -0.5
Rsp linep inp 50
Rsn linen inn 50

* logic levels: SHORT = 0, code 16, HALF = 0
Vlow low 0 0
Vhigh high 0 {vdd}
Xdut vdda 0 inp inn low o1p o1n low low low low high low nbc nbp pbc pbp preamp
Xload vdd 0 o1p o1n o2p o2n nbc nbp pbc pbp gainstage

.control
set num_threads=1
set appendwrite
set wr_singlescale
let mid = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  alterparam kcm = $k
  reset
  op
  let cmdc = v(line)
  let ocmdc = (v(o1p) + v(o1n))/2
  let ipre = -i(vdda)*1e6
  set cmstr = "$&cmdc"
  set ocmstr = "$&ocmdc"
  set ipstr = "$&ipre"
  ac lin 1 25e6 25e6
  let cm = $cmstr
  let a1 = mag(v(o1p) - v(o1n))
  let o1cm = $ocmstr
  let ipre_ua = $ipstr
  wrdata gm_table.txt cm a1 o1cm ipre_ua
  echo "point $k cm $&cm a1 $&a1 o1cm $&o1cm ipre_ua $&ipre_ua"
end

* mid-rail figures
alterparam kcm = 7.5
reset
op
let o1_cm = (v(o1p) + v(o1n))/2
let ipre_ua = -i(vdda)*1e6
print o1_cm ipre_ua
ac dec 20 1e6 1e9
let a1 = mag(v(o1p) - v(o1n))
meas ac a1_mid find a1 at=25e6
meas ac a1_low find a1 at=1e6
let a1_3db = a1_low/sqrt(2)
meas ac bw_hz when a1=a1_3db
let bw_mhz = bw_hz/1e6
print bw_mhz
.endc
.end
