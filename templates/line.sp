* irpec line deck: @SEGMENTS@ segments of @LAYER@ at @CORNER@
* ------------------------------------------------------------------------------
* Near-end source and line
* ------------------------------------------------------------------------------
.temp @TEMP@
.param rseg=1 cseg=1f chalf=0.5f
vnear n0 0 pwl(@NEAR@)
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
