.subckt array_wires top topl bus vss wire=1

* top wire
* 25 um of met4 from the msb array to top_switch and the preamp, 0.12 fF/um with its vss shield
ctop top vss {3.0f * wire}

* topl wire
* 12 um of met4 from the lsb array to the bridge and top_switch, 0.12 fF/um with its vss shield
ctopl topl vss {1.5f * wire}

* top to topl
* the two wires run apart with a vss wire between them, so only fringe over the shield is left
ccouple top topl {0.1f * wire}

* input bus
* 120 um of met3 past eleven dac_switch groups, 0.1 fF/um
cbus bus vss {12f * wire}

.ends
