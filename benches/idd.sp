ledrix supply current with the lo running
.include benches/fixture_tran.inc
.options method=gear reltol=1e-3
.save i(vsup)

.control
set wr_singlescale
set wr_vecnames
tran 2p 25n 0 2p
let isup = -i(vsup)
wrdata idd_record isup
.endc
.end
