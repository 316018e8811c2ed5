unit capacitor matching, one pair of array units a sample

* two units as the array draws them, each read by its own ac current
va drive_a 0 dc 0 ac 1
vb drive_b 0 dc 0 ac 1
xunit_a drive_a 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xunit_b drive_b 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

.control
ac lin 1 1meg 1meg
let unit_a = mag(i(va)) / (2 * pi * 1e6)
let unit_b = mag(i(vb)) / (2 * pi * 1e6)
let unit_a_ff = unit_a * 1e15
let unit_b_ff = unit_b * 1e15
echo "unit_a_ff = $&unit_a_ff"
echo "unit_b_ff = $&unit_b_ff"

* the pair ratio holds two independent draws, so divide by sqrt 2 to refer it to one unit
let pair_error = (unit_a_ff / unit_b_ff - 1) * 100
let unit_error = pair_error / sqrt(2)
echo "pair_error_pct = $&pair_error"
echo "unit_error_pct = $&unit_error"
.endc
.end
