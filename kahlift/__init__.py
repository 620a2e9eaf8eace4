"""Kahlift measurement and model code."""
