"""Sampled z-domain model of the ilcm, one step per reference cycle."""

from model.parameters import Parameters
from model.plant import Plant

__all__ = ["Parameters", "Plant"]
