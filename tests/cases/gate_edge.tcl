# ------------------------------------------------------------------------------
# gate_edge.tcl    logistic test edge for the unit tests
# ------------------------------------------------------------------------------
# share = 1 / (1 + exp(-2 ln4 t)) in spans, so its 20-80 span is one, shifted
# to start at zero. The unit tests give it to every corner in place of the
# measured edge, which they never read.
corner typ_1p20V_25C
cell   sg13g2_inv_1
stages 4
shares {0.005 0.01 0.02 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 0.98 0.99 0.995}
times  {0 0.2518 0.5055 0.8472 1.117 1.409 1.604 1.763 1.909 2.055 2.215 2.409 2.702 2.971 3.313 3.566 3.818}
