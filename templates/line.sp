* irpec line deck: @SEGMENTS@ segments of @LAYER@ at @CORNER@
* ------------------------------------------------------------------------------
* Ramp and line
* ------------------------------------------------------------------------------
.temp @TEMP@
.param vdd=@VDD@ rseg=1 cseg=1f chalf=0.5f
vnear n0 0 pwl(0 0 10p 0 20p {vdd})
@LADDER@

.option @OPTIONS@

* ------------------------------------------------------------------------------
* Lengths, slews and edges
* ------------------------------------------------------------------------------
.control
set num_threads=1
@RUNS@
quit
.endc
.end
