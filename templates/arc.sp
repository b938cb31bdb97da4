* irpec arc deck: @CELL@ at @CORNER@
* ------------------------------------------------------------------------------
* Models and cell
* ------------------------------------------------------------------------------
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@

* ------------------------------------------------------------------------------
* Stimulus and load
* ------------------------------------------------------------------------------
.param vdd=@VDD@ t1=10p t2=1n ramp1=10p ramp2=10p cload=1f
@LEVELS@
vvdd vdd 0 {vdd}
vvss vss 0 0
@SOURCES@
xdut @PORTS@ @CELL@
cload @OUTPUT@ 0 {cload}

.option @OPTIONS@

* ------------------------------------------------------------------------------
* Arc points, step check and pin capacitances
* ------------------------------------------------------------------------------
.control
set num_threads=1
@RUNS@
quit
.endc
.end
