"""Measurement code of the lepdithersar converter benches."""
