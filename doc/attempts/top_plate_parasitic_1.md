# Top-plate parasitic, first drawing

Row cdac:spec:top_plate_parasitic, Cp_L at most 5 % of a unit (signoff/cdac.toml).

The first drawing of layout/cdac.py (commit d8e5a84) follows the floorplan as reviewed. Every channel is 3.0 µm
wide, the topl bar runs over the northern dummies, the topl pin is on the east edge, and a vss met4 shield runs
beside the bar. Each unit has a via3 on its capm and a met4 strap along its column.

| Run | Cp_L at tt | % of a unit at tt | % of a unit at ff_hot |
|---|---|---|---|
| cp_topl in `signoff run signoff/cdac.toml`, extracted array | 6.67 fF | 29.7 | 35.2 |

In this run the MSB lines followed topl as well, so their coupling to topl is left out of the figure. Magic gives every met4 edge about 37 aF/µm of fringe to the
substrate whatever lies below it, and the topl straps, bar and outgoing wire are about 190 µm of met4. The bar over
the vss dummies and the shield beside it added 0.86 fF to vss. The second drawing removes both.
