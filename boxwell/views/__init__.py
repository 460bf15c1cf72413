"""Views of the generated cells: SPICE, GDS and LEF."""
