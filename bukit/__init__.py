"""Measurement code of the bukit-clock benches."""
