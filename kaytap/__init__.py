"""Measurement code and bench runners for the kaytap DLL."""
