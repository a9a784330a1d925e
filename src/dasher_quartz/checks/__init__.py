"""Layout checks for SG13G2 rules outside the kit deck."""
