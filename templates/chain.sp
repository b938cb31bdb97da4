* irpec gate edge: two chains of @STAGES@ @CELL@ at @CORNER@
* ------------------------------------------------------------------------------
* Models and cell
* ------------------------------------------------------------------------------
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@

* ------------------------------------------------------------------------------
* Supplies and source ramps
* ------------------------------------------------------------------------------
.param vdd=@VDD@
vvdd vdd 0 {vdd}
vvss vss 0 0
@SOURCES@

* ------------------------------------------------------------------------------
* Chains, each stage driving only the next
* ------------------------------------------------------------------------------
@CHAINS@

.option @OPTIONS@

* ------------------------------------------------------------------------------
* Rising and falling source edge in one transient
* ------------------------------------------------------------------------------
.control
set num_threads=1
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata @WAVES@ @NODES@
quit
.endc
.end
