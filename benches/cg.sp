ledrix conversion gain at 6, 10 and 18 GHz
.control
set cg_ghz = ( 6 10 18 )
.endc
.include benches/cg_run.inc
.end
