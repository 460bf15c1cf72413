"""The layout engines: drawing, rows, tiers, stacks, matching, routing and the top's assembly."""
