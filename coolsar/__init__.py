"""Measurement code of the coolsar converter: codes, histogram linearity and SNDR."""
