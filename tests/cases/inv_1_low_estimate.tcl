# ------------------------------------------------------------------------------
# inv_1_low_estimate.tcl    inv_1 cell dict for the repeat branch
# ------------------------------------------------------------------------------
# Its drive estimate is set too low on purpose, so that points repeat. At
# 1.2 kohm against the cell table's 4.5 kohm, the drive term of every slew
# estimate is 3.75 times short.
dict replace [irpec::cells::cell sg13g2_inv_1] drive 1.2
