"""Switched-capacitor primitives for SKY130 and IHP SG13G2."""
