lobuf_block: LO buffer driving its quad load

.param flo=10e9
.param ibscale=1
.param alo=0.4472

* transient copy, LO through 50 ohm per side and dc blocks
Vsup vdd 0 {vdd}
Iref vdd ib {100u*ibscale}
Vlop srcp 0 dc 0 sin(0 {alo} {flo})
Vlon srcn 0 dc 0 sin(0 {-alo} {flo})
Rsrcp srcp blkp 50
Rsrcn srcn blkn 50
Cblkp blkp in_p 20p
Cblkn blkn in_n 20p
Cpadp in_p 0 40f
Cpadn in_n 0 40f
Xdut in_p in_n out_p out_n vdd 0 ib ledrix_lobuf

* quad load, each quad device two npn13G2 Nx=2
Vquadc quadc 0 1.7
Cwirep out_p 0 20f
Cwiren out_n 0 20f
Xq1a quadc out_p quade1 0 npn13G2 Nx=2
Xq1b quadc out_p quade1 0 npn13G2 Nx=2
Xq2a quadc out_n quade1 0 npn13G2 Nx=2
Xq2b quadc out_n quade1 0 npn13G2 Nx=2
Xq3a quadc out_n quade2 0 npn13G2 Nx=2
Xq3b quadc out_n quade2 0 npn13G2 Nx=2
Xq4a quadc out_p quade2 0 npn13G2 Nx=2
Xq4b quadc out_p quade2 0 npn13G2 Nx=2
Iquade1 quade1 0 2m
Iquade2 quade2 0 2m

* small-signal copy, dc-coupled around its own cm
Vsupa vdda 0 {vdd}
Irefa vdda iba {100u*ibscale}
Ecmp cmp 0 xac.cm 0 1
Ecmn cmn 0 xac.cm 0 1
Vdrvp asrcp cmp dc 0 ac 0.5
Vdrvn asrcn cmn dc 0 ac 0.5 180
Rasrcp asrcp ain_p 50
Rasrcn asrcn ain_n 50
Capadp ain_p 0 40f
Capadn ain_n 0 40f
Xac ain_p ain_n aout_p aout_n vdda 0 iba ledrix_lobuf

* its quad load, collectors sensed by group
Vaquadp aquadc aquadcp 0
Vaquadn aquadc aquadcn 0
Vaquadc aquadc 0 1.7
Cawirep aout_p 0 20f
Cawiren aout_n 0 20f
Xaq1a aquadcp aout_p aquade1 0 npn13G2 Nx=2
Xaq1b aquadcp aout_p aquade1 0 npn13G2 Nx=2
Xaq2a aquadcn aout_n aquade1 0 npn13G2 Nx=2
Xaq2b aquadcn aout_n aquade1 0 npn13G2 Nx=2
Xaq3a aquadcn aout_n aquade2 0 npn13G2 Nx=2
Xaq3b aquadcn aout_n aquade2 0 npn13G2 Nx=2
Xaq4a aquadcp aout_p aquade2 0 npn13G2 Nx=2
Xaq4b aquadcp aout_p aquade2 0 npn13G2 Nx=2
Iaquade1 aquade1 0 2m
Iaquade2 aquade2 0 2m

.save v(out_p) v(out_n) v(ib) i(vsup)
.save v(xdut.tail) v(xdut.et1) v(xdut.eref) v(xdut.ccm) v(xdut.ecm)
.save v(ain_p) v(ain_n) v(aout_p) v(aout_n) v(iba) v(xac.cm) i(vdrvp)
.save i(vaquadp) i(vaquadn)

.control
set vcemax = 0

* operating point
op
let vcm = v(xac.cm)
let vib = v(iba)
let vlevel = (v(aout_p) + v(aout_n))/2
echo "lobuf_cm_v = $&vcm"
echo "lobuf_ib_pin_v = $&vib"
echo "lobuf_level_dc_v = $&vlevel"

* steering, 0.3 V differential dc from the 50 ohm sources
alter vdrvp dc = 0.15
alter vdrvn dc = -0.15
op
let vod = v(aout_p) - v(aout_n)
let offfrac = i(vaquadn)/(i(vaquadp) + i(vaquadn))
set vodpos = $&vod
set offpos = $&offfrac
alter vdrvp dc = -0.15
alter vdrvn dc = 0.15
op
let vod = v(aout_n) - v(aout_p)
let offfrac = i(vaquadp)/(i(vaquadp) + i(vaquadn))
set vodneg = $&vod
set offneg = $&offfrac

* against a 1.2 V drive
alter vdrvp dc = 0.6
alter vdrvn dc = -0.6
op
let vodfull = v(aout_p) - v(aout_n)
let steer = min($vodpos, $vodneg)/vodfull
let quadoff = max($offpos, $offneg)
echo "lobuf_vod_full_v = $&vodfull"
echo "lobuf_steer_frac = $&steer"
echo "lobuf_quad_off_frac = $&quadoff"

* input match against 100 ohm, steered and balanced
alter vdrvp dc = 0.15
alter vdrvn dc = -0.15
ac lin 121 6e9 18e9
let zin = (v(ain_p) - v(ain_n))/(-i(vdrvp))
let s11 = db((zin - 100)/(zin + 100))
let s11max = vecmax(s11)
set s11steer = $&s11max
alter vdrvp dc = 0
alter vdrvn dc = 0
ac lin 121 6e9 18e9
let zin = (v(ain_p) - v(ain_n))/(-i(vdrvp))
let s11 = db((zin - 100)/(zin + 100))
let s11bal = vecmax(s11)
let s11worst = max(s11bal, $s11steer)
echo "lobuf_s11_steered_max_db = $s11steer"
echo "lobuf_s11_balanced_max_db = $&s11bal"
echo "lobuf_s11_max_db = $&s11worst"

* small-signal bandwidth, balanced
ac dec 50 1e9 200e9
let gain = abs((v(aout_p) - v(aout_n))/(v(ain_p) - v(ain_n)))
let glow = gain[0]
let gpeak = vecmax(gain)/glow
let k = 1
let bw = 0
while k < length(gain)
  if gain[$&k] < glow/sqrt(2)
    let ka = k - 1
    let ga = gain[$&ka]
    let gb = gain[$&k]
    let fa = frequency[$&ka]
    let fb = frequency[$&k]
    let bw = real(fa + (fb - fa)*(ga - glow/sqrt(2))/(ga - gb))/1e9
    break
  end
  let k = k + 1
end
echo "lobuf_gain_dc = $&glow"
echo "lobuf_gain_peaking = $&gpeak"
if bw > 0
  echo "lobuf_bw_ghz = $&bw"
end

* transients, 1 ns settling then 2 ns window
set ampmin = 10
set ampmax = 0
foreach f 6 10 18
  let fhz = $f*1e9
  alterparam flo = $&fhz
  reset
  tran 0.5p 3n 1n 0.5p
  linearize v(out_p) v(out_n) v(xdut.tail) v(xdut.et1) v(ib) v(xdut.eref) v(xdut.ccm) v(xdut.ecm) i(vsup)
  let level = (mean(v(out_p)) + mean(v(out_n)))/2
  let ampp = (vecmax(v(out_p)) - vecmin(v(out_p)))/2
  let ampn = (vecmax(v(out_n)) - vecmin(v(out_n)))/2
  let idd = -mean(i(vsup))*1000
  let vcep = v(out_n) - v(xdut.tail)
  let vcen = v(out_p) - v(xdut.tail)
  let vcet = v(xdut.tail) - v(xdut.et1)
  let vceref = v(ib) - v(xdut.eref)
  let vcecm = v(xdut.ccm) - v(xdut.ecm)
  let vmax = max(max(vecmax(vcep), vecmax(vcen)), max(vecmax(vcet), max(vecmax(vceref), vecmax(vcecm))))
  let pairmin = min(vecmin(vcep), vecmin(vcen))
  let tailmin = vecmin(vcet)
  let acc = max($vcemax, vmax)
  set vcemax = $&acc
  let acc = min($ampmin, min(ampp, ampn))
  set ampmin = $&acc
  let acc = max($ampmax, max(ampp, ampn))
  set ampmax = $&acc
  echo "lobuf_level_{$f}g_v = $&level"
  echo "lobuf_amp_p_{$f}g_v = $&ampp"
  echo "lobuf_amp_n_{$f}g_v = $&ampn"
  echo "lobuf_idd_{$f}g_ma = $&idd"
  echo "lobuf_vce_max_{$f}g_v = $&vmax"
  echo "lobuf_vce_min_pair_{$f}g_v = $&pairmin"
  echo "lobuf_vce_min_tail_{$f}g_v = $&tailmin"
end
echo "lobuf_amp_min_v = $ampmin"
echo "lobuf_amp_max_v = $ampmax"

* reference current 15 % low and high, 10 GHz
alterparam flo = 10e9
foreach s 85 115
  let scale = $s/100
  alterparam ibscale = $&scale
  reset
  op
  let vib = v(iba)
  echo "lobuf_ib_pin_ib{$s}_v = $&vib"
  tran 0.5p 3n 1n 0.5p
  linearize v(out_p) v(out_n) v(xdut.tail) v(xdut.et1) v(ib) v(xdut.eref) v(xdut.ccm) v(xdut.ecm) i(vsup)
  let level = (mean(v(out_p)) + mean(v(out_n)))/2
  let ampp = (vecmax(v(out_p)) - vecmin(v(out_p)))/2
  let ampn = (vecmax(v(out_n)) - vecmin(v(out_n)))/2
  let ampmin = min(ampp, ampn)
  let ampmax = max(ampp, ampn)
  let idd = -mean(i(vsup))*1000
  let vcep = v(out_n) - v(xdut.tail)
  let vcen = v(out_p) - v(xdut.tail)
  let vcet = v(xdut.tail) - v(xdut.et1)
  let vceref = v(ib) - v(xdut.eref)
  let vcecm = v(xdut.ccm) - v(xdut.ecm)
  let vmax = max(max(vecmax(vcep), vecmax(vcen)), max(vecmax(vcet), max(vecmax(vceref), vecmax(vcecm))))
  let pairmin = min(vecmin(vcep), vecmin(vcen))
  let tailmin = vecmin(vcet)
  let acc = max($vcemax, vmax)
  set vcemax = $&acc
  echo "lobuf_level_ib{$s}_v = $&level"
  echo "lobuf_amp_min_ib{$s}_v = $&ampmin"
  echo "lobuf_amp_max_ib{$s}_v = $&ampmax"
  echo "lobuf_idd_ib{$s}_ma = $&idd"
  echo "lobuf_vce_min_pair_ib{$s}_v = $&pairmin"
  echo "lobuf_vce_min_tail_ib{$s}_v = $&tailmin"
end
echo "lobuf_vce_max_v = $vcemax"
.endc
.end
