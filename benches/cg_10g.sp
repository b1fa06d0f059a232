ledrix conversion gain at 10 GHz
.control
set cg_ghz = ( 10 )
.endc
.include benches/cg_run.inc
.end
