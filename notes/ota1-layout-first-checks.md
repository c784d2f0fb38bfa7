# ota1 layout: first draw unmatched in LVS, then 33 DRC errors

Seen: the first build/layout/ota1.gds from layout/ota1.py did not match: 21 PMOS in the
layout against 14, 37 nets against 24, INP and INN each a gate short. Once it matched,
the kit's KLayout deck found 20 pSD.b (pSD space 0.31) and 13 M2.d (Metal2 area 0.144 um2).

Cause: the kit's nmos and pmos PCells take w as the total of all fingers, so a finger of
M3A/M3B (ng=3) and MT (ng=4) is w/ng tall. The script put the poly contacts at the top of a
w-tall device, above the real gates, so those gates floated (and the INP/INN labels sat past
their spines' ends). Each PMOS PCell draws its own pSD 0.18 um past its Activ, so units 0.4 um
apart left 0.04 um between pSD shapes. Each spine's landings on the cap plates and the VSS
drops on the rings carried a lone via_stack Metal2 pad of 0.06 um2.

Fix: the finger height is w/ng; one pSD over each PMOS row; no Metal2-Metal3 via where a spine
ends on a cap landing, and a 0.4 x 0.4 um Metal2 pad under the ring drops. `signoff run
signoff/ota1.toml`: DRC clean, LVS matched.
