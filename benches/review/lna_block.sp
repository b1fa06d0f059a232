lna_block

.param ibscale=1
.options method=gear reltol=1e-4

* supply and bias currents (ptat, as from the bias cell)
Vdd vdd 0 dc {vdd} ac 0
Bib1 0 ib1 i={100u*ibscale*(temper+273.15)/300.15}
Bib2 0 ib2 i={100u*ibscale*(temper+273.15)/300.15}

* 100 ohm differential source, ac coupled, pads
Vsp srcp 0 dc 0 ac 0.5 sin(0 14.1m 10e9)
Vsn srcn 0 dc 0 ac 0.5 180 sin(0 -14.1m 10e9)
Rsp srcp sp 50
Rsn srcn sn 50
Csp sp in_p 10p
Csn sn in_n 10p
Cpadp in_p 0 40f
Cpadn in_n 0 40f

* gain bits at 2.5 V levels, full gain unless a run sets gain_state
.param gain_state=0
Vg0 g0 0 {gain_state>=1 ? vdd : 0}
Vg1 g1 0 {gain_state>=2 ? vdd : 0}
Vg2 g2 0 {gain_state>=3 ? vdd : 0}
Vg3 g3 0 {gain_state>=4 ? vdd : 0}
Xlna b1p b1n pkp pkn midp midn out_p out_n vdd 0 ib1 ib2 g0 g1 g2 g3 ledrix_lna

* the lna's coils, as at the top level
Xlin in_p b1p in_n b1n ledrix_coil_pair l_dm=0.3n l_cm=0.2n
Xlpeak_p pkp vdd_s1 ledrix_coil l=0.8n
Xlpeak_n pkn vdd_s1 ledrix_coil l=0.8n
Xrs1 vdd vdd_s1 0 rppd w=20u l=1.27u
Xcs1 vdd_s1 0 cap_cmim w=73u l=73u m=15
Xlload_p midp out_p ledrix_coil l=5n
Xlload_n midn out_n ledrix_coil l=5n

* coupling capacitors, and emitter coils with their resistors
Xccp out_p ep cap_cmim w=36.5u l=36.5u
Xccn out_n en cap_cmim w=36.5u l=36.5u
Xlp ep lep ledrix_coil l=2n
Xln en len ledrix_coil l=2n
Xrlp lep 0 0 rppd w=10u l=0.88u
Xclp lep 0 cap_cmim w=58u l=58u m=2
Xrln len 0 0 rppd w=10u l=0.88u
Xcln len 0 cap_cmim w=58u l=58u m=2

* common-base pair, 4 x Nx 2 per side, read through the sense sources
Vep ep ecbp 0
Ven en ecbn 0
Xcbp1 vcol vbcb ecbp 0 npn13G2 Nx=2
Xcbp2 vcol vbcb ecbp 0 npn13G2 Nx=2
Xcbp3 vcol vbcb ecbp 0 npn13G2 Nx=2
Xcbp4 vcol vbcb ecbp 0 npn13G2 Nx=2
Xcbn1 vcol vbcb ecbn 0 npn13G2 Nx=2
Xcbn2 vcol vbcb ecbn 0 npn13G2 Nx=2
Xcbn3 vcol vbcb ecbn 0 npn13G2 Nx=2
Xcbn4 vcol vbcb ecbn 0 npn13G2 Nx=2
Vcol vcol 0 0.8

* replica of one side sets the cb bases for 4 mA per side
Irep 0 rep_b 4m
Xrep1 rep_b rep_b rep_e 0 npn13G2 Nx=2
Xrep2 rep_b rep_b rep_e 0 npn13G2 Nx=2
Xrep3 rep_b rep_b rep_e 0 npn13G2 Nx=2
Xrep4 rep_b rep_b rep_e 0 npn13G2 Nx=2
Xlrep rep_e lrep ledrix_coil l=2n
Xrrep lrep 0 0 rppd w=10u l=0.88u
Ebcb bcb_drive 0 rep_b 0 1
Rbcb bcb_drive vbcb 1
Cbcb vbcb 0 10n

* differential emitter current, 1 V per A, noiseless
Bout iout 0 v=i(Vep)-i(Ven)

.save v(in_p) v(in_n) v(out_p) v(out_n) v(ib1) v(ib2) v(iout) i(Vep) i(Ven) i(Vdd) i(Vsp)
.save v(xlna.n1p) v(xlna.n1n) v(xlna.c1p) v(xlna.c1n) v(xlna.e3p) v(xlna.e3n)
.save v(xlna.tail) v(xlna.e4) v(xlna.er1) v(xlna.er2) v(xlna.vcas) v(ep) v(en)

.control
set noaskquit

* operating point
op
let idd_ma = -i(Vdd)*1e3
let ib1_v = v(ib1)
let ib2_v = v(ib2)
let ep_v = v(ep)
echo "lna_idd_ma = $&idd_ma"
echo "lna_ib1_v = $&ib1_v"
echo "lna_ib2_v = $&ib2_v"
echo "lna_cb_emitter_v = $&ep_v"

* transconductance and input match, 6 to 18 GHz in 100 MHz steps
ac lin 121 6e9 18e9
let vin_d = v(in_p)-v(in_n)
let zin_d = vin_d/(-i(Vsp))
let s11_db = db((zin_d-100)/(zin_d+100))
let gm_mag = abs((i(Vep)-i(Ven))/vin_d)
let s1_gain = abs((v(xlna.n1p)-v(xlna.n1n))/vin_d)
let s1_gain_10g = s1_gain[40]
let gm_10g_ms = gm_mag[40]*1e3
let gm_6g_delta_db = 20*log10(gm_mag[0]/gm_mag[40])
let gm_18g_delta_db = 20*log10(gm_mag[120]/gm_mag[40])
let gm_span_db = 20*log10(maximum(gm_mag)/minimum(gm_mag))
let s11_max_db = maximum(s11_db)
echo "lna_s1_gain_10g = $&s1_gain_10g"
echo "lna_gm_10g_ms = $&gm_10g_ms"
echo "lna_gm_6g_delta_db = $&gm_6g_delta_db"
echo "lna_gm_18g_delta_db = $&gm_18g_delta_db"
echo "lna_gm_span_db = $&gm_span_db"
echo "lna_s11_max_db = $&s11_max_db"

* supply ripple into the cb emitters, per side
alter @Vsp[acmag] = 0
alter @Vsn[acmag] = 0
alter @Vdd[acmag] = 1
ac dec 40 1e6 200e6
let rip_p = 1e3*maximum(abs(i(Vep)))
let rip_n = 1e3*maximum(abs(i(Ven)))
let rip_ma_per_v = (rip_p+rip_n+abs(rip_p-rip_n))/2
echo "lna_ripple_ma_per_v = $&rip_ma_per_v"
alter @Vdd[acmag] = 0
alter @Vsp[acmag] = 0.5
alter @Vsn[acmag] = 0.5

* noise at 10 GHz, mixer load removed from the sum
save all
noise v(iout) Vsp lin 1 10e9 10e9 1
let n_total = onoise_spectrum^2
let n_source = onoise_rsp^2 + onoise_rsn^2
let n_load = onoise_r.xlp.r1^2 + onoise_r.xln.r1^2 + onoise_r.xccp.r1^2 + onoise_r.xccn.r1^2 + onoise_rbcb^2
let n_load = n_load + onoise_q.xcbp1.qnpn13g2^2 + onoise_q.xcbp2.qnpn13g2^2 + onoise_q.xcbp3.qnpn13g2^2 + onoise_q.xcbp4.qnpn13g2^2
let n_load = n_load + onoise_q.xcbn1.qnpn13g2^2 + onoise_q.xcbn2.qnpn13g2^2 + onoise_q.xcbn3.qnpn13g2^2 + onoise_q.xcbn4.qnpn13g2^2
let n_load = n_load + onoise_r.xcbp1.rsub^2 + onoise_r.xcbp2.rsub^2 + onoise_r.xcbp3.rsub^2 + onoise_r.xcbp4.rsub^2
let n_load = n_load + onoise_r.xcbn1.rsub^2 + onoise_r.xcbn2.rsub^2 + onoise_r.xcbn3.rsub^2 + onoise_r.xcbn4.rsub^2
let nf_db = 10*log10((n_total-n_load)/n_source)
let nf_load_db = 10*log10(n_total/n_source)
echo "lna_nf_10g_db = $&nf_db"
echo "lna_nf_10g_with_load_db = $&nf_load_db"
delete all
save v(xlna.n1p) v(xlna.n1n) v(xlna.c1p) v(xlna.c1n) v(out_p) v(out_n) v(xlna.e3p) v(xlna.e3n)
save v(xlna.tail) v(xlna.e4) v(ib1) v(xlna.er1) v(ib2) v(xlna.er2) v(iout)

* large signal at 10 GHz: -30 to -6 dBm available from 100 ohm
setplot const
let pin = vector(7)
let pin[0] = -30
let pin[1] = -24
let pin[2] = -18
let pin[3] = -15
let pin[4] = -12
let pin[5] = -9
let pin[6] = -6
let g1 = vector(7)
let gtot = vector(7)
let vce = vector(7)
let k = 0
while k < 7
  let amp = sqrt(8*100*1e-3*10^(pin[k]/10))/2
  let amp_n = -amp
  alter @Vsp[sin] = [ 0 $&amp 10e9 ]
  alter @Vsn[sin] = [ 0 $&amp_n 10e9 ]
  tran 0.5p 4n 2n 0.5p
  let vq = vector(9)
  let vq[0] = maximum(v(xlna.c1p))
  let vq[1] = maximum(v(xlna.c1n))
  let vq[2] = maximum(v(xlna.n1p)-v(xlna.c1p))
  let vq[3] = maximum(v(xlna.n1n)-v(xlna.c1n))
  let vq[4] = maximum(v(out_p)-v(xlna.e3p))
  let vq[5] = maximum(v(out_n)-v(xlna.e3n))
  let vq[6] = maximum(v(xlna.tail)-v(xlna.e4))
  let vq[7] = maximum(v(ib1)-v(xlna.er1))
  let vq[8] = maximum(v(ib2)-v(xlna.er2))
  let vce[k] = maximum(vq)
  linearize v(xlna.n1p) v(xlna.n1n) v(iout)
  let tt = time[0,3999]
  let s1 = v(xlna.n1p)[0,3999]-v(xlna.n1n)[0,3999]
  let io = v(iout)[0,3999]
  let a1 = 2*mean(s1*cos(2*pi*10e9*tt))
  let b1 = 2*mean(s1*sin(2*pi*10e9*tt))
  let a2 = 2*mean(io*cos(2*pi*10e9*tt))
  let b2 = 2*mean(io*sin(2*pi*10e9*tt))
  let g1[k] = sqrt(a1^2+b1^2)/(2*amp)
  let gtot[k] = sqrt(a2^2+b2^2)/(2*amp)
  setplot const
  let k = k + 1
end
let c1 = 20*log10(g1[0]/g1)
let ct = 20*log10(gtot[0]/gtot)
let c1_m30 = c1[0]
let c1_m24 = c1[1]
let c1_m18 = c1[2]
let c1_m15 = c1[3]
let ct_m18 = ct[2]
let ct_m15 = ct[3]
let c1_m12 = c1[4]
let c1_m9 = c1[5]
let c1_m6 = c1[6]
let ct_m12 = ct[4]
let ct_m9 = ct[5]
let ct_m6 = ct[6]
echo "lna_s1_comp_m30_db = $&c1_m30"
echo "lna_s1_comp_m24_db = $&c1_m24"
echo "lna_s1_comp_m18_db = $&c1_m18"
echo "lna_s1_comp_m15_db = $&c1_m15"
echo "lna_gm_comp_m18_db = $&ct_m18"
echo "lna_gm_comp_m15_db = $&ct_m15"
echo "lna_s1_comp_m12_db = $&c1_m12"
echo "lna_s1_comp_m9_db = $&c1_m9"
echo "lna_s1_comp_m6_db = $&c1_m6"
echo "lna_gm_comp_m12_db = $&ct_m12"
echo "lna_gm_comp_m9_db = $&ct_m9"
echo "lna_gm_comp_m6_db = $&ct_m6"
let vce_m18 = vce[2]
echo "lna_vce_max_m18_v = $&vce_m18"
.endc
.end
