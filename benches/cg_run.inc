* conversion gain transients at each frequency of cg_ghz, set by the deck
.include benches/fixture_tran.inc
.options method=gear reltol=1e-4
.save v(if_p) v(if_n) v(rs_p) v(rs_n)

.control
set wr_singlescale
set wr_vecnames
foreach ghz $cg_ghz
  alterparam rf_ghz = $ghz
  reset
  tran 2p 25n 0 2p
  let vif = v(if_p) - v(if_n)
  let voc = v(rs_p) - v(rs_n)
  set record = "cg_$ghz"
  wrdata $record vif voc
  destroy all
end
.endc
