"""Dutile's own square spiral inductors: geometry, GDS, Greenhouse/Neumann/pi model, sizing,
geometry-versus-model check (see docs/spiral.md)."""
