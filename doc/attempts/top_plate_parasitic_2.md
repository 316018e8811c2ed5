# Top-plate parasitic, second drawing

Row cdac:spec:top_plate_parasitic, Cp_L at most 5 % of a unit (signoff/cdac.toml).

The second drawing (commit afd7e7b) applies FP1, FP3 and FP7 of the floorplan review. The topl bar runs over the
LSB half's own northern row, both pins leave on the northern edge, the vss met4 is gone, and the strap of the
bridge column stops on the bridge's met3 plate instead of crossing its capm.

| Run | Cp_L at tt | % of a unit at tt | % of a unit at ff_hot |
|---|---|---|---|
| cp_topl in `signoff run signoff/cdac.toml`, extracted array | 6.32 fF | 28.2 | 33.3 |

Of the extracted total, 5.06 fF is topl to substrate and 0.65 fF topl to vss, and the topl leg of top_switch
is 0.565 fF. Most of what is left is the fringe of the met4 straps to the substrate, so the third drawing
shortens the straps.
