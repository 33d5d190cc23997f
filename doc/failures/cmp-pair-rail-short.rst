Comparator pair outputs shorted to the VGND rail
================================================

In the first drawn cmp_pair, ``signoff extract signoff/cmp_pair.toml cmp_pair`` failed with live1 shorted to az1,
az2 and vss, the net of the substrate. Both DRC decks had passed the same layout. The outputs, live phases and the
auto-zero inputs of the delay cells run on met2 tracks over the row of kit cells, and each pin drops to its track on
met1 through a via. The lowest track sat at y = 0.40 um, and the met1 landing pad of its vias (0.29 by 0.32 um)
reached down to y = 0.24 um, the top edge of the VGND rail. A pad that only abuts the rail is merged with it, so
neither deck saw a spacing error, but every pin on that track was tied to vss.

The four tracks over the row now sit at 0.56, 0.96, 1.36 and 1.76 um, which leaves 0.16 um of met1 between a landing
pad and the rail, and the en_b via above them moved up to 2.14 um. The next ``signoff extract`` matched, and
``signoff run signoff/cmp_pair.toml`` passed DRC, LVS and the offset row at all three corners.
