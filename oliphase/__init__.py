"""Measurement, model and bench code of the oliphase clock IP."""
