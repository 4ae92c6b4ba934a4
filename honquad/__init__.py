"""Honquad measurement and trim code."""
