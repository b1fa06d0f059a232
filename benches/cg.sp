ledrix conversion gain at 6, 10 and 18 GHz
.control
set cg_ghz = ( 6 10 18 )
.endc
.include benches/cg_run.inc
* lo drive, so that a run can set it
.param lo_dbm=0
.end
