"""The project's own checks of the drawn blocks: guard rings, outlines and the area estimate."""
