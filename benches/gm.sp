Preamplifier gm against input common mode at 25 MHz
* Points 0 to 15 span 0.15 V to VDD - 0.15 V and point 16 is the cmsel 0.65 common mode.
* Points 17 to 32 step 25 mV from 0.35 V to 0.725 V, through the hand-over band of every corner.
* Point 33 is VDD/2, the mid-rail reference of the deviation.
* The line source is stepped with alter, because alterparam and reset reload the models at every point.
.param vcm={vdd/2}

* supplies and bias
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Ibias vdd ibias 10u
Xbias vdd 0 ibias nbc nbp pbc pbp bias

* line through 50 ohm per side
Vcm line 0 {vcm}
Vinp linep trapp dc 0 ac 0.5
Vinn linen trapn dc 0 ac -0.5

* 100 mVppd 25 MHz trapezoid for the swing transient, zero at the operating point
Vstepp stepp line PULSE(0 -25m 20n 2n 2n 1 2)
Vtrapp trapp stepp PULSE(0 50m 20n 2n 2n 18n 40n)
Vstepn stepn line PULSE(0 25m 20n 2n 2n 1 2)
Vtrapn trapn stepn PULSE(0 -50m 20n 2n 2n 18n 40n)
Rsp linep inp 50
Rsn linen inn 50

* logic levels: SHORT = 0, code 16, HALF = 0
Vlow low 0 0
Vhigh high 0 {vdd}
Xdut vdda 0 inp inn low o1p o1n low low low low high low nbc nbp pbc pbp preamp
Xload vdd 0 o1p o1n o2p o2n nbc nbp pbc pbp gainstage

.control
set num_threads=1
* Write every number with 17 significant digits, as every bench does (ngspice's default
* of 11 prints two points closer than 1e-10 of their value as one)
set numdgt=16
set appendwrite
set wr_singlescale
op
let vddv = v(vdd)
set vddstr = "$&vddv"
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33
  let point = $k
  let vddv = $vddstr
  if point lt 16
    let cmset = 0.15 + point*(vddv - 0.3)/15
  else
    if point eq 16
      let cmset = 0.1 + 0.65*(vddv - 0.2)
    else
      if point eq 33
        let cmset = vddv/2
      else
        let cmset = 0.35 + (point - 17)*0.025
      end
    end
  end
  alter vcm = $&cmset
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
let cmset = $vddstr/2
alter vcm = $&cmset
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

* O1 swing and cascode headroom on a 100 mVppd burst, lowest common mode and mid-rail
foreach side 0 1
  let cmset = 0.15 + $side*($vddstr/2 - 0.15)
  set cmstr = "$&cmset"
  alter vcm = $&cmset
  tran 0.1n 180n 0 0.1n
  let vsd_cpp = v(xdut.up) - v(o1p)
  let vsd_cpn = v(xdut.un) - v(o1n)
  let vds_cnp = v(o1p) - v(xdut.fp)
  let vds_cnn = v(o1n) - v(xdut.fn)
  meas tran o1_max max v(o1p) from=60n to=180n
  meas tran o1_min min v(o1p) from=60n to=180n
  meas tran vcp_v avg v(xdut.vcp) from=60n to=180n
  meas tran cpp_min min vsd_cpp from=60n to=180n
  meas tran cpn_min min vsd_cpn from=60n to=180n
  meas tran cnp_min min vds_cnp from=60n to=180n
  meas tran cnn_min min vds_cnn from=60n to=180n
  let o1_swing_mv = (o1_max - o1_min)*1000
  let cp_vsd_min = (cpp_min lt cpn_min)*cpp_min + (cpp_min ge cpn_min)*cpn_min
  let cn_vds_min = (cnp_min lt cnn_min)*cnp_min + (cnp_min ge cnn_min)*cnn_min
  echo "swing at $cmstr V: o1_swing_mv $&o1_swing_mv o1_max $&o1_max vcp $&vcp_v cp_vsd_min $&cp_vsd_min cn_vds_min $&cn_vds_min"
end
.endc
.end
