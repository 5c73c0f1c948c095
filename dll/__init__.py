"""Delay-locked loop bench support."""
