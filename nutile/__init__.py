"""nutile: solver-placed, radiation-aware retiming cells for IHP SG13G2."""
