# Divider bench's modulus loop searched from the wrong edge

blk_divider measures the modulus loop from the last prescaler clock edge before the converter's
output rises to the moment the modulus level x in div23 crosses its vref. The search for that
crossing started where mod falls through half of vddl. Where the modulus switch is weak (the slow
crossings, on the bias cell), x can cross vref before mod reaches half of vddl, so the search
missed that crossing and took a later one.

The search now starts at the converter's edge, which always comes before x moves, and the bench
prints how far x lies below vref before mod falls (`mod_margin_mv`, 126 to 279 mV over the
crossings in the run of 5fa237a, schematic), so that a modulus level that never settles shows.
