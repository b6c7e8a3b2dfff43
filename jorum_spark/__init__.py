"""Measurement code of the jorum-spark channel benches."""
