.subckt array_wires top topl bus vss wire=1

* top wire
* 15 um of met4 from the north pin of cdac to top_switch and the preamp, 0.12 fF/um
ctop top vss {1.8f * wire}

* topl wire
* 3 um of met4 from the north pin of cdac to top_switch's topl device, 0.12 fF/um
ctopl topl vss {0.4f * wire}

* top to topl
* the two pins are 6.8 um apart with a dummy unit between them
ccouple top topl {0.02f * wire}

* input bus
* 120 um of met3 past eleven dac_switch groups, 0.1 fF/um
cbus bus vss {12f * wire}

.ends
