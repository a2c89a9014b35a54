"""The 8-bit split-capacitor CDAC built from the tiles."""
