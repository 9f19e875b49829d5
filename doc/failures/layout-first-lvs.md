# First LVS of the drawn quantizer

Two mismatches stood between the first DRC-clean quantizer and an LVS match.

| report | cause | fix |
|---|---|---|
| port VSS has 10 cap_cmim top plates, net RC of each ready cell has the bottom plate | the layout script took the first terminal of XCD as the bottom plate | the first terminal is the top plate, as in the SPICE line (RC, then VSS) |
| XMP1 and XMP2 are W=180 in the layout and W=60 in the schematic | the generator's w is the width of one finger, and each 30 µm unit of three fingers was given w=30 | each unit is given its width divided by its fingers (10 µm) |

Run: `signoff run signoff/quantizer.toml --only drc,lvs`.
