Marker layers of the poly resistors in Magic's GDS
==================================================

Magic writes the kit's rppd and rhigh without EXTBlock (111/0), and rhigh without its n implant (7/0), so the kit's LVS saw no resistor in the first GDS of the varactor network and of the tail filter. EXTBlock is given as a mask hint on each resistor (`property MASKHINTS_EXTBLOCK`, set while Magic's units are internal, or it is silently dropped). Magic has no mask hint for the n implant, so the varactor network's procedure writes a small GDS cell of 7/0 rectangles exactly over each rhigh's pSD, reads it with `gds readonly true` and places it; the file must still exist when the GDS is written, so it is made in the build folder beside the output.
