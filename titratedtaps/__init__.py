"""Measurement and bench plumbing for the Titratedtaps command benches."""
