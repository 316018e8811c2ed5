* corner factors of the kit's n-well to substrate junction (sky130_fd_pr__model__parasitic__diode_ps2nw)
* the combined models that the benches load leave the diode out, so its model file and these factors come
* in through the spice includes of the configurations. the factors are the kit's ss values, the largest
* of its corners (tt 0.983 and 0.990, ff 0.848 and 0.939), at every corner.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult=1.1178
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult=1.0401
