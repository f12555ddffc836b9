"""Production offset trim of gonfalon_swing."""
