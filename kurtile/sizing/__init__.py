"""Sizing loop."""
