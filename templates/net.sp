* irpec net deck: @CELL@ into @NET@ at @CORNER@
* ------------------------------------------------------------------------------
* Models and cell
* ------------------------------------------------------------------------------
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@

* ------------------------------------------------------------------------------
* Stimulus and net
* ------------------------------------------------------------------------------
.param vdd=@VDD@ t1=10p t2=1n ramp1=10p ramp2=10p
@LEVELS@
vvdd vdd 0 {vdd}
vvss vss 0 0
@SOURCES@
xdut @PORTS@ @CELL@
@NETWORK@

.option @OPTIONS@

* ------------------------------------------------------------------------------
* Input edges
* ------------------------------------------------------------------------------
.control
set num_threads=1
@RUNS@
quit
.endc
.end
