"""The primitive library: guard rings, matched pair and ratioed mirror."""
