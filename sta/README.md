# sta

Tcl scripts that run inside OpenSTA (`sta`). The ring timing script, `time_ring.tcl`, comes with the
static timing stage and stands in `signoff/pending` until then.
