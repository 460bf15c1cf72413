"""Generator of the boxwell-sense aging monitor and its primitive library."""
