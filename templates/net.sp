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
.param vdd=@VDD@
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
