"""Disquad measurement and post-processing for the SPICE testbenches."""
