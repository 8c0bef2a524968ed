../header.spice