* breakpoints every 0.25 ns for 6 ns after each rising clk edge, where the latch decides. after each
* one ngspice cuts the next step to a tenth of the spacing, so no step there is longer than about
* 0.13 ns and none spans the start of regeneration. the rest of the run can then take a chgtol of
* 1e-14. tramp comes from rig.spice and tclk from the including deck
vsteps steps 0 pwl(0 0 0.25n 1 0.5n 0 0.75n 1 1n 0 1.25n 1 1.5n 0 1.75n 1 2n 0 2.25n 1 2.5n 0
+ 2.75n 1 3n 0 3.25n 1 3.5n 0 3.75n 1 4n 0 4.25n 1 4.5n 0 4.75n 1 5n 0 5.25n 1 5.5n 0 5.75n 1 6n 0
+ {tclk} 0) r=0 td={tramp}
rsteps steps 0 1k
