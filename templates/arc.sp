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
.param vdd=@VDD@ cload=1f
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
