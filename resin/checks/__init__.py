"""Own layout checks on built GDS files: closed guard rings and centred capacitor groups."""
