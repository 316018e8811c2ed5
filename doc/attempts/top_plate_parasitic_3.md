# Top-plate parasitic, third drawing

Row cdac:spec:top_plate_parasitic, Cp_L at most 5 % of a unit (signoff/cdac.toml).

The third drawing (commit 26f0fe8, the array as drawn now) packs the LSB half at the 1.2 µm plate spacing. Units of
one bit that follow each other in a column share one met3 plate, so the topl strap crosses no bare gap there, and
term faces the bridge.

| Run | Cp_L at tt | % of a unit at tt | % of a unit at ff_hot |
|---|---|---|---|
| cp_topl in `signoff run signoff/cdac.toml`, extracted array, topl leg of 0.565 fF | 5.12 fF | 22.8 | 26.9 |
| the same after top_switch's topl leg became a transmission gate (0.832 fF) | 5.39 fF | 24.0 | 28.2 |

The second line is the present figure of the row. Shielding pieces tied to bot4 under the strap crossings were
tried on a two-unit extraction and cut the strap's capacitance to substrate from 0.361 fF to 0.351 fF, so they
were not drawn.

## Why the row stays open

Magic gives each met4 edge about 37 aF/µm to the substrate (the defaultperimeter of metal4), whatever lies below
it, and every LSB unit needs met4 to reach topl. Extractions of a 4 by 8 block of the same 3.2 µm unit bound what
any placement can give:

| 4 by 8 block | Top plate to substrate |
|---|---|
| drawn 6.8 µm column pitch | 6.05 fF |
| 5.0 µm column pitch | 4.65 fF |
| plates of a column merged | 3.81 fF |
| merged plates at the minimum 4.04 µm capm pitch | 3.24 fF |
| a via pad on each unit and no strap | 0.45 fF |

The densest block that can still be joined extracts 3.24 fF, about 14 % of a unit at tt, before top_switch's
topl leg and the outer wire. Cp_L falls as a share of the unit only in proportion to the unit's side, because the
strap length grows with the side and the capacitance with the area. By that scaling, 5 % would take a unit
roughly three times as wide. The unit is held near the size that gives the 0.17 % matching (0.142 % in unit_match), so the row is
out of reach with this unit. The bridge is sized with the extracted Cp_L, and lsb_weight holds on the extracted
array.
