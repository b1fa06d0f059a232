ledrix conversion gain from 6 to 18 GHz in 1 GHz steps
.control
set cg_ghz = ( 6 7 8 9 10 11 12 13 14 15 16 17 18 )
.endc
.include benches/cg_run.inc
.end
