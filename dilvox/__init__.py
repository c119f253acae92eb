"""Measurement code of the Dilvox amplifier."""
