bias_block: ledrix_bias output currents, supply sensitivity and output resistance
* each output is loaded by its consumer's replica through a 0 V ammeter
.param rsup=1

* supply
Vsup vs 0 {vdd} ac 1
Rsup vs vsup {rsup}
Vcell vsup vddc 0

Xbias vddc 0 n_lna1 n_lna2 n_lo n_cb n_bleed ledrix_bias

* lna stage bias diodes
Vi_lna1 n_lna1 l1 0
XQl1 l1 l1 0 0 npn13G2 Nx=2
Vi_lna2 n_lna2 l2 0
XQl2 l2 l2 0 0 npn13G2 Nx=1
Vi_lo n_lo l3 0
XQl3 l3 l3 0 0 npn13G2 Nx=1

* mixer cb replica
Vi_cb n_cb cb 0
XQc1 cb cb ecb 0 npn13G2 Nx=1
XQc2 cb cb ecb 0 npn13G2 Nx=1
XQc3 cb cb ecb 0 npn13G2 Nx=1
XQc4 cb cb ecb 0 npn13G2 Nx=1
XRcb ecb 0 0 rppd w=1u l=2u

* mixer bleed replica
Vi_bleed bl n_bleed 0
XRbl vsup sbl 0 rppd w=1u l=7.5u
XMbl bl bl sbl vsup sg13_hv_pmos w=20u l=0.5u ng=2

* second copy with forced output voltages
Xforce vsup 0 f_lna1 f_lna2 f_lo f_cb f_bleed ledrix_bias
Vf_lna1 f_lna1 0 1.0
Vf_lna2 f_lna2 0 0.8
Vf_lo f_lo 0 0.8
Vf_cb f_cb 0 0.9
Vf_bleed f_bleed 0 1.2

.control
save all
op
let i_lna1 = i(vi_lna1)
let i_lna2 = i(vi_lna2)
let i_lo = i(vi_lo)
let i_cb = i(vi_cb)
let i_bleed = i(vi_bleed)
let i_cell = i(vcell)
let ua_lna1 = i_lna1*1e6
let ua_lna2 = i_lna2*1e6
let ua_lo = i_lo*1e6
let ua_cb = i_cb*1e6
let ua_bleed = i_bleed*1e6
let ua_cell = i_cell*1e6
let v_lna1 = v(n_lna1)
let v_cb = v(n_cb)
let v_bleed = v(n_bleed)
echo "i_lna1_ua = $&ua_lna1"
echo "i_lna2_ua = $&ua_lna2"
echo "i_lo_ua = $&ua_lo"
echo "i_cb_ua = $&ua_cb"
echo "i_bleed_ua = $&ua_bleed"
echo "idd_cell_ua = $&ua_cell"
echo "v_lna1_v = $&v_lna1"
echo "v_cb_v = $&v_cb"
echo "v_bleed_v = $&v_bleed"

* supply sensitivity, +-0.1 V about the corner supply
let vlo = v(vs) - 0.1
let vhi = v(vs) + 0.1
set vlo = $&vlo
set vhi = $&vhi
set i0_lna1 = $&i_lna1
set i0_lna2 = $&i_lna2
set i0_lo = $&i_lo
set i0_cb = $&i_cb
set i0_bleed = $&i_bleed
dc vsup $vlo $vhi 0.01
let n = length(v(vs)) - 1
let s_lna1 = 100*(i(vi_lna1)[n] - i(vi_lna1)[0])/0.2/$i0_lna1
let s_lna2 = 100*(i(vi_lna2)[n] - i(vi_lna2)[0])/0.2/$i0_lna2
let s_lo = 100*(i(vi_lo)[n] - i(vi_lo)[0])/0.2/$i0_lo
let s_cb = 100*(i(vi_cb)[n] - i(vi_cb)[0])/0.2/$i0_cb
let s_bleed = 100*(i(vi_bleed)[n] - i(vi_bleed)[0])/0.2/$i0_bleed
echo "dc_sens_lna1_pct_per_v = $&s_lna1"
echo "dc_sens_lna2_pct_per_v = $&s_lna2"
echo "dc_sens_lo_pct_per_v = $&s_lo"
echo "dc_sens_cb_pct_per_v = $&s_cb"
echo "dc_sens_bleed_pct_per_v = $&s_bleed"
let s_all = abs(s_lna1)
if abs(s_lna2) > s_all
  let s_all = abs(s_lna2)
end
if abs(s_lo) > s_all
  let s_all = abs(s_lo)
end
if abs(s_cb) > s_all
  let s_all = abs(s_cb)
end
if abs(s_bleed) > s_all
  let s_all = abs(s_bleed)
end
echo "dc_sens_max_pct_per_v = $&s_all"

* small-signal current per volt of vdd
ac dec 1 1k 100meg
let a1k_lna1 = 100*abs(i(vi_lna1)[0])/$i0_lna1
let a1k_cb = 100*abs(i(vi_cb)[0])/$i0_cb
let a1k_bleed = 100*abs(i(vi_bleed)[0])/$i0_bleed
let a1m_lna1 = 100*abs(i(vi_lna1)[3])/$i0_lna1
let a100m_lna1 = 100*abs(i(vi_lna1)[5])/$i0_lna1
let a100m_cb = 100*abs(i(vi_cb)[5])/$i0_cb
let a100m_bleed = 100*abs(i(vi_bleed)[5])/$i0_bleed
echo "ac_1k_lna1_pct_per_v = $&a1k_lna1"
echo "ac_1k_cb_pct_per_v = $&a1k_cb"
echo "ac_1k_bleed_pct_per_v = $&a1k_bleed"
echo "ac_1m_lna1_pct_per_v = $&a1m_lna1"
echo "ac_100m_lna1_pct_per_v = $&a100m_lna1"
echo "ac_100m_cb_pct_per_v = $&a100m_cb"
echo "ac_100m_bleed_pct_per_v = $&a100m_bleed"

* output resistance over each node's range
dc vf_lna1 0.7 1.6 0.05
let n = length(v(f_lna1)) - 1
let r_lna1 = 0.9/abs(i(vf_lna1)[n] - i(vf_lna1)[0])/1e3
echo "rout_lna1_kohm = $&r_lna1"
dc vf_cb 0.85 1.05 0.01
let n = length(v(f_cb)) - 1
let r_cb = 0.2/abs(i(vf_cb)[n] - i(vf_cb)[0])/1e3
echo "rout_cb_kohm = $&r_cb"
dc vf_bleed 0.8 2.0 0.05
let n = length(v(f_bleed)) - 1
let r_bleed = 1.2/abs(i(vf_bleed)[n] - i(vf_bleed)[0])/1e3
echo "rout_bleed_kohm = $&r_bleed"
let c_bleed = 100*(i(vf_bleed)[0]/i(vf_bleed)[8] - 1)
echo "bleed_at_0v8_pct = $&c_bleed"
.endc
.end
