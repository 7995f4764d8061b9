"""Measurement code for the Micobal receiver front-end."""
