* irpec closed ring: @RING@ at @CORNER@
* ------------------------------------------------------------------------------
* Models and cells
* ------------------------------------------------------------------------------
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@

* ------------------------------------------------------------------------------
* Supplies, enable and the ring's corner-free netlist
* ------------------------------------------------------------------------------
.param vdd=@VDD@
vvdd vdd 0 {vdd}
vvss vss 0 0
ven en 0 pwl(0 0 @ENABLE@ 0 @ENABLED@ {vdd})
.include "@RING_NETLIST@"

.option @OPTIONS@

* ------------------------------------------------------------------------------
* Run: @PERIODS@ periods of the estimate and one more after the enable. When
* fewer than
* @PERIODS@ rising crossings of the reference node come inside it, the run is
* repeated once, longer by the share of periods that did not fit.
* ------------------------------------------------------------------------------
.control
set num_threads=1
tran @STEP@ @STOP@
let up = v(@REFERENCE@) gt @LEVEL@
let n = length(up)
let edges = (up[1,n-1] - up[0,n-2]) gt 0.5
let rises = mean(edges) * length(edges)
echo irpec-point first
echo rises = $&rises
if rises < @PERIODS@
  let fitted = rises
  if fitted < @FEWEST@
    let fitted = @FEWEST@
  end
  let longer = @ENABLE@ + (@STOP@ - @ENABLE@) * (@PERIODS@ + 1) / fitted
  echo longer = $&longer
  tran @STEP@ $&longer
  let up = v(@REFERENCE@) gt @LEVEL@
  let n = length(up)
  let edges = (up[1,n-1] - up[0,n-2]) gt 0.5
  let rises = mean(edges) * length(edges)
end
echo irpec-point run
echo rises = $&rises
let stop = time[length(time) - 1]
echo stop = $&stop
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata @WAVES@ @NODES@
quit
.endc
.end
