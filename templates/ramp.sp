* irpec ramp deck: drivers into @NET@ at @CORNER@
* ------------------------------------------------------------------------------
* Ramp behind Rd and net
* ------------------------------------------------------------------------------
.temp @TEMP@
.param vdd=@VDD@ rd=1k
vramp ramp 0 pwl(0 0 10p 0 20p {vdd})
rdrive ramp @ROOT@ {rd}
@NETWORK@

.option @OPTIONS@

* ------------------------------------------------------------------------------
* Drivers and edges
* ------------------------------------------------------------------------------
.control
set num_threads=1
@RUNS@
quit
.endc
.end
