* conversion gain transients at each frequency of cg_ghz, set by the deck
.include benches/fixture_tran.inc
.options method=gear reltol=1e-3
.save v(if_p) v(if_n) v(rs_p) v(rs_n)

.control
set wr_singlescale
set wr_vecnames
foreach ghz $cg_ghz
  alterparam rf_ghz = $ghz
  reset
  * 18 GHz reads 0.06 to 0.09 dB low at reltol 1e-3, and 0.02 dB high with a 1 ps step limit,
  * so the bands above 10 GHz keep 1e-4; an option set after reset holds for the next run
  if $ghz > 10
    option reltol=1e-4
  else
    option reltol=1e-3
  end
  tran 2p 25n 0 2p
  let vif = v(if_p) - v(if_n)
  let voc = v(rs_p) - v(rs_n)
  set record = "cg_$ghz"
  wrdata $record vif voc
  destroy all
end
.endc
