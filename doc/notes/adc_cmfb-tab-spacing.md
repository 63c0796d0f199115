# Bottom-plate tab of the CMFB capacitors

The first layout of the CMFB failed both DRC decks on met4.5b (metal4 wider than 3 um needs 0.4 um to other metal4). The via3 box on each bottom-plate tab started at the plate's edge, 0.335 um from the top plate's met4, which is wide enough for the larger spacing.

The tab's met3 still starts at the plate edge, but its via3 box and the met4 riser now begin 0.1 um above it, so the spacing is 0.435 um. Magic and KLayout then found nothing (`signoff run` with `--only drc,lvs` on the CMFB cell).
