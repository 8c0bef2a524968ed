../cells.spice