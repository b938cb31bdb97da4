* A deck in the form that write_path_spice gives, whose port out never
* switches: an RC from in, and out tied low through its own resistor.
.tran 1e-13 2e-10

.print tran v(in) v(out)

v1 in 0 pwl(
+0.000e+00 0.000e+00
+2.500e-11 1.200e+00
+2.000e-10 1.200e+00
+)
r1 in mid 1k
c1 mid 0 10f
r2 out 0 1k
.end
