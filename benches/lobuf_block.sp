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

* quad load, two npn13G2 Nx=2 per quad device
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
Vaquadc aquadc 0 1.7
Cawirep aout_p 0 20f
Cawiren aout_n 0 20f
Xaq1a aquadc aout_p aquade1 0 npn13G2 Nx=2
Xaq1b aquadc aout_p aquade1 0 npn13G2 Nx=2
Xaq2a aquadc aout_n aquade1 0 npn13G2 Nx=2
Xaq2b aquadc aout_n aquade1 0 npn13G2 Nx=2
Xaq3a aquadc aout_n aquade2 0 npn13G2 Nx=2
Xaq3b aquadc aout_n aquade2 0 npn13G2 Nx=2
Xaq4a aquadc aout_p aquade2 0 npn13G2 Nx=2
Xaq4b aquadc aout_p aquade2 0 npn13G2 Nx=2
Iaquade1 aquade1 0 2m
Iaquade2 aquade2 0 2m

.save v(out_p) v(out_n) v(in_p) v(in_n) v(ib) i(vsup)
.save v(xdut.tail) v(xdut.et1) v(xdut.eref) v(xdut.cm) v(xdut.ecm)
.save v(ain_p) v(ain_n) v(aout_p) v(aout_n) v(iba) v(xac.cm) i(vdrvp)

.control
set wr_singlescale

* dc levels and steering, 0.3 V differential from the 50 ohm sources
op
let vcm = v(xac.cm)
let vib = v(iba)
echo "lobuf_cm_v = $&vcm"
echo "lobuf_ib_pin_v = $&vib"
alter vdrvp dc = 0.15
alter vdrvn dc = -0.15
op
let vod = v(aout_p) - v(aout_n)
set vodp = $&vod
alter vdrvp dc = -0.15
alter vdrvn dc = 0.15
op
let vod = v(aout_n) - v(aout_p)
set vodn = $&vod
alter vdrvp dc = 0.6
alter vdrvn dc = -0.6
op
let vodfull = v(aout_p) - v(aout_n)
let steerp = $vodp/vodfull
let steern = $vodn/vodfull
echo "lobuf_vod_full_v = $&vodfull"
echo "lobuf_steer_pos = $&steerp"
echo "lobuf_steer_neg = $&steern"

* input match and bandwidth, steered then balanced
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
echo "lobuf_s11_steered_max_db = $s11steer"
echo "lobuf_s11_balanced_max_db = $&s11bal"
ac dec 40 1e9 200e9
let gain = abs((v(aout_p) - v(aout_n))/(v(ain_p) - v(ain_n)))
let glow = gain[0]
let k = 0
let bw = 0
while k < length(gain)
  if gain[k] < glow/sqrt(2)
    let bw = frequency[k]/1e9
    break
  end
  let k = k + 1
end
echo "lobuf_gain_low = $&glow"
if bw > 0
  echo "lobuf_bw_ghz = $&bw"
end

* transients at three LO frequencies
let vcemax = 0
let vcepairmin = 10
let vcetailmin = 10
foreach f 6 10 18
  let fhz = $f*1e9
  alterparam flo = $&fhz
  reset
  tran 0.5p 3n 0 0.5p
  meas tran ppmax max v(out_p) from=1n to=3n
  meas tran ppmin min v(out_p) from=1n to=3n
  meas tran pavg avg v(out_p) from=1n to=3n
  meas tran npmax max v(out_n) from=1n to=3n
  meas tran npmin min v(out_n) from=1n to=3n
  meas tran navg avg v(out_n) from=1n to=3n
  meas tran iavg avg i(vsup) from=1n to=3n
  let vceqp = v(out_n) - v(xdut.tail)
  let vceqn = v(out_p) - v(xdut.tail)
  let vcet = v(xdut.tail) - v(xdut.et1)
  let vceref = v(ib) - v(xdut.eref)
  let vcecm = v(xdut.cm) - v(xdut.ecm)
  meas tran m1 max vceqp from=1n to=3n
  meas tran m2 max vceqn from=1n to=3n
  meas tran m3 max vcet from=1n to=3n
  meas tran m4 max vceref from=1n to=3n
  meas tran m5 max vcecm from=1n to=3n
  meas tran n1 min vceqp from=1n to=3n
  meas tran n2 min vceqn from=1n to=3n
  meas tran n3 min vcet from=1n to=3n
  let level = (pavg + navg)/2
  let ampp = (ppmax - ppmin)/2
  let ampn = (npmax - npmin)/2
  let idd = -iavg*1000
  let vmax = max(max(max(m1, m2), max(m3, m4)), m5)
  echo "lobuf_level_{$f}g_v = $&level"
  echo "lobuf_amp_p_{$f}g_v = $&ampp"
  echo "lobuf_amp_n_{$f}g_v = $&ampn"
  echo "lobuf_idd_{$f}g_ma = $&idd"
  echo "lobuf_vce_max_{$f}g_v = $&vmax"
  let pmin = min(n1, n2)
  echo "lobuf_vce_min_pair_{$f}g_v = $&pmin"
  echo "lobuf_vce_min_tail_{$f}g_v = $&n3"
end
.endc
.end
